// FALIX controller, co-simulation wrapper

// vlnggen orders the ports of the shared object by its own rule, so the controller is seen
// through one input vector and one output vector. Bit 0 of each vector is its last element
// on the d_cosim instance line. Register writes are tied off and the status register is
// read, so the state and the loss bit come out beside the core pins.
module falix_ctrl_cosim (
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

  falix_ctrl ctrl (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .wr_en    (1'b0),
    .addr     (2'd3),
    .wdata    (8'd0),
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
