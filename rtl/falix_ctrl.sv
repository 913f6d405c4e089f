// FALIX controller

module falix_ctrl
  import falix_pkg::*;
(
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        wr_en,
  input  logic [1:0]  addr,
  input  logic [7:0]  wdata,
  output logic [15:0] rdata,
  output logic        lock,

  output logic        bias_en,
  output logic        fast,
  output logic        boost,
  output logic        cp_en,
  output logic        preset,
  output logic [2:0]  band,
  output logic [3:0]  icpi,
  output logic [3:0]  icpp,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic        hold,
  input  logic        fb,
  input  logic        phase_ok,
  input  logic        vlow,
  input  logic        vhigh
);

  localparam int W = COUNT_WIDTH;
  localparam int FAST_WIDTH = $clog2(FAST_CYCLES + 1);
  localparam int ACQUIRE_WIDTH = $clog2(ACQUIRE_CYCLES + 1);

  // Refuse a fast start that would overlap the first count window
  if (FAST_CYCLES < 1 || FAST_CYCLES > BIAS_CYCLES + SETTLE_CYCLES) begin : fast_too_long
    $error("FAST_CYCLES must lie within 1 to BIAS_CYCLES + SETTLE_CYCLES");
  end
  if (BOOST_CYCLES < 1 || BOOST_CYCLES >= FAST_CYCLES) begin : boost_too_long
    $error("BOOST_CYCLES must lie within 1 to FAST_CYCLES - 1");
  end

  typedef enum logic [1:0] {
    SP_HOLD   = 2'd0,
    SP_SETTLE = 2'd1,
    SP_COUNT  = 2'd2,
    SP_LOAD   = 2'd3
  } search_phase_t;

  function automatic logic [W-1:0] to_gray(input logic [W-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [W-1:0] from_gray(input logic [W-1:0] gray);
    logic [W-1:0] value;
    value[W-1] = gray[W-1];
    for (int i = W - 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  function automatic logic [W-1:0] distance(input logic [W-1:0] count);
    return (count >= W'(COUNT_M)) ? count - W'(COUNT_M) : W'(COUNT_M) - count;
  endfunction

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [3:0] sum;
    sum = '0;
    for (int i = 0; i < 8; i++) sum = sum + 4'(bits[i]);
    return sum;
  endfunction

  // Reset release, synchronised to the reference
  logic [1:0] reset_sync;
  logic       rst_ref_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_ref_n = reset_sync[1];

  // fb domain: free-running Gray counter
  logic [W-1:0] fb_gray;

  always_ff @(posedge fb or negedge rst_ref_n)
    if (!rst_ref_n) fb_gray <= '0;
    else            fb_gray <= to_gray(from_gray(fb_gray) + 1'b1);

  // fb domain: reference watchdog
  // The reference side shows a toggle at f_ref / 4. The watchdog flags a dead reference
  // after WATCHDOG_FB fb cycles without a change and holds the flag until the reference
  // side acknowledges it, so a restarted reference always sees the event.
  logic [1:0] ref_divider;
  logic [2:0] ref_seen;
  logic [1:0] ack_seen;
  logic [4:0] watchdog;
  logic       ref_dead;
  logic       dead_ack;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) ref_divider <= '0;
    else            ref_divider <= ref_divider + 1'b1;

  always_ff @(posedge fb or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_seen <= '0;
      ack_seen <= '0;
      watchdog <= '0;
      ref_dead <= 1'b0;
    end else begin
      ref_seen <= {ref_seen[1:0], ref_divider[1]};
      ack_seen <= {ack_seen[0], dead_ack};
      if (ack_seen[1]) begin
        ref_dead <= 1'b0;
        watchdog <= '0;
      end else if (ref_seen[2] != ref_seen[1]) begin
        watchdog <= '0;
      end else if (watchdog == 5'(WATCHDOG_FB - 1)) begin
        ref_dead <= 1'b1;
      end else begin
        watchdog <= watchdog + 1'b1;
      end
    end

  // Synchronise the core's flags and the fb count
  logic [1:0]   low_sync, high_sync, dead_sync;
  logic [W-1:0] gray_sync1, gray_sync2, gray_last1, gray_last2;
  logic         phase_ok_fall, phase_ok_q;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      low_sync   <= '0;
      high_sync  <= '0;
      dead_sync  <= '0;
      gray_sync1 <= '0;
      gray_sync2 <= '0;
      gray_last1 <= '0;
      gray_last2 <= '0;
      dead_ack   <= 1'b0;
    end else begin
      low_sync   <= {low_sync[0], vlow};
      high_sync  <= {high_sync[0], vhigh};
      dead_sync  <= {dead_sync[0], ref_dead};
      gray_sync1 <= fb_gray;
      gray_sync2 <= gray_sync1;
      gray_last1 <= gray_sync2;
      gray_last2 <= gray_last1;
      dead_ack   <= dead_sync[1];
    end

  // Sample phase_ok half a period after the edge it judges
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) phase_ok_fall <= 1'b0;
    else            phase_ok_fall <= phase_ok;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) phase_ok_q <= 1'b0;
    else            phase_ok_q <= phase_ok_fall;

  logic [W-1:0] fb_now;
  logic         dead_event, fb_stopped;

  assign fb_now     = from_gray(gray_sync2);
  assign dead_event = dead_sync[1] && !dead_ack;
  // In lock fb rises once a reference cycle, so its count moves at every edge or, with an
  // fb edge on the sampling edge, over two; unchanged over two edges, fb has stopped
  assign fb_stopped = gray_sync2 == gray_last1 && gray_last1 == gray_last2;

  // Registers and state
  state_t        state;
  search_phase_t search_phase;
  logic [4:0]    n_reg;
  logic          band_override;
  logic [2:0]    band_forced;
  logic          int_override, prop_override;
  logic [3:0]    icpi_forced, icpp_forced;
  logic          loss_sticky, n_refused, out_of_range, no_fb;
  logic [1:0]    retries;
  logic          lock_q;

  logic [5:0]    timer;
  logic [ACQUIRE_WIDTH-1:0] acquire_time;
  logic [4:0]    ok_run;
  logic [7:0]    fail_history;
  logic [W-1:0]  fb_mark;
  logic [1:0]    step;
  logic [2:0]    last_band;
  logic [W-1:0]  counts [8];
  logic [7:0]    counted;
  logic [W-1:0]  first_count;

  // Derive P, S and the pump code from N
  logic [3:0] p_of_n;
  logic [1:0] s_of_n;
  logic [3:0] code_of_n;
  logic [5:0] n_up3;
  logic [4:0] n_up1;

  assign n_up3     = 6'(n_reg) + 6'd3;
  assign p_of_n    = n_up3[5:2];
  assign s_of_n    = 2'(6'(p_of_n) * 6'd4 - 6'(n_reg));
  assign n_up1     = n_reg + 5'd1;
  assign code_of_n = n_up1[4:1] - 4'(CODE_OFFSET);

  // Look up both pump codes from the first probe's count
  logic [7:0] trimmed;

  assign trimmed = pump_trim(first_count);

  // Decode the register write
  logic write_n, write_band, write_pump, write_status, n_legal, restart;

  assign write_n      = wr_en && addr == ADDR_N;
  assign write_band   = wr_en && addr == ADDR_BAND;
  assign write_pump   = wr_en && addr == ADDR_PUMP;
  assign write_status = wr_en && addr == ADDR_STATUS;
  assign n_legal      = wdata >= 8'(N_MIN) && wdata <= 8'(N_MAX);
  assign restart      = (write_n && n_legal) || write_band || write_pump;

  // Count window in progress
  logic [W-1:0] window_count;
  logic         window_end, count_locked, count_lost, phase_lost, ok_long, quiet_start;

  assign window_count = fb_now - fb_mark;
  assign window_end   = timer == 6'(COUNT_M);
  assign count_locked = distance(window_count) <= W'(LOCK_COUNTS);
  assign count_lost   = distance(window_count) >= W'(LOSS_COUNTS);
  assign phase_lost   = ones({fail_history[6:0], !phase_ok_q}) >= 4'(LOSS_PHASE_FAILS);
  assign ok_long      = ok_run >= 5'(LOCK_OK_CYCLES);
  assign quiet_start  = phase_ok_q && ok_run == '0;

  // The causes that send a locked or recovering loop to the search: vint at a trip point,
  // a dead reference, a stopped fb, or a full count window off by LOSS_COUNTS or more.
  // Loss of phase alone leaves band and codes and goes to RECOVER.
  logic search_cause;

  assign search_cause = low_sync[1] || high_sync[1] || dead_event || fb_stopped || (window_end && count_lost);

  // Band search: the next probe from this count
  logic       slow;
  logic [3:0] neighbour;
  logic [2:0] nearer;

  assign slow      = window_count < W'(COUNT_M);
  assign neighbour = slow ? {1'b0, band} + 4'd1 : {1'b0, band} - 4'd1;
  assign nearer    = (distance(counts[neighbour[2:0]]) < distance(window_count)) ? neighbour[2:0] : band;

  // Enter the search: park the counters in load before P and S move
  task automatic start_search();
    state        <= S_SEARCH;
    search_phase <= SP_HOLD;
    hold         <= 1'b1;
    preset       <= 1'b1;
    cp_en        <= 1'b0;
    lock_q       <= 1'b0;
    timer        <= '0;
    step         <= '0;
    counted      <= '0;
    first_count  <= '0;
  endtask

  // Finish the search on a band and load the pump codes one cycle before the pumps start.
  // The band override leaves no count of the first band, so the codes then follow N.
  task automatic finish_search(input logic [2:0] chosen, input logic [W-1:0] chosen_count);
    search_phase <= SP_LOAD;
    band         <= chosen;
    icpi         <= int_override ? icpi_forced : (band_override ? code_of_n : trimmed[7:4]);
    icpp         <= prop_override ? icpp_forced : (band_override ? code_of_n : trimmed[3:0]);
    out_of_range <= (chosen == 3'd0 || chosen == 3'd7) && distance(chosen_count) > W'(RANGE_COUNTS);
  endtask

  // Release the loop
  task automatic start_acquire();
    state        <= S_ACQUIRE;
    preset       <= 1'b0;
    cp_en        <= 1'b1;
    timer        <= 6'd1;
    acquire_time <= ACQUIRE_WIDTH'(1);
    ok_run       <= '0;
    fb_mark      <= fb_now;
  endtask

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state         <= S_RESET;
      search_phase  <= SP_HOLD;
      n_reg         <= 5'(N_RESET);
      band_override <= 1'b0;
      band_forced   <= '0;
      int_override  <= 1'b0;
      prop_override <= 1'b0;
      icpi_forced   <= '0;
      icpp_forced   <= '0;
      loss_sticky   <= 1'b0;
      n_refused     <= 1'b0;
      out_of_range  <= 1'b0;
      no_fb         <= 1'b0;
      retries       <= '0;
      lock_q        <= 1'b0;
      timer         <= '0;
      acquire_time  <= '0;
      ok_run        <= '0;
      fail_history  <= '0;
      fb_mark       <= '0;
      step          <= '0;
      last_band     <= '0;
      counted       <= '0;
      first_count   <= '0;
      for (int i = 0; i < 8; i++) counts[i] <= '0;
      bias_en       <= 1'b0;
      cp_en         <= 1'b0;
      preset        <= 1'b1;
      hold          <= 1'b1;
      band          <= 3'(BAND_FIRST);
      p             <= 4'((N_RESET + 3) / 4);
      s             <= 2'(4 * ((N_RESET + 3) / 4) - N_RESET);
      icpi          <= 4'((N_RESET + 1) / 2 - CODE_OFFSET);
      icpp          <= 4'((N_RESET + 1) / 2 - CODE_OFFSET);
    end else begin

      // Store register writes
      if (write_n) begin
        if (n_legal) begin
          n_reg     <= wdata[4:0];
          n_refused <= 1'b0;
        end else begin
          n_refused <= 1'b1;
        end
      end
      if (write_band) begin
        band_override <= wdata[3];
        band_forced   <= wdata[2:0];
      end
      if (write_pump && wdata[6]) begin
        int_override <= wdata[7];
        icpi_forced  <= wdata[3:0];
      end
      if (write_pump && !wdata[6]) begin
        prop_override <= wdata[7];
        icpp_forced   <= wdata[3:0];
      end
      if (write_status) begin
        if (wdata[0]) loss_sticky <= 1'b0;
        if (wdata[1]) n_refused <= 1'b0;
      end

      // Judge every finished count window
      if (window_end && ((state == S_SEARCH && search_phase == SP_COUNT) || state == S_ACQUIRE || state == S_LOCKED ||
                         state == S_RECOVER))
        no_fb <= window_count == '0;

      // Track the phase check
      ok_run       <= phase_ok_q ? (ok_long ? ok_run : ok_run + 1'b1) : '0;
      fail_history <= {fail_history[6:0], !phase_ok_q};

      if (restart && state != S_RESET && state != S_BIAS) begin
        retries <= '0;
        start_search();
      end else begin
        case (state)
          S_RESET: begin
            state   <= S_BIAS;
            bias_en <= 1'b1;
            timer   <= '0;
          end

          S_BIAS: begin
            if (timer == 6'(BIAS_CYCLES - 1)) start_search();
            else timer <= timer + 1'b1;
          end

          S_SEARCH: begin
            case (search_phase)
              SP_HOLD: begin
                if (timer == '0) begin
                  band <= band_override ? band_forced : 3'(BAND_FIRST);
                  p    <= p_of_n;
                  s    <= s_of_n;
                end
                if (timer == 6'(HOLD_CYCLES)) begin
                  hold         <= 1'b0;
                  search_phase <= SP_SETTLE;
                  timer        <= '0;
                end else begin
                  timer <= timer + 1'b1;
                end
              end

              SP_SETTLE: begin
                if (timer == 6'(SETTLE_CYCLES - 1)) begin
                  search_phase <= SP_COUNT;
                  fb_mark      <= fb_now;
                  timer        <= 6'd1;
                end else begin
                  timer <= timer + 1'b1;
                end
              end

              SP_COUNT: begin
                if (window_end) begin
                  counts[band]  <= window_count;
                  counted[band] <= 1'b1;
                  search_phase  <= SP_SETTLE;
                  timer         <= '0;
                  step          <= step + 1'b1;
                  if (band_override) begin
                    finish_search(band, window_count);
                  end else if (step == 2'd0) begin
                    first_count <= window_count;
                    band        <= slow ? band + 3'd2 : band - 3'd2;
                  end else if (step == 2'd1) begin
                    band <= slow ? band + 3'd1 : band - 3'd1;
                  end else if (step == 2'd2) begin
                    last_band <= band;
                    if (neighbour[3])
                      finish_search(band, window_count);
                    else if (counted[neighbour[2:0]])
                      finish_search(nearer, nearer == band ? window_count : counts[neighbour[2:0]]);
                    else
                      band <= neighbour[2:0];
                  end else begin
                    if (distance(counts[last_band]) < distance(window_count))
                      finish_search(last_band, counts[last_band]);
                    else
                      finish_search(band, window_count);
                  end
                end else begin
                  timer <= timer + 1'b1;
                end
              end

              SP_LOAD: start_acquire();

              default: state <= S_RESET;
            endcase
          end

          // Only the timeout acts here: a settling loop's phase errors are normal.
          // Lock also needs vint inside vmon's trip points, so that a loop settled
          // beyond a trip point times out here instead of cycling through LOST.
          // The count window restarts where a run of quiet cycles starts, and the timeout
          // runs on its own counter, so that a loop which slips before every window's end
          // still reaches a retry.
          S_ACQUIRE: begin
            acquire_time <= acquire_time + 1'b1;
            if (window_end && ok_long && count_locked && !low_sync[1] && !high_sync[1]) begin
              state        <= S_LOCKED;
              lock_q       <= 1'b1;
              retries      <= '0;
              out_of_range <= 1'b0;
              fail_history <= '0;
              fb_mark      <= fb_now;
              timer        <= 6'd1;
            end else if (acquire_time == ACQUIRE_WIDTH'(ACQUIRE_CYCLES)) begin
              if (retries == 2'(RETRY_MAX)) begin
                state  <= S_FAIL;
                hold   <= 1'b1;
                preset <= 1'b1;
                cp_en  <= 1'b0;
              end else begin
                retries <= retries + 1'b1;
                start_search();
              end
            end else if (window_end || quiet_start) begin
              fb_mark <= fb_now;
              timer   <= 6'd1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Loss tests, armed on entry. A search cause wins over loss of phase on the same edge.
          S_LOCKED: begin
            if (window_end) begin
              fb_mark <= fb_now;
              timer   <= 6'd1;
            end else begin
              timer <= timer + 1'b1;
            end
            if (search_cause) begin
              state       <= S_LOST;
              lock_q      <= 1'b0;
              loss_sticky <= 1'b1;
            end else if (phase_lost) begin
              state        <= S_RECOVER;
              lock_q       <= 1'b0;
              loss_sticky  <= 1'b1;
              acquire_time <= ACQUIRE_WIDTH'(1);
              fb_mark      <= fb_now;
              timer        <= 6'd1;
            end
          end

          S_LOST: start_search();

          // Loss of phase alone, as a supply droop gives: band, codes and the pumps stay, and
          // ACQUIRE's quiet-run check and timeout run again, while every search cause stays
          // armed and goes to the search without spending a retry
          S_RECOVER: begin
            acquire_time <= acquire_time + 1'b1;
            if (search_cause) begin
              start_search();
            end else if (window_end && ok_long && count_locked) begin
              state        <= S_LOCKED;
              lock_q       <= 1'b1;
              retries      <= '0;
              fail_history <= '0;
              fb_mark      <= fb_now;
              timer        <= 6'd1;
            end else if (acquire_time == ACQUIRE_WIDTH'(ACQUIRE_CYCLES)) begin
              if (retries == 2'(RETRY_MAX)) begin
                state  <= S_FAIL;
                hold   <= 1'b1;
                preset <= 1'b1;
                cp_en  <= 1'b0;
              end else begin
                retries <= retries + 1'b1;
                start_search();
              end
            end else if (window_end || quiet_start) begin
              fb_mark <= fb_now;
              timer   <= 6'd1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          S_FAIL: ;

          default: state <= S_RESET;
        endcase
      end
    end

  // Raise fast and boost with bias_en, drop boost BOOST_CYCLES and fast FAST_CYCLES later
  logic [FAST_WIDTH-1:0] fast_time;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      fast      <= 1'b0;
      boost     <= 1'b0;
      fast_time <= '0;
    end else if (state == S_RESET && !bias_en) begin
      fast      <= 1'b1;
      boost     <= 1'b1;
      fast_time <= FAST_WIDTH'(1);
    end else if (fast) begin
      if (fast_time == FAST_WIDTH'(BOOST_CYCLES)) boost <= 1'b0;
      if (fast_time == FAST_WIDTH'(FAST_CYCLES)) fast <= 1'b0;
      else fast_time <= fast_time + 1'b1;
    end

  assign lock = lock_q && !ref_dead;

  // Read back
  always_comb begin
    case (addr)
      ADDR_N:    rdata = {11'd0, n_reg};
      ADDR_BAND: rdata = {12'd0, band_override, band_forced};
      ADDR_PUMP: rdata = {first_count, icpi, icpp};
      default:   rdata = {2'd0, n_refused, no_fb, out_of_range, state == S_FAIL, retries, loss_sticky, lock,
                          band, state};
    endcase
  end

endmodule
