// FALIX controller testbench with a behavioural loop

`timescale 1ns/1fs

module falix_ctrl_tb;
  import falix_pkg::*;

  localparam real DT = 0.25;
  localparam real INF = 1.0e30;
  localparam real T_REF = 25.0;
  localparam real T_RESET_PFD = 0.2;
  localparam real T_CLEAR = 2.0;
  localparam real RING_START = 100.0;
  localparam real TAU_PRESET = 80.0;
  localparam real TAU_OFF = 200.0;
  localparam real APERTURE = 0.5;
  localparam real VPROP_CLAMP = 0.25;
  localparam real TRIP_OFFSET = 0.02;
  localparam real SEARCH_ERROR = 0.091;
  localparam real LOCK_LIMIT_US = 8.0;
  localparam real LOCK_BUDGET_US = 6.8;
  localparam real SETTLE_LIMIT = 20000.0;

  // Corner data from the case file
  string corner;
  real   vdd, temp_nominal, f_ref, win_low, win_high, vpreset, vref;
  real   r_prop, c_prop, c_int, t_err_up, t_err_dn;
  real   grid [0:4];
  real   band_f [0:39];
  real   band_kp [0:39];
  real   pump_iu [0:15], pump_id [0:15], pump_pu [0:15], pump_pd [0:15];
  integer model_band [20:30];

  // Controller
  logic        clk_ref, rst_n, wr_en;
  logic [1:0]  addr;
  logic [7:0]  wdata;
  wire  [15:0] rdata;
  wire         lock, bias_en, fast, boost, cp_en, preset, hold;
  wire  [2:0]  band;
  wire  [3:0]  icpi, icpp;
  wire  [3:0]  p;
  wire  [1:0]  s;
  logic        fb, phase_ok, vlow, vhigh;

  falix_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .wr_en(wr_en), .addr(addr), .wdata(wdata), .rdata(rdata),
    .lock(lock), .bias_en(bias_en), .fast(fast), .boost(boost), .cp_en(cp_en), .preset(preset), .band(band), .icpi(icpi),
    .icpp(icpp), .p(p), .s(s), .hold(hold), .fb(fb), .phase_ok(phase_ok), .vlow(vlow), .vhigh(vhigh)
  );

  // Bench controls
  real freq_scale = 1.0;
  real drift_per_c = 0.0;
  real temp_c;
  real fb_offset = 0.0;
  bit  ring_dead = 0;
  bit  ideal_fb = 0;
  bit  ref_run = 1;
  bit  force_high = 0;
  real trip_shift = 0.0;
  bit  phase_forced_low = 0;
  integer slip_every = 0;
  real f_limit = INF;
  integer legal_a = 30, legal_b = 30;

  // Plant state
  real  vint, vprop, phase;
  real  next_rise = INF, next_fall = INF, period_start = 0.0;
  bit   div_held = 0, release_at_rise = 0;
  integer n_loaded = 30;
  logic fb_div = 0, fb_pin = 0;
  logic up = 0, dn = 0;
  real  up_start, dn_start, up_mark, dn_mark, acc_up = 0.0, acc_dn = 0.0;
  real  clear_until = -1.0;
  logic lockdet_flag = 0;
  real  bias_rise = INF;
  real  last_ref_rise = 0.0;

  // Monitors
  integer x_errors = 0, period_errors = 0, unheld_changes = 0, pumped_code_changes = 0, late_codes = 0;
  integer ref_rises = 0, fb_rises = 0;
  real    phase_error = 0.0, slip_base = 0.0;
  real    first_slip = INF;
  real    ps_change = -INF, last_load = -INF, code_change = -INF;
  logic [3:0] p_last = 4'd8;
  logic [1:0] s_last = 2'd2;
  bit     x_armed = 0;

  // Case bookkeeping
  integer failures = 0, cases = 0, case_fails = 0;
  string  case_name, only;
  real    case_start;
  real    worst_lock_us = 0.0;
  integer worst_lock_n = 0;

  // Read one case file
  task automatic read_cases(input string path);
    integer fh, count, bad, b, code, n;
    string  line, key;
    real    v [0:9];
    fh = $fopen(path, "r");
    if (fh == 0) begin
      $display("bench error: cannot open %s", path);
      $display("failures = 1");
      $finish;
    end
    count = 0;
    bad = 0;
    while (!$feof(fh)) begin
      line = "";
      void'($fgets(line, fh));
      key = "";
      if (line.len() >= 2 && line.substr(0, 0) != "#") void'($sscanf(line, "%s", key));
      if (key == "")
        ;
      else if (key == "corner")
        count += $sscanf(line, "%s %s", key, corner) == 2;
      else if (key == "vdd_v")
        count += $sscanf(line, "%s %f", key, vdd) == 2;
      else if (key == "temp_c")
        count += $sscanf(line, "%s %f", key, temp_nominal) == 2;
      else if (key == "f_ref_hz")
        count += $sscanf(line, "%s %f", key, f_ref) == 2;
      else if (key == "window_v")
        count += $sscanf(line, "%s %f %f", key, win_low, win_high) == 3;
      else if (key == "vpreset_v")
        count += $sscanf(line, "%s %f", key, vpreset) == 2;
      else if (key == "vref_v")
        count += $sscanf(line, "%s %f", key, vref) == 2;
      else if (key == "filter")
        count += $sscanf(line, "%s %f %f %f", key, r_prop, c_prop, c_int) == 4;
      else if (key == "t_err_ns")
        count += $sscanf(line, "%s %f %f", key, t_err_up, t_err_dn) == 3;
      else if (key == "grid_v")
        count += $sscanf(line, "%s %f %f %f %f %f", key, grid[0], grid[1], grid[2], grid[3], grid[4]) == 6;
      else if (key == "band") begin
        if ($sscanf(line, "%s %d %f %f %f %f %f %f %f %f %f %f", key, b, v[0], v[1], v[2], v[3], v[4],
                    v[5], v[6], v[7], v[8], v[9]) == 12 && b >= 0 && b < 8) begin
          for (int i = 0; i < 5; i++) begin
            band_f[b * 5 + i] = v[i];
            band_kp[b * 5 + i] = v[i + 5];
          end
          count += 1;
        end else begin
          $display("bench error: unparsed line: %s", line);
          bad++;
        end
      end
      else if (key == "pump") begin
        if ($sscanf(line, "%s %d %f %f %f %f", key, code, v[0], v[1], v[2], v[3]) == 6 && code >= 0 && code < 16) begin
          pump_iu[code] = v[0];
          pump_id[code] = v[1];
          pump_pu[code] = v[2];
          pump_pd[code] = v[3];
          count += 1;
        end else begin
          $display("bench error: unparsed line: %s", line);
          bad++;
        end
      end
      else if (key == "model_band") begin
        if ($sscanf(line, "%s %d %d", key, n, b) == 3 && n >= 20 && n <= 30) begin
          model_band[n] = b;
          count += 1;
        end else begin
          $display("bench error: unparsed line: %s", line);
          bad++;
        end
      end
      else begin
        $display("bench error: unknown record: %s", line);
        bad++;
      end
    end
    $fclose(fh);
    // Ten scalar records, 8 bands, 16 codes and 11 N
    if (bad || count != 10 + 8 + 16 + 11) begin
      $display("bench error: %s holds %0d of the 45 records expected", path, count);
      $display("failures = 1");
      $finish;
    end
  endtask

  // Oscillator: piecewise linear over the grid, ends extended
  function automatic real table_at(input integer b, input real v, input bit gain);
    integer i;
    real    lo, hi;
    i = 0;
    while (i < 3 && v > grid[i + 1]) i++;
    lo = gain ? band_kp[b * 5 + i] : band_f[b * 5 + i];
    hi = gain ? band_kp[b * 5 + i + 1] : band_f[b * 5 + i + 1];
    return lo + (hi - lo) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  function automatic real vco_freq(input integer b, input real vi, input real vp);
    real v, d, f;
    v = vi < grid[0] - 0.3 ? grid[0] - 0.3 : (vi > grid[4] + 0.3 ? grid[4] + 0.3 : vi);
    d = vp - vref;
    d = d > VPROP_CLAMP ? VPROP_CLAMP : (d < -VPROP_CLAMP ? -VPROP_CLAMP : d);
    f = (table_at(b, v, 0) + table_at(b, v, 1) * d) * freq_scale * (1.0 + drift_per_c * (temp_c - temp_nominal));
    f = f > f_limit ? f_limit : f;
    return f < 1.0e6 ? 1.0e6 : f;
  endfunction

  function automatic real preset_freq(input integer b);
    return table_at(b, vpreset, 0) * freq_scale * (1.0 + drift_per_c * (temp_c - temp_nominal));
  endfunction

  function automatic real p_of(input integer n);
    return (n + 3) / 4;
  endfunction

  // Reference clock
  initial begin
    clk_ref = 0;
    forever begin
      if (!ref_run) wait (ref_run);
      clk_ref = 1;
      last_ref_rise = $realtime;
      #(T_REF / 2);
      clk_ref = 0;
      #(T_REF / 2);
    end
  end

  // Runt pulse in the reference's low half
  task automatic runt(input real width);
    @(negedge clk_ref);
    #(4.0);
    clk_ref = 1;
    #(width);
    clk_ref = 0;
  endtask

  // fb pin: the divider's edge, delayed for the phase sweep, or ideal from the reference
  always @(fb_div) fb_pin <= #(fb_offset) fb_div;
  always @(clk_ref) if (ideal_fb) fb <= #(0.05) clk_ref;
  always @(fb_pin) if (!ideal_fb) fb = fb_pin;

  // Phase detector, ideal with a reset delay
  wire both = up && dn;

  always @(posedge clk_ref) begin
    ref_rises++;
    if (bias_en === 1'b1 && !up) begin
      up = 1;
      up_start = $realtime;
      up_mark = $realtime;
    end
  end

  always @(posedge fb) begin
    fb_rises++;
    if (bias_en === 1'b1 && !dn) begin
      dn = 1;
      dn_start = $realtime;
      dn_mark = $realtime;
    end
  end

  always @(posedge both) begin
    #(T_RESET_PFD);
    end_pulses();
  end

  task automatic end_pulses();
    if (up) begin
      acc_up += $realtime - up_mark;
      if ($realtime - (up_start > clear_until ? up_start : clear_until) > t_err_up + T_RESET_PFD) lockdet_flag = 1;
    end
    if (dn) begin
      acc_dn += $realtime - dn_mark;
      if ($realtime - (dn_start > clear_until ? dn_start : clear_until) > t_err_dn + T_RESET_PFD) lockdet_flag = 1;
    end
    up = 0;
    dn = 0;
  endtask

  // Lock detector: cleared after ref falls, latched while ref is low
  always @(negedge clk_ref) begin
    clear_until = $realtime + T_CLEAR;
    #(T_CLEAR);
    lockdet_flag = 0;
  end

  // Replace lockdet's judgement by a slip pattern, or hold it failing, where a case asks
  integer slip_count = 0;

  always @(posedge clk_ref) if (slip_every > 0) slip_count = (slip_count + 1) % slip_every;

  always @(clk_ref or lockdet_flag or phase_forced_low or slip_count)
    if (clk_ref) phase_ok = slip_every > 0 ? slip_count != 0 : !lockdet_flag && !phase_forced_low;

  // Divider: reload, hold and the load aperture
  task automatic load_divider();
    logic [3:0] p_mix;
    n_loaded = 4 * p - s;
    if (!hold && $realtime - ps_change < APERTURE) begin
      p_mix = p_last ^ ((p_last ^ p) & 4'b0011);
      n_loaded = 4 * p_mix - s_last;
    end
    last_load = $realtime;
    if (n_loaded != legal_a && n_loaded != legal_b) begin
      period_errors++;
      $display("  divider period of %0d at %.3f us (legal %0d or %0d)", n_loaded, $realtime / 1000, legal_a, legal_b);
    end
  endtask

  always @(p or s) begin
    if (rst_n === 1'b1 && x_armed) begin
      if (hold !== 1'b1) begin
        unheld_changes++;
        $display("  P or S changed with hold low at %.3f us", $realtime / 1000);
        if ($realtime - last_load < APERTURE) begin
          n_loaded = 4 * (p_last ^ ((p_last ^ p) & 4'b0011)) - s_last;
          next_rise = period_start + n_loaded;
          if (n_loaded != legal_a && n_loaded != legal_b) period_errors++;
        end
      end
      ps_change = $realtime;
    end
    p_last = p;
    s_last = s;
  end

  // The codes must settle a reference cycle before the pumps start and hold while they run
  always @(icpi or icpp) begin
    if (rst_n === 1'b1 && x_armed) begin
      if (cp_en === 1'b1) begin
        pumped_code_changes++;
        $display("  pump code changed with cp_en high at %.3f us", $realtime / 1000);
      end
      code_change = $realtime;
    end
  end

  always @(posedge cp_en)
    if (x_armed && $realtime - code_change < T_REF - 1.0) begin
      late_codes++;
      $display("  pumps on %.1f ns after a code change at %.3f us", $realtime - code_change, $realtime / 1000);
    end

  always @(hold) begin
    if (hold === 1'b1) begin
      if (!div_held) begin
        real boundary;
        boundary = period_start + 4.0 * $ceil((phase - period_start) / 4.0 + 1.0e-9);
        next_fall = INF;
        if (boundary < next_rise) next_rise = boundary;
      end else if (release_at_rise) begin
        release_at_rise = 0;
        next_rise = INF;
      end
    end else if (hold === 1'b0 && div_held) begin
      next_rise = phase + 2.0;
      release_at_rise = 1;
    end
  end

  task automatic fb_rise_event();
    phase = next_rise;
    if (release_at_rise) begin
      release_at_rise = 0;
      div_held = 0;
      load_divider();
      period_start = phase;
      next_fall = phase + 4.0;
      next_rise = phase + n_loaded;
    end else if (hold === 1'b1) begin
      fb_div = 1;
      div_held = 1;
      next_rise = INF;
      next_fall = INF;
    end else begin
      fb_div = 1;
      load_divider();
      period_start = phase;
      next_fall = phase + 4.0;
      next_rise = phase + n_loaded;
    end
  endtask

  task automatic fb_fall_event();
    phase = next_fall;
    fb_div = 0;
    next_fall = INF;
  endtask

  always @(posedge bias_en) bias_rise = $realtime;

  always @(negedge bias_en) begin
    bias_rise = INF;
    fb_div = 0;
    div_held = 0;
    release_at_rise = 0;
    period_start = phase;
    next_fall = INF;
    next_rise = phase + 4.0;
    up = 0;
    dn = 0;
  end

  // Loop: charge from the pumps, filter, oscillator phase
  task automatic integrate(input real dt, input real f);
    real iu, id, pu, pd, q_int, q_prop;
    if (up) begin
      acc_up += $realtime - up_mark;
      up_mark = $realtime;
    end
    if (dn) begin
      acc_dn += $realtime - dn_mark;
      dn_mark = $realtime;
    end
    if (up && $realtime - (up_start > clear_until ? up_start : clear_until) > t_err_up + T_RESET_PFD) lockdet_flag = 1;
    if (dn && $realtime - (dn_start > clear_until ? dn_start : clear_until) > t_err_dn + T_RESET_PFD) lockdet_flag = 1;
    iu = $isunknown(icpi) ? 0.0 : pump_iu[icpi];
    id = $isunknown(icpi) ? 0.0 : pump_id[icpi];
    pu = $isunknown(icpp) ? 0.0 : pump_pu[icpp];
    pd = $isunknown(icpp) ? 0.0 : pump_pd[icpp];
    q_int = (iu * acc_up - id * acc_dn) * 1.0e-9;
    q_prop = (pu * acc_up - pd * acc_dn) * 1.0e-9;
    acc_up = 0.0;
    acc_dn = 0.0;
    if (bias_en === 1'b1) begin
      if (preset !== 1'b0) vint += (vpreset - vint) * (1.0 - $exp(-dt / TAU_PRESET));
      else if (cp_en === 1'b1) vint += q_int / c_int;
      if (cp_en === 1'b1) vprop += q_prop / c_prop;
      vprop += (vref - vprop) * (1.0 - $exp(-dt / (r_prop * c_prop * 1.0e9)));
    end else begin
      vint += (vdd - 0.18 - vint) * (1.0 - $exp(-dt / TAU_OFF));
      vprop = vref;
    end
    if (vint < 0.0) vint = 0.0;
    if (vint > vdd) vint = vdd;
    if (vprop < 0.0) vprop = 0.0;
    if (vprop > vdd) vprop = vdd;
    phase += f * dt * 1.0e-9;
    vlow = bias_en === 1'b1 && vint < win_low - TRIP_OFFSET;
    vhigh = (bias_en === 1'b1 && vint > win_high + TRIP_OFFSET - trip_shift) || force_high;
  endtask

  function automatic bit ring_on();
    return bias_en === 1'b1 && !ring_dead && $realtime - bias_rise >= RING_START && !$isunknown(band);
  endfunction

  initial begin : plant
    real f, dt, t_event;
    integer event_kind;
    forever begin
      f = ring_on() ? vco_freq(band, vint, vprop) : 0.0;
      dt = DT;
      event_kind = 0;
      if (f > 0.0) begin
        t_event = (next_rise - phase) / (f * 1.0e-9);
        if (t_event < dt) begin
          dt = t_event;
          event_kind = 1;
        end
        t_event = (next_fall - phase) / (f * 1.0e-9);
        if (t_event < dt) begin
          dt = t_event;
          event_kind = 2;
        end
      end
      if (dt < 0.0) dt = 0.0;
      #(dt);
      integrate(dt, f);
      if (event_kind == 1) fb_rise_event();
      else if (event_kind == 2) fb_fall_event();
    end
  end

  // Unknown outputs and cycle slips
  // Use a reduction: Icarus 13's $isunknown flags a concatenation of known values.
  function automatic bit outputs_unknown();
    return (^{bias_en, fast, cp_en, preset, band, icpi, icpp, p, s, hold, lock, rdata}) === 1'bx;
  endfunction

  always @(clk_ref or bias_en or fast or cp_en or preset or band or icpi or icpp or p or s or hold or lock or rdata)
    if (x_armed && outputs_unknown()) begin
      x_errors++;
      if (x_errors < 5) $display("  unknown output at %.3f us: %b", $realtime / 1000, {bias_en, fast, cp_en, preset, band, icpi, icpp, p, s, hold, lock, rdata});
    end

  // fast's edges, and the search's count windows as they end
  real    fast_rise = -INF, fast_fall = -INF, boost_rise = -INF, boost_fall = -INF;
  integer fast_rises = 0, search_windows = 0;
  integer probed [0:7];

  always @(posedge fast) begin
    fast_rise = $realtime;
    fast_rises++;
  end

  always @(negedge fast) if (rst_n === 1'b1) fast_fall = $realtime;
  always @(posedge boost) boost_rise = $realtime;
  always @(negedge boost) if (rst_n === 1'b1) boost_fall = $realtime;

  always @(negedge clk_ref)
    if (dut.state === S_SEARCH && dut.search_phase === 2'd2 && dut.window_end === 1'b1) begin
      if (search_windows < 8) probed[search_windows] = band;
      search_windows++;
    end

  // A slip moves fb's unwrapped phase error half a period from where lock rose
  always @(posedge lock) slip_base = phase_error;

  always @(posedge fb) begin
    real e;
    e = $realtime - last_ref_rise;
    while (e - phase_error > T_REF / 2) e -= T_REF;
    while (e - phase_error < -T_REF / 2) e += T_REF;
    phase_error = e;
    if (first_slip == INF && (e - slip_base > T_REF / 2 || slip_base - e > T_REF / 2)) first_slip = $realtime;
  end

  // Register access
  task automatic write_reg(input logic [1:0] a, input logic [7:0] d);
    @(negedge clk_ref);
    addr = a;
    wdata = d;
    wr_en = 1;
    @(negedge clk_ref);
    wr_en = 0;
    addr = ADDR_STATUS;
  endtask

  task automatic write_n(input integer n);
    legal_a = dut.n_reg;
    legal_b = n;
    write_reg(ADDR_N, 8'(n));
  endtask

  // Read a register between two reference edges
  task automatic read_reg(input logic [1:0] a, output logic [15:0] value);
    @(negedge clk_ref);
    addr = a;
    #(1.0);
    value = rdata;
    addr = ADDR_STATUS;
  endtask

  function automatic integer status_bits(input integer low, input integer width);
    return (dut.rdata >> low) & ((1 << width) - 1);
  endfunction

  // Case bookkeeping
  function automatic bit selected(input string name);
    return only == "" || only == name;
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_fails = 0;
    case_start = $realtime;
    x_errors = 0;
    period_errors = 0;
    unheld_changes = 0;
    pumped_code_changes = 0;
    late_codes = 0;
    first_slip = INF;
    cases++;
    $display("case %s: start at %.3f us", name, $realtime / 1000);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_fails++;
      $display("  check failed: %s", what);
    end
  endtask

  task automatic end_case();
    check(x_errors == 0, $sformatf("%0d unknown outputs", x_errors));
    check(period_errors == 0, $sformatf("%0d divider periods other than the old or new N", period_errors));
    check(unheld_changes == 0, $sformatf("%0d changes of P or S with hold low", unheld_changes));
    check(pumped_code_changes == 0, $sformatf("%0d changes of a pump code with cp_en high", pumped_code_changes));
    check(late_codes == 0, $sformatf("%0d starts of the pumps within a cycle of a code change", late_codes));
    if (case_fails) failures++;
    $display("case %s: %s (%0d failed checks, %.3f us)", case_name, case_fails ? "FAIL" : "pass", case_fails,
             ($realtime - case_start) / 1000);
  endtask

  // A case is decided at its first failed check: its verdict can no longer change, so its
  // waits end there and it runs on to its end without waiting out any limit
  function automatic bit decided();
    return case_fails != 0;
  endfunction

  // Wait for a condition, polling every 5 ns
  task automatic wait_lock(input real limit, output bit ok, output real at);
    real t_end;
    t_end = $realtime + limit;
    while (lock !== 1'b1 && $realtime < t_end && !decided()) #5;
    ok = lock === 1'b1;
    at = $realtime;
  endtask

  task automatic wait_state(input state_t target, input real limit, output bit ok);
    real t_end;
    t_end = $realtime + limit;
    while (dut.state !== target && $realtime < t_end && !decided()) #1;
    ok = dut.state === target;
  endtask

  // Start cold at N: reset, plant at rest, N written in BIAS
  task automatic cold_start(input integer n);
    rst_n = 0;
    ideal_fb = 0;
    ring_dead = 0;
    force_high = 0;
    trip_shift = 0.0;
    #(3 * T_REF + 1.3);
    vint = vdd - 0.18;
    vprop = vref;
    phase = 0.0;
    period_start = 0.0;
    next_rise = 4.0;
    next_fall = INF;
    legal_a = n;
    legal_b = n;
    rst_n = 1;
    if (n != N_RESET) begin
      wait (dut.state === S_BIAS);
      write_reg(ADDR_N, 8'(n));
    end
  endtask

  task automatic start_locked(input integer n, output bit ok);
    real at;
    cold_start(n);
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok, $sformatf("no lock after a cold start at N = %0d", n));
  endtask

  // Search error of the chosen band at vpreset against N f_ref
  function automatic real band_error(input integer b, input integer n);
    real f;
    f = preset_freq(b);
    return (f - n * f_ref) / (n * f_ref);
  endfunction

  function automatic integer nearest_band(input integer n);
    integer best;
    real e, e_best;
    best = 0;
    e_best = 1.0e9;
    for (int b = 0; b < 8; b++) begin
      e = band_error(b, n);
      e = e < 0 ? -e : e;
      if (e < e_best) begin
        e_best = e;
        best = b;
      end
    end
    return best;
  endfunction

  // Pump codes in use: the table at the first count read back, which must lie within one count
  // of band 4 at vpreset, or the codes of N when the band override leaves band 4 uncounted
  task automatic check_codes(input integer n, input bit by_n, output integer first_count);
    logic [15:0] value;
    logic [7:0]  codes;
    integer      expected;
    read_reg(ADDR_PUMP, value);
    first_count = value[15:8];
    check(value[7:4] === icpi && value[3:0] === icpp, "codes read back differ from icpi and icpp");
    if (by_n) begin
      check(icpi == (n + 1) / 2 - CODE_OFFSET && icpp == icpi, "pump codes not 6 + code = ceil(N / 2)");
    end else begin
      expected = $floor(COUNT_M * preset_freq(BAND_FIRST) / (n * f_ref));
      codes = pump_trim(value[15:8]);
      check(first_count >= expected - 1 && first_count <= expected + 1,
            $sformatf("first count %0d, band %0d at vpreset gives %0d", first_count, BAND_FIRST, expected));
      check(icpi == codes[7:4] && icpp == codes[3:0],
            $sformatf("pump codes %0d and %0d, the table gives %0d and %0d", icpi, icpp, codes[7:4], codes[3:0]));
    end
  endtask

  // Cases

  task automatic case_reset();
    begin_case("reset_known_outputs");
    rst_n = 0;
    #(2 * T_REF);
    check(!outputs_unknown(), "unknown output in reset");
    check(bias_en === 0 && cp_en === 0 && preset === 1 && hold === 1 && lock === 0, "reset values");
    cold_start(N_RESET);
    #(10 * T_REF);
    check(dut.state === S_BIAS, "not in BIAS after the release");
    end_case();
  endtask

  task automatic case_cold_start(input integer n);
    bit ok;
    real at, t0, lock_us, error;
    integer first_count;
    begin_case($sformatf("cold_start_n%0d", n));
    cold_start(n);
    t0 = $realtime;
    wait_lock(SETTLE_LIMIT, ok, at);
    lock_us = (at - t0) / 1000;
    check(ok, "no lock within 20 us");
    if (ok) begin
      error = band_error(band, n);
      $display("  N %0d: lock flag at %.3f us, band %0d (model %0d), band at vpreset %.1f %% from N f_ref, vint %.3f V",
               n, lock_us, band, model_band[n], 100 * error, vint);
      check(error < SEARCH_ERROR && error > -SEARCH_ERROR || band == nearest_band(n),
            "band neither within 9.1 % of N f_ref at vpreset nor the nearest band");
      check(vint > win_low && vint < win_high, "vint outside the control window at lock");
      check(p == p_of(n) && s == 4 * p_of(n) - n, "P and S do not give N");
      check_codes(n, 0, first_count);
      $display("  N %0d: first count %0d, codes icpi %0d icpp %0d", n, first_count, icpi, icpp);
      check(lock_us <= LOCK_LIMIT_US, $sformatf("lock time %.3f us above %.1f us", lock_us, LOCK_LIMIT_US));
      if (lock_us > worst_lock_us) begin
        worst_lock_us = lock_us;
        worst_lock_n = n;
      end
      #(3 * COUNT_M * T_REF);
      check(lock === 1'b1, "lock lost in the three windows after it");
    end
    end_case();
  endtask

  // Targets at band edges: 11 % above a band's preset frequency, and 1 % to either side of one
  task automatic case_band_edge();
    bit ok;
    real factors [0:2];
    integer b, expected, first_count;
    begin_case("band_edge_r1");
    b = model_band[30] > 0 ? model_band[30] - 1 : 0;
    factors[0] = 1.11;
    factors[1] = 0.99;
    factors[2] = 1.01;
    for (int i = 0; i < 3; i++) begin
      freq_scale = 1.0;
      freq_scale = 30 * f_ref / (factors[i] * preset_freq(i == 0 ? b : b + 1));
      expected = nearest_band(30);
      $display("  N 30 at %.2f of band %0d's preset: band %0d at %.1f %%, band %0d at %.1f %% from N f_ref", factors[i],
               i == 0 ? b : b + 1, expected, 100 * band_error(expected, 30),
               expected < 7 ? expected + 1 : expected - 1,
               100 * band_error(expected < 7 ? expected + 1 : expected - 1, 30));
      start_locked(30, ok);
      if (ok) begin
        check_codes(30, 0, first_count);
        $display("  lock on band %0d, nearest band %0d, first count %0d, codes icpi %0d icpp %0d", band, expected,
                 first_count, icpi, icpp);
      end
      check(ok && band == expected, $sformatf("no lock on the nearest band at %.2f of a preset", factors[i]));
    end
    freq_scale = 1.0;
    end_case();
  endtask

  // No band reaches N f_ref: the controller flags it and ends in its failure state
  task automatic case_out_of_reach(input bit high);
    bit ok, flagged, locked;
    real t0, t_flag, at;
    begin_case(high ? "out_of_reach_high" : "out_of_reach_low");
    freq_scale = 1.0;
    if (high) freq_scale = 0.85 * 30 * f_ref / vco_freq(7, win_high, vref);
    else freq_scale = 1.15 * 20 * f_ref / vco_freq(0, win_low, vref);
    cold_start(high ? 30 : 20);
    t0 = $realtime;
    flagged = 0;
    t_flag = INF;
    locked = 0;
    while ($realtime - t0 < 45000.0 && dut.state !== S_FAIL && !decided()) begin
      #25;
      if (!flagged && status_bits(11, 1)) begin
        flagged = 1;
        t_flag = $realtime;
      end
      if (lock === 1'b1) locked = 1;
    end
    check(!locked, "lock raised with no band in reach");
    $display("  out of range flagged at %.3f us, state %0d at %.3f us", (t_flag - t0) / 1000, dut.state,
             ($realtime - t0) / 1000);
    check(flagged && t_flag - t0 < 20000.0, "out of range not flagged within 20 us");
    check(dut.state === S_FAIL && status_bits(10, 1) == 1, "no failure status");
    check(band == (high ? 7 : 0), "search did not end on the end band");
    freq_scale = 1.0;
    write_n(high ? 30 : 20);
    #(4 * T_REF);
    check(dut.state === S_SEARCH, "write of N did not leave the failure state");
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok, "no lock after the write once a band reaches N f_ref");
    end_case();
  endtask

  task automatic case_fb_absent();
    bit no_fb_seen;
    real t0, t_seen;
    begin_case("fb_absent");
    ring_dead = 1;
    cold_start(30);
    ring_dead = 1;
    t0 = $realtime;
    no_fb_seen = 0;
    t_seen = INF;
    while ($realtime - t0 < 45000.0 && dut.state !== S_FAIL && !decided()) begin
      #25;
      if (!no_fb_seen && status_bits(12, 1)) begin
        no_fb_seen = 1;
        t_seen = $realtime;
      end
    end
    $display("  no fb flagged at %.3f us, state %0d at %.3f us", (t_seen - t0) / 1000, dut.state, ($realtime - t0) / 1000);
    check(no_fb_seen && t_seen - t0 < 20000.0, "no fb not flagged within 20 us");
    check(dut.state === S_FAIL, "no failure state");
    check(lock !== 1'b1, "lock high with no fb");
    ring_dead = 0;
    end_case();
  endtask

  // Write N in LOCKED, in the search's count phase and in ACQUIRE, with fb's phase against
  // the reference moved through one period in 8 steps
  task automatic case_phase_sweep();
    bit ok;
    begin_case("write_n_fb_phase_sweep");
    for (int k = 0; k < 8; k++) begin
      fb_offset = k * T_REF / 8;
      $display("  fb offset %.2f ns", fb_offset);
      start_locked(28, ok);
      if (ok) begin
        write_in(S_LOCKED, -1, 29, "LOCKED");
        write_n(28);
        write_in(S_SEARCH, 2, 30, "SEARCH (count)");
        write_n(29);
        write_in(S_ACQUIRE, -1, 28, "ACQUIRE");
      end
    end
    fb_offset = 0.0;
    end_case();
  endtask

  // Write N in every state and search phase
  task automatic write_in(input state_t target, input integer phase_code, input integer n, input string label);
    bit ok;
    real at, t0;
    wait_state(target, 40000.0, ok);
    if (phase_code >= 0) begin
      t0 = $realtime;
      while (dut.search_phase !== phase_code && $realtime - t0 < 10000.0 && !decided()) #1;
      ok = ok && dut.search_phase === phase_code;
    end
    check(ok, $sformatf("state for the write in %s not reached", label));
    write_n(n);
    force_high = 0;
    t0 = $realtime;
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok && p == p_of(n) && s == 4 * p_of(n) - n, $sformatf("no lock at N = %0d after the write in %s", n, label));
    $display("  write %0d in %s: lock %.3f us after it", n, label, (at - t0) / 1000);
  endtask

  task automatic case_write_every_state();
    bit ok;
    begin_case("write_n_every_state");
    cold_start(20);
    wait_state(S_BIAS, 1000.0, ok);
    write_n(30);
    wait_lock(SETTLE_LIMIT, ok, case_start);
    check(ok && p == 8 && s == 2, "no lock at N = 30 after the write in BIAS");
    write_n(20);
    write_in(S_SEARCH, 0, 30, "SEARCH (hold)");
    write_n(28);
    write_in(S_SEARCH, 1, 29, "SEARCH (settle)");
    write_n(30);
    write_in(S_SEARCH, 2, 20, "SEARCH (count)");
    write_n(28);
    write_in(S_SEARCH, 3, 30, "SEARCH (load)");
    write_n(28);
    write_in(S_ACQUIRE, -1, 29, "ACQUIRE");
    write_in(S_LOCKED, -1, 28, "LOCKED");
    force_high = 1;
    write_in(S_LOST, -1, 30, "LOST");
    end_case();
  endtask

  task automatic case_bad_n();
    bit ok;
    integer bad [0:3];
    begin_case("bad_n");
    bad[0] = 19;
    bad[1] = 31;
    bad[2] = 0;
    bad[3] = 255;
    start_locked(30, ok);
    for (int i = 0; i < 4; i++) begin
      write_reg(ADDR_N, 8'(bad[i]));
      #(2 * T_REF);
      check(status_bits(13, 1) == 1, $sformatf("N = %0d not refused", bad[i]));
      check(dut.n_reg == 30 && p == 8 && s == 2, $sformatf("N = %0d changed the ratio", bad[i]));
      check(lock === 1'b1 && dut.state === S_LOCKED, $sformatf("N = %0d dropped lock", bad[i]));
    end
    write_reg(ADDR_STATUS, 8'h02);
    #(T_REF);
    check(status_bits(13, 1) == 0, "refusal flag not cleared");
    end_case();
  endtask

  // Band 0 at N = 30 either locks or ends flagged; the searched band given as override locks
  task automatic case_band_override();
    bit ok, off_band;
    real at, t0;
    integer searched, first_count;
    begin_case("band_override");
    start_locked(30, ok);
    searched = band;
    write_reg(ADDR_BAND, 8'h08);
    wait_state(S_ACQUIRE, 2000.0, ok);
    t0 = $realtime;
    off_band = 0;
    while ($realtime - t0 < 30000.0 && dut.state !== S_FAIL && lock !== 1'b1 && !decided()) begin
      #25;
      if (band != 0) off_band = 1;
    end
    $display("  override band 0 at N 30: lock %0d, out of range %0d, state %0d at %.3f us", lock, status_bits(11, 1),
             dut.state, ($realtime - t0) / 1000);
    check(!off_band, "band override 0 not applied");
    check(lock === 1'b1 || dut.state === S_FAIL, "neither lock nor the failure state within 30 us on band 0");
    write_reg(ADDR_BAND, 8'h08 | 8'(searched));
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok && band == searched, "no lock on the searched band given as override");
    check_codes(30, 1, first_count);
    check(first_count == 0, "a first count kept under the band override");
    $display("  override band %0d: codes icpi %0d icpp %0d", searched, icpi, icpp);
    write_reg(ADDR_BAND, 8'h00);
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok && band == searched, "no lock on the searched band after the override was cleared");
    check_codes(30, 0, first_count);
    end_case();
  endtask

  // Register 2: bit 7 enable, bit 6 the pump (1 integral), bits 3:0 the code
  task automatic case_pump_override();
    bit ok;
    real at, t0;
    integer first_count;
    begin_case("pump_override");
    start_locked(30, ok);
    write_reg(ADDR_PUMP, 8'hc0);
    write_reg(ADDR_PUMP, 8'h80);
    t0 = $realtime;
    wait_state(S_SEARCH, 1000.0, ok);
    while (lock !== 1'b1 && dut.state !== S_FAIL && $realtime - t0 < SETTLE_LIMIT && !decided()) #25;
    $display("  pump codes 0 at N 30: lock %0d, state %0d, retries %0d at %.3f us", lock, dut.state, status_bits(8, 2),
             ($realtime - t0) / 1000);
    check(icpi == 0 && icpp == 0, "pump override not applied");
    check(lock === 1'b1 || dut.state === S_FAIL, "neither lock nor a failure status within 20 us");
    write_reg(ADDR_PUMP, 8'h40);
    write_reg(ADDR_PUMP, 8'h00);
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok, "no lock after the override was cleared");
    check_codes(30, 0, first_count);
    end_case();
  endtask

  // Override one pump while the other keeps the table's code, then the other, then neither
  task automatic case_pump_override_each();
    bit ok;
    real at;
    integer first_count;
    logic [7:0] codes;
    begin_case("pump_override_each");
    start_locked(30, ok);
    write_reg(ADDR_PUMP, 8'h8f);
    wait_state(S_SEARCH, 1000.0, ok);
    wait_lock(SETTLE_LIMIT, ok, at);
    codes = pump_trim(8'(dut.first_count));
    $display("  proportional code 15 at N 30: lock %0d, codes icpi %0d icpp %0d", ok, icpi, icpp);
    check(ok, "no lock with the proportional pump at code 15");
    check(icpp == 15 && icpi == codes[7:4], "proportional override not applied alone");
    write_reg(ADDR_PUMP, 8'h00);
    write_reg(ADDR_PUMP, 8'hcf);
    wait_state(S_SEARCH, 1000.0, ok);
    wait_lock(SETTLE_LIMIT, ok, at);
    codes = pump_trim(8'(dut.first_count));
    $display("  integral code 15 at N 30: lock %0d, codes icpi %0d icpp %0d", ok, icpi, icpp);
    check(ok, "no lock with the integral pump at code 15");
    check(icpi == 15 && icpp == codes[3:0], "integral override not applied alone");
    write_reg(ADDR_PUMP, 8'h40);
    wait_state(S_SEARCH, 1000.0, ok);
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok, "no lock after both overrides were cleared");
    check_codes(30, 0, first_count);
    end_case();
  endtask

  task automatic case_ref_stop();
    bit ok;
    real at, t_stop, t_drop;
    begin_case("reference_stopped");
    start_locked(30, ok);
    @(negedge clk_ref);
    ref_run = 0;
    t_stop = $realtime;
    t_drop = INF;
    while ($realtime - t_stop < 5000.0) begin
      #5;
      if (t_drop == INF && lock !== 1'b1) t_drop = $realtime;
    end
    $display("  lock fell %.3f us after the reference stopped", (t_drop - t_stop) / 1000);
    check(t_drop - t_stop < 2000.0, "lock still high 2 us after the reference stopped");
    ref_run = 1;
    #(10 * T_REF);
    check(status_bits(7, 1) == 1, "no loss recorded after the restart");
    wait_lock(SETTLE_LIMIT, ok, at);
    $display("  relocked %.3f us after the restart", (at - t_stop - 5000.0) / 1000);
    check(ok, "no relock within 20 us of the restart");
    end_case();
  endtask

  // The ring drifts 40 % over the ramp, more than any reach, so vint must meet a trip point.
  // The ramp takes 100 us; the case ends 20 us after the trip.
  task automatic case_temperature(input bit warming);
    bit ok;
    real t0, t_trip, t_drop, t_relock, rate;
    begin_case(warming ? "temperature_ramp_up" : "temperature_ramp_down");
    drift_per_c = -0.40 / 165.0;
    temp_c = warming ? -40.0 : 125.0;
    start_locked(30, ok);
    first_slip = INF;
    t0 = $realtime;
    t_trip = INF;
    t_drop = INF;
    t_relock = INF;
    rate = (warming ? 165.0 : -165.0) / 100000.0;
    while ($realtime - t0 < 100000.0 && $realtime - t_trip < SETTLE_LIMIT && t_relock == INF && !decided()) begin
      #5;
      temp_c += rate * 5;
      if (t_trip == INF && (vlow || vhigh)) t_trip = $realtime;
      if (t_drop == INF && lock !== 1'b1) t_drop = $realtime;
      if (t_drop < INF && lock === 1'b1) t_relock = $realtime;
    end
    $display("  from %.3f us: lock fell at %.3f us, vint at a trip point at %.3f us, first slip at %.3f us",
             t0 / 1000, t_drop / 1000, t_trip / 1000, first_slip / 1000);
    check(t_trip < INF, "vint never reached a trip point");
    check(t_drop - t_trip < 2000.0, "lock not dropped within 2 us of the trip");
    check(first_slip == INF || t_drop - first_slip < 2000.0, "lock not dropped within 2 us of the first slip");
    check(t_relock - t_trip < SETTLE_LIMIT, "no relock within 20 us of the trip");
    $display("  relocked on band %0d at %.1f C, %.3f us after the trip", band, temp_c, (t_relock - t_trip) / 1000);
    drift_per_c = 0.0;
    temp_c = temp_nominal;
    end_case();
  endtask

  task automatic case_runt();
    bit ok, dropped;
    real at, t0;
    begin_case("runt_reference_pulse");
    start_locked(30, ok);
    runt(1.0);
    t0 = $realtime;
    dropped = 0;
    while ($realtime - t0 < 3000.0) begin
      #5;
      if (lock !== 1'b1) dropped = 1;
    end
    wait_lock(SETTLE_LIMIT, ok, at);
    $display("  lock %s after the runt, locked %.3f us after it", dropped ? "dropped" : "held", (at - t0) / 1000);
    check(ok, "no lock within 20 us after a runt pulse");
    end_case();
  endtask

  // Release into ACQUIRE with fb 8 ns late or early
  task automatic case_release(input real offset);
    bit ok;
    real at, t0, f, target;
    integer searches;
    begin_case(offset > 0 ? "release_fb_8ns_late" : "release_fb_8ns_early");
    cold_start(30);
    wait_state(S_ACQUIRE, SETTLE_LIMIT, ok);
    t0 = $realtime;
    f = vco_freq(band, vint, vprop);
    target = last_ref_rise + T_REF + offset - fb_offset;
    while (target < $realtime + 1.0) target += T_REF;
    fb_div = 0;
    next_fall = INF;
    next_rise = phase + f * (target - $realtime) * 1.0e-9;
    searches = 0;
    while (lock !== 1'b1 && $realtime - t0 < SETTLE_LIMIT && !decided()) begin
      #5;
      if (dut.state === S_SEARCH) searches++;
    end
    $display("  fb %.1f ns off at release: lock %.3f us after ACQUIRE, retries %0d", offset, ($realtime - t0) / 1000,
             status_bits(8, 2));
    check(lock === 1'b1, "no lock");
    check(searches == 0, "acquisition went back to SEARCH");
    end_case();
  endtask

  // ACQUIRE with an ideal fb: reference cycles to the flag. fb is ideal from the reset, so
  // that no count window holds the switch from the divider's edge.
  task automatic case_lock_time();
    bit ok;
    real at, t0;
    integer cycles;
    begin_case("lock_time_ideal_fb");
    cold_start(30);
    ideal_fb = 1;
    wait_state(S_ACQUIRE, SETTLE_LIMIT, ok);
    t0 = $realtime;
    wait_lock(SETTLE_LIMIT, ok, at);
    cycles = $rtoi((at - t0) / T_REF + 0.5);
    $display("  ideal fb from ACQUIRE: lock flag after %0d reference cycles (%.3f us)", cycles, (at - t0) / 1000);
    check(ok && cycles <= LOCK_OK_CYCLES + COUNT_M + 4, "lock flag later than 16 cycles and one count window");
    ideal_fb = 0;
    $display("  cold starts: worst lock time %.3f us at N %0d (budget %.1f us, limit %.1f us)", worst_lock_us,
             worst_lock_n, LOCK_BUDGET_US, LOCK_LIMIT_US);
    end_case();
  endtask

  // The loop goes quiet part way into a count window: the flag must follow one window after
  // the quiet start, not at the next fixed window's end
  task automatic case_quiet_mid_window();
    bit ok;
    real at, t_quiet;
    integer offsets [0:5];
    integer cycles;
    begin_case("quiet_mid_window");
    offsets[0] = 4;
    offsets[1] = 12;
    offsets[2] = 16;
    offsets[3] = 17;
    offsets[4] = 24;
    offsets[5] = 31;
    for (int i = 0; i < 6; i++) begin
      phase_forced_low = 1;
      cold_start(30);
      ideal_fb = 1;
      wait_state(S_ACQUIRE, SETTLE_LIMIT, ok);
      check(ok, "ACQUIRE not reached");
      repeat (COUNT_M + offsets[i]) @(posedge clk_ref);
      #(1.0);
      phase_forced_low = 0;
      t_quiet = $realtime;
      wait_lock(SETTLE_LIMIT, ok, at);
      cycles = $rtoi((at - t_quiet) / T_REF + 0.5);
      $display("  quiet from cycle %0d of ACQUIRE's second window: lock flag %0d reference cycles later, retries %0d",
               offsets[i], cycles, status_bits(8, 2));
      check(ok && status_bits(8, 2) == 0, $sformatf("no lock on the first acquisition, quiet at offset %0d", offsets[i]));
      check(cycles >= COUNT_M && cycles <= COUNT_M + 4,
            $sformatf("lock flag %0d cycles after the quiet start, not within one window and 4 cycles", cycles));
      check(cycles <= COUNT_M + LOCK_OK_CYCLES + 4, "lock flag later than one window and the quiet cycles");
    end
    ideal_fb = 0;
    end_case();
  endtask

  // Targets halfway between two bands at vpreset, with fb's phase swept: each search ends on
  // the nearer of the last band probed and its neighbour on the side its count points to, a
  // tie keeps the last band probed, and no count follows the last probe. Between bands 0 and
  // 1 the last probe is mostly band 0, the fourth; between bands 4 and 5 it is band 5, the third.
  task automatic case_tie();
    bit ok;
    integer low_band, last, other, count_last, count_other, kept, ties, runs, d_last, d_other;
    real scale;
    begin_case("tie_keeps_last_band");
    for (int placement = 0; placement < 2; placement++) begin
      low_band = placement == 0 ? 0 : 4;
      ties = 0;
      runs = 0;
      for (int j = -1; j <= 1; j++) begin
        freq_scale = 1.0;
        scale = 2.0 * 30 * f_ref / (preset_freq(low_band) + preset_freq(low_band + 1)) * (1.0 + 0.003 * j);
        for (int k = 0; k < 8; k++) begin
          freq_scale = scale;
          fb_offset = k * T_REF / 8;
          cold_start(30);
          search_windows = 0;
          wait_state(S_ACQUIRE, SETTLE_LIMIT, ok);
          check(ok && search_windows >= 3 && search_windows <= 4, $sformatf("ACQUIRE not reached after 3 or 4 counts (%0d)",
                                                                            search_windows));
          if (!ok || search_windows < 3 || search_windows > 4) continue;
          runs++;
          last = probed[search_windows - 1];
          count_last = dut.counts[last];
          other = count_last < COUNT_M ? last + 1 : last - 1;
          check(search_windows == 3 || last == 0, $sformatf("a fourth count, of band %0d", last));
          if (other < 0 || other > 7) begin
            check(band == last, "an end band not kept with no neighbour beyond it");
            continue;
          end
          count_other = dut.counts[other];
          d_last = count_last > COUNT_M ? count_last - COUNT_M : COUNT_M - count_last;
          d_other = count_other > COUNT_M ? count_other - COUNT_M : COUNT_M - count_other;
          kept = d_other < d_last ? other : last;
          if (d_other == d_last) ties++;
          $display("  scale %.4f, fb offset %5.2f ns: %0d counts, last band %0d counts %0d, band %0d %0d, band %0d kept%s",
                   scale, fb_offset, search_windows, last, count_last, other, count_other, band,
                   d_other == d_last ? " on a tie" : "");
          check(dut.counted[other] && band == kept, $sformatf("band %0d kept, counts %0d (band %0d, last) and %0d (band %0d) give %0d",
                                                              band, count_last, last, count_other, other, kept));
        end
      end
      $display("  target between bands %0d and %0d: %0d ties in %0d searches", low_band, low_band + 1, ties, runs);
      check(ties > 0, $sformatf("no tie between bands %0d and %0d in %0d searches", low_band, low_band + 1, runs));
    end
    freq_scale = 1.0;
    fb_offset = 0.0;
    end_case();
  endtask

  // A loop that cannot reach its target and slips every 29 cycles: fb 3.5 % slow with vint
  // beyond vmon's trip, phase_ok failing once in each 29 cycles, so no count window in
  // ACQUIRE ever runs to its end. Each acquisition must still time out, then retry, and the
  // last end in the failure status.
  task automatic case_slipping_loop();
    bit locked, failed;
    real t0, t_fail;
    integer cycles, acquisitions, longest, shortest, run, acquire_ends, retry_seen, bound;
    state_t was;
    begin_case("slipping_loop_times_out");
    f_limit = 0.965 * 30 * f_ref;
    slip_every = 29;
    cold_start(30);
    t0 = $realtime;
    bound = BIAS_CYCLES + 4 + (RETRY_MAX + 1) * (HOLD_CYCLES + 2 + 4 * (SETTLE_CYCLES + COUNT_M) + ACQUIRE_CYCLES + 2);
    cycles = 0;
    acquisitions = 0;
    acquire_ends = 0;
    longest = 0;
    shortest = 1 << 30;
    run = 0;
    retry_seen = 0;
    locked = 0;
    was = S_RESET;
    while (cycles < 2 * bound && dut.state !== S_FAIL) begin
      @(negedge clk_ref);
      cycles++;
      if (lock === 1'b1) locked = 1;
      if (dut.state === S_ACQUIRE) begin
        if (was !== S_ACQUIRE) acquisitions++;
        run++;
        if (dut.window_end === 1'b1) acquire_ends++;
      end else if (was === S_ACQUIRE) begin
        longest = run > longest ? run : longest;
        shortest = run < shortest ? run : shortest;
        run = 0;
      end
      if (status_bits(8, 2) > retry_seen) retry_seen = status_bits(8, 2);
      was = dut.state;
    end
    failed = dut.state === S_FAIL && status_bits(10, 1) == 1;
    t_fail = $realtime;
    $display("  %0d acquisitions of %0d to %0d cycles, %0d count windows ended in ACQUIRE, retries up to %0d, state %0d after %0d cycles (bound %0d)",
             acquisitions, shortest, longest, acquire_ends, retry_seen, dut.state, cycles, bound);
    check(!locked, "lock raised on a slipping loop");
    check(failed && retry_seen == RETRY_MAX, "no failure status after the retries");
    check(acquisitions == RETRY_MAX + 1, $sformatf("%0d acquisitions, %0d expected", acquisitions, RETRY_MAX + 1));
    check(shortest == ACQUIRE_CYCLES && longest == ACQUIRE_CYCLES,
          $sformatf("acquisitions of %0d to %0d cycles, not %0d", shortest, longest, ACQUIRE_CYCLES));
    check(cycles <= bound, $sformatf("failure status after %0d cycles, beyond %0d", cycles, bound));
    f_limit = INF;
    slip_every = 0;
    end_case();
  endtask

  // fast and boost rise with bias_en, boost falls after BOOST_CYCLES and fast after
  // FAST_CYCLES, before the first count window; a reset in LOCKED raises both again
  task automatic case_fast();
    bit ok;
    real at, t_bias, t_count, high_cycles, boost_cycles;
    begin_case("fast_after_bias");
    for (int i = 0; i < 2; i++) begin
      if (i == 0) begin
        cold_start(30);
      end else begin
        wait_lock(SETTLE_LIMIT, ok, at);
        check(ok && fast === 1'b0, "fast high in LOCKED, or no lock");
        rst_n = 0;
        #(1.0);
        check(fast === 1'b0, "fast high in reset");
        #(2 * T_REF);
        rst_n = 1;
      end
      fast_rises = 0;
      wait (bias_en === 1'b1);
      t_bias = $realtime;
      wait (dut.state === S_SEARCH && dut.search_phase === 2'd2);
      t_count = $realtime;
      high_cycles = (fast_fall - fast_rise) / T_REF;
      boost_cycles = (boost_fall - boost_rise) / T_REF;
      $display("  bias_en at %.3f us: fast from %.3f to %.3f us (%.2f reference cycles), first count window from %.3f us",
               t_bias / 1000, fast_rise / 1000, fast_fall / 1000, high_cycles, t_count / 1000);
      check(fast_rises == 1 && fast_rise - t_bias < 0.01 && fast_rise - t_bias > -0.01, "fast did not rise with bias_en");
      check(high_cycles > FAST_CYCLES - 0.01 && high_cycles < FAST_CYCLES + 0.01,
            $sformatf("fast high for %.2f reference cycles, not %0d", high_cycles, FAST_CYCLES));
      check(fast === 1'b0 && fast_fall < t_count, "fast still high when the first count window started");
      check(boost_rise - fast_rise < 0.01 && boost_rise - fast_rise > -0.01
            && boost_cycles > BOOST_CYCLES - 0.01 && boost_cycles < BOOST_CYCLES + 0.01,
            $sformatf("boost high for %.2f reference cycles from %.3f us, not %0d from fast's rise",
                      boost_cycles, boost_rise / 1000, BOOST_CYCLES));
    end
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok && fast === 1'b0 && fast_rises == 1, "fast rose again without a reset, or no lock");
    end_case();
  endtask

  // fb stops in LOCKED: the stopped fb count, or loss of phase and then that count in
  // RECOVER, must send the loop to SEARCH within 32 edges, no retry spent
  task automatic case_fb_stop_in_lock();
    bit ok;
    real t_stop, t_recover, t_search, at;
    string what;
    begin_case("fb_stopped_in_lock");
    start_locked(30, ok);
    @(negedge clk_ref);
    ring_dead = 1;
    t_stop = $realtime;
    t_recover = INF;
    t_search = INF;
    while ($realtime - t_stop < 2000.0 && t_search == INF && !decided()) begin
      #1;
      if (t_recover == INF && dut.state === S_RECOVER) t_recover = $realtime;
      if (dut.state === S_SEARCH) t_search = $realtime;
    end
    if (t_recover == INF) what = "no RECOVER";
    else what = $sformatf("RECOVER after %.0f ns", t_recover - t_stop);
    $display("  fb stopped at %.3f us: %s, SEARCH after %.0f ns (%.1f reference cycles), retries %0d, loss %0d",
             t_stop / 1000, what, t_search - t_stop, (t_search - t_stop) / T_REF, status_bits(8, 2),
             status_bits(7, 1));
    check(t_search - t_stop <= 32 * T_REF, "SEARCH not reached within 32 reference cycles of fb's stop");
    check(status_bits(8, 2) == 0, "a retry spent on the stopped fb");
    check(status_bits(7, 1) == 1, "no loss recorded");
    check(lock !== 1'b1, "lock high with fb stopped");
    ring_dead = 0;
    wait_lock(SETTLE_LIMIT, ok, at);
    check(ok, "no relock within 20 us of fb's return");
    end_case();
  endtask

  // A supply droop on a locked loop: 90 mV in 10 ns, held 20 us, then back in 10 ns. The
  // ring moves by the supply pushing at ss_cold as the design review's droop finding (R54)
  // takes it, 252 MHz/V (bench osc gave 258.3 at ss_cold in the clean-clone CI run of
  // 882d670, 2.5 % more), and vmon's high trip follows vdd down by the droop.
  // Loss of phase alone must keep band and codes: the flag returns within the lock-time
  // row and no search runs.
  task automatic case_droop();
    bit ok;
    real t0, t_drop, t_back, f, excursion, vint_peak, step_f;
    integer searches, recovers, band0, k;
    state_t was;
    string  what, edge_name;
    begin_case("supply_droop_90mv");
    start_locked(30, ok);
    band0 = band;
    step_f = 252.0e6 * 0.090 / (30 * f_ref);
    excursion = 0.0;
    vint_peak = vint;
    searches = 0;
    recovers = 0;
    was = S_LOCKED;
    for (int phase_k = 0; phase_k < 2; phase_k++) begin
      t0 = $realtime;
      t_drop = INF;
      t_back = INF;
      // the supply's edge, in 1 ns steps
      for (k = 1; k <= 10; k++) begin
        #1;
        freq_scale = phase_k == 0 ? 1.0 - step_f * k / 10.0 : 1.0 - step_f * (10 - k) / 10.0;
        trip_shift = phase_k == 0 ? 0.090 * k / 10.0 : 0.090 * (10 - k) / 10.0;
      end
      while ($realtime - t0 < 20000.0 && !decided()) begin
        #5;
        f = ring_on() ? vco_freq(band, vint, vprop) : 0.0;
        if ($abs(f / (30 * f_ref) - 1.0) > excursion) excursion = $abs(f / (30 * f_ref) - 1.0);
        if (vint > vint_peak) vint_peak = vint;
        if (t_drop == INF && lock !== 1'b1) t_drop = $realtime;
        if (t_drop < INF && t_back == INF && lock === 1'b1) t_back = $realtime;
        if (dut.state === S_SEARCH && was !== S_SEARCH) searches++;
        if (dut.state === S_RECOVER && was !== S_RECOVER) recovers++;
        was = dut.state;
      end
      if (t_drop == INF) what = "held";
      else if (t_back == INF) what = $sformatf("fell %.3f us after the edge and did not return", (t_drop - t0) / 1000);
      else what = $sformatf("fell %.3f us after the edge, back %.3f us after it", (t_drop - t0) / 1000,
                            (t_back - t0) / 1000);
      edge_name = "return";
      if (phase_k == 0) edge_name = "droop";
      $display("  %s at %.3f us: lock %s; RECOVER entered %0d and SEARCH %0d times so far, band %0d",
               edge_name, t0 / 1000, what, recovers, searches, band);
      check(t_drop == INF || t_back - t0 <= LOCK_LIMIT_US * 1000.0,
            $sformatf("lock not back within %.1f us of the %s", LOCK_LIMIT_US, edge_name));
    end
    $display("  largest frequency excursion of the core clock %.3f %%, vint up to %.3f V against the high trip %.3f V at the droop",
             100.0 * excursion, vint_peak, win_high + TRIP_OFFSET - 0.090);
    check(searches == 0, $sformatf("%0d searches on a droop", searches));
    check(band == band0, "the band changed on a droop");
    check(status_bits(8, 2) == 0, "a retry spent on a droop");
    freq_scale = 1.0;
    trip_shift = 0.0;
    end_case();
  endtask

  task automatic case_reset_every_state();
    bit ok;
    real at;
    state_t targets [0:4];
    begin_case("reset_in_every_state");
    targets[0] = S_BIAS;
    targets[1] = S_SEARCH;
    targets[2] = S_ACQUIRE;
    targets[3] = S_LOCKED;
    targets[4] = S_LOST;
    for (int i = 0; i < 5; i++) begin
      cold_start(30);
      if (targets[i] == S_LOST) begin
        wait_lock(SETTLE_LIMIT, ok, at);
        force_high = 1;
      end
      wait_state(targets[i], SETTLE_LIMIT, ok);
      check(ok, $sformatf("state %0d not reached", targets[i]));
      rst_n = 0;
      force_high = 0;
      #(1.0);
      check(!outputs_unknown(), "unknown output in reset");
      check(bias_en === 0 && cp_en === 0 && preset === 1 && hold === 1 && lock === 0 && dut.state === S_RESET,
            $sformatf("reset from state %0d", targets[i]));
      #(2 * T_REF);
      rst_n = 1;
      wait_lock(SETTLE_LIMIT, ok, at);
      check(ok, $sformatf("no lock after a reset in state %0d", targets[i]));
    end
    end_case();
  endtask

  initial begin
    string path;
    rst_n = 0;
    wr_en = 0;
    addr = ADDR_STATUS;
    wdata = 0;
    fb = 0;
    vlow = 0;
    vhigh = 0;
    phase_ok = 1;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("bench error: no +cases=FILE");
      $display("failures = 1");
      $finish;
    end
    if (!$value$plusargs("only=%s", only)) only = "";
    read_cases(path);
    temp_c = temp_nominal;
    vint = vdd - 0.18;
    vprop = vref;
    phase = 0.0;
    $display("bench: corner %s, window %.3f to %.3f V, vpreset %.3f V, t_err %.3f and %.3f ns", corner, win_low,
             win_high, vpreset, t_err_up, t_err_dn);
    #(1.0);
    x_armed = 1;

    if (selected("reset_known_outputs")) case_reset();
    for (int n = 20; n <= 30; n++) if (selected($sformatf("cold_start_n%0d", n))) case_cold_start(n);
    if (selected("lock_time_ideal_fb")) case_lock_time();
    if (selected("band_edge_r1")) case_band_edge();
    if (selected("out_of_reach_high")) case_out_of_reach(1);
    if (selected("out_of_reach_low")) case_out_of_reach(0);
    if (selected("fb_absent")) case_fb_absent();
    if (selected("write_n_every_state")) case_write_every_state();
    if (selected("write_n_fb_phase_sweep")) case_phase_sweep();
    if (selected("bad_n")) case_bad_n();
    if (selected("band_override")) case_band_override();
    if (selected("pump_override")) case_pump_override();
    if (selected("pump_override_each")) case_pump_override_each();
    if (selected("reference_stopped")) case_ref_stop();
    if (selected("temperature_ramp_up")) case_temperature(1);
    if (selected("temperature_ramp_down")) case_temperature(0);
    if (selected("runt_reference_pulse")) case_runt();
    if (selected("release_fb_8ns_late")) case_release(8.0);
    if (selected("release_fb_8ns_early")) case_release(-8.0);
    if (selected("reset_in_every_state")) case_reset_every_state();
    if (selected("quiet_mid_window")) case_quiet_mid_window();
    if (selected("tie_keeps_last_band")) case_tie();
    if (selected("slipping_loop_times_out")) case_slipping_loop();
    if (selected("fast_after_bias")) case_fast();
    if (selected("fb_stopped_in_lock")) case_fb_stop_in_lock();
    if (selected("supply_droop_90mv")) case_droop();

    if (cases == 0) begin
      $display("bench error: no case named %s", only);
      failures++;
    end
    $display("bench: corner %s, %0d cases, %0d failed", corner, cases, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
