// FALIX controller, co-simulation wrapper

// vlnggen orders the ports of the shared object by its own rule, so the controller is seen
// through one input vector and one output vector. Bit 0 of each vector is its last element
// on the d_cosim instance line. The status register is read, so the state and the loss bit
// come out beside the core pins. With N_WRITE = 0 no register is written and N stays at its
// reset value; any other value is written to N on the fourth rising edge of clk_ref after
// rst_n rises, in BIAS, as firmware would (the bench sets it with Verilator's -G).
module falix_ctrl_cosim #(
  parameter int N_WRITE = 0
) (
  input  logic [5:0]  pins_in,
  output logic [27:0] pins_out
);

  logic        clk_ref, rst_n, fb, phase_ok, vlow, vhigh;
  logic [15:0] rdata;
  logic        lock, bias_en, fast, boost, cp_en, preset, hold;
  logic [2:0]  band;
  logic [3:0]  icpi, icpp, p;
  logic [1:0]  s;

  assign {clk_ref, rst_n, fb, phase_ok, vlow, vhigh} = pins_in;

  // One write of N, or none
  logic [2:0] since_reset;
  logic       wr_en;
  logic [1:0] addr;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)                 since_reset <= '0;
    else if (since_reset != 3'd7) since_reset <= since_reset + 3'd1;
  end
  assign wr_en = N_WRITE != 0 && since_reset == 3'd3;
  assign addr  = wr_en ? falix_pkg::ADDR_N : falix_pkg::ADDR_STATUS;

  falix_ctrl ctrl (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .wr_en    (wr_en),
    .addr     (addr),
    .wdata    (8'(N_WRITE)),
    .rdata    (rdata),
    .lock     (lock),
    .bias_en  (bias_en),
    .fast     (fast),
    .boost    (boost),
    .cp_en    (cp_en),
    .preset   (preset),
    .band     (band),
    .icpi     (icpi),
    .icpp     (icpp),
    .p        (p),
    .s        (s),
    .hold     (hold),
    .fb       (fb),
    .phase_ok (phase_ok),
    .vlow     (vlow),
    .vhigh    (vhigh)
  );

  // Status: state in bits 2:0, loss in bit 7
  assign pins_out = {lock, bias_en, fast, boost, cp_en, preset, hold, band, icpi, icpp, p, s, rdata[7], rdata[2:0]};

endmodule
