// FALIX controller parameters

package falix_pkg;

  // Times are in reference cycles of 25 ns. Keep each parameter on one line of the form
  // "localparam int NAME = VALUE;" so that scripts outside the RTL can read it.

  // Sequencer
  localparam int BIAS_CYCLES = 20;
  localparam int HOLD_CYCLES = 2;

  // Fast start of vtoi's and band_dac's filtered gates from bias_en's rise, set from bench
  // startup's worst settle. boost (four times the reference currents into larger diode banks)
  // ends first, so the gates settle back at the normal currents through the closed bypass,
  // and fast opens the bypass before the search's first count window.
  localparam int BOOST_CYCLES = 14;
  localparam int FAST_CYCLES = 24;

  // Band search
  localparam int SETTLE_CYCLES = 8;
  localparam int COUNT_M = 32;
  localparam int COUNT_WIDTH = 8;
  localparam int BAND_FIRST = 4;
  localparam int RANGE_COUNTS = 3;

  // Lock and loss of lock
  localparam int LOCK_OK_CYCLES = 16;
  localparam int LOCK_COUNTS = 1;
  localparam int LOSS_COUNTS = 2;
  localparam int LOSS_PHASE_FAILS = 2;
  localparam int LOSS_PHASE_SPAN = 8;
  localparam int ACQUIRE_CYCLES = 160;
  localparam int RETRY_MAX = 3;

  // fb watchdog, in fb cycles with no change of the reference's slow toggle
  localparam int WATCHDOG_FB = 16;

  // Division ratio, and the pump codes' fixed part: 6 + code units, and 6 + code = ceil(N / 2)
  // when the band override leaves the codes to N
  localparam int N_MIN = 20;
  localparam int N_MAX = 30;
  localparam int N_RESET = 30;
  localparam int CODE_OFFSET = 6;

  // Register addresses
  localparam logic [1:0] ADDR_N = 2'd0;
  localparam logic [1:0] ADDR_BAND = 2'd1;
  localparam logic [1:0] ADDR_PUMP = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  // Pump codes from the first probe's count, generated from the model's rule.
  // Include by the path from the project's root, where the bench and the synthesis check run.
  `include "rtl/falix_pump_table.svh"

  typedef enum logic [2:0] {
    S_RESET   = 3'd0,
    S_BIAS    = 3'd1,
    S_SEARCH  = 3'd2,
    S_ACQUIRE = 3'd3,
    S_LOCKED  = 3'd4,
    S_LOST    = 3'd5,
    S_FAIL    = 3'd6,
    S_RECOVER = 3'd7
  } state_t;

endpackage
