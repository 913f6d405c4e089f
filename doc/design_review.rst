Design review
=============

The plan was reviewed before any circuit was drawn, again after the first loop's CI ran
out of time, a third time after the first loop landed (R20 to R35), a fourth time after
the calibrated loop (R36 to R48), and twice after the drawn prescaler (R52 to R60; R49 to
R51 are this project's own findings on the drawn block). Each finding below is a failing
case worked through the plan, its severity, the fix the plan now carries, and the test or
run in this project that covers it with its latest result. A finding marked *next issue*
has no test yet and stands in ``signoff/pending`` under ``review.R<n>``. Severity: *high*
stops the PLL from locking or meeting a binding row; *medium* costs margin or a budget;
*low* affects a figure's meaning only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - R1
     - The band search kept the band below the target, which vint could not reach.
     - high
     - Keep the nearer of bands b and b+1; half-span at least 13 % at every corner.
     - Bench ``logic``'s case band_edge_r1 passes with the tt, ss and ff case files
       (``signoff sim`` on 87869c6). Bench ``model``'s cold start, with the band comb
       shifted in eight steps within a band step at every N, locks every case at the five
       corners (``signoff sim`` on a300775: at most 7.05 µs).
   * - R2
     - Band step and tuning span moved apart over corners.
     - medium
     - band_dac and vtoi currents as V/R from one vref.
     - Bench ``osc`` prints step, reach and overlap at every corner. CI run of ebf8b60: band step 4.7 to 9.4 %, overlap at least 29.8 %, at the five corners.
   * - R3
     - Controller dead ends (N rewritten while locked, no fb, partial loads).
     - high
     - Search on any write, ACQUIRE timeout, no-fb status, Gray fb counter.
     - Bench ``logic``: N written in every state, fb absent, band and pump overrides, reset
       in every state pass at tt, ss and ff (``signoff sim`` on 87869c6). Its Verilator
       co-simulation with the transistor bias, PFD, pumps, filter, lockdet and vmon locks
       N = 30 at tt in 6.05 µs (``signoff sim`` on 30ae4d3); the dead ends run in the
       Icarus cases only.
   * - R4
     - The divider's top frequency and swallow window were understated.
     - high
     - vprop clamp, window budget with the mux and buffer delays, top-probe and
       headroom rows.
     - Benches ``prescaler`` (rows ``divider_count``, ``swallow_window``) and
       ``prescaler_top`` (``divider_search_count``, ``divider_headroom``); planted fault
       ``late_swallow`` on ``divider_count``. CI run of ebf8b60: no wrong period at the five corners and in the 16 mismatch samples; window margin 120.2 ps (ss_cold) to 350.5 ps (ff); top probe and front without a miscount or lost edge at the five corners. The samples ran up to 3 % off 1.2 GHz in that run; since then the ring is tuned in the lock deck's own netlist; CI run of f27eca4: no wrong period at the five corners and in the 16 samples, every lock deck at 1197.4 to 1205.7 MHz, window margin 120.3 (ss_cold) to 350.3 ps (ff).
   * - R5
     - Loss of lock went unseen (warming, stopped reference).
     - high
     - vmon flags, loss tests in LOCKED, fb watchdog, drift in the reach budget.
     - Bench ``logic``: temperature ramps up and down, the reference stopped and a runt
       pulse pass; lock falls 0.075 µs after vint meets a trip (``signoff sim`` on 87869c6). The ramp's 40 %
       drift is the bench's choice, not a measured drift; no ramp runs in the co-simulation.
   * - R6
     - The C_P pole sat at 5.3 f_c, so the margin at ss held only by luck.
     - medium
     - C_P about 0.5 pF with vtoi's input, pole at least 8 f_c at ss.
     - Bench ``cpfilter``, project row ``vprop_pole`` (at least 10.4 MHz, tt and ss).
       CI run of ebf8b60: 22.5 MHz at tt, 16.8 MHz at ss.
   * - R7
     - The lock-time figure left out the lock detector.
     - medium
     - Lock time taken at the flag; zero at least 300 kHz; parameters in one package.
     - Bench ``logic``: 32 reference cycles from ACQUIRE to the flag with an ideal fb;
       cold start to the flag 6.97 µs (tt, ss) and 6.17 µs (ff) on the behavioural loop
       (``signoff sim`` on 87869c6). Bench ``model``'s cold start (``lock_time_us``) at the
       five corners on a300775: at most 7.05 µs, within 8 µs and above the plan's 6.8 µs
       (``budget.lock_time``); the zero falls to 233 kHz at ss under the trimmed codes
       (``budget.zero``).
   * - R8
     - The corners missed where the ring is fastest and slowest.
     - high
     - Corners ss_cold and ff_hot join tt, ss and ff.
     - Every binding row runs at the five corners of the locked limits in ``signoff run``.
   * - R9
     - A whole-transistor lock run at every corner cannot fit in CI.
     - high
     - Two lock runs: a settling run with a fitted behavioural oscillator and dividers,
       and twenty reference cycles on transistors started in lock.
     - Bench ``loop`` (rows ``lock_typical``, ``lock``, ``lock_count``,
       ``lock_correction``); ``make loop`` keeps the whole-transistor run. CI run of f27eca4: the settling run locks at the five corners (0.8 to 23.4 ppm, static error 1.0 to 24.7 ps); the transistor run has no count error and no wrong correction at the five corners, with the transistor loop resting about 42 ps from the settling run's static error at ss (``test.loop_fb_edge``); whole loop at tt by ``make loop``: 7.4 ppm, 7.1 ps.
   * - R10
     - Warming drives a locked loop to a vmon trip point.
     - high
     - Drift at most 4 % from −40 to 125 °C; reach at least search error, drift and 2 %.
     - Bench ``osc`` prints ``drift_pct`` and ``reach_margin_pct``; project row
       ``drift_hold``. CI run of ebf8b60: drift 0.9 to 2.2 %, reach margin 2.8 % (ss) to 18.3 % (ff); ``drift_hold`` met at the five corners.
   * - R11
     - No block produced the phase check that decides lock.
     - high
     - Cell ``lockdet`` with a window t_w of 1.0 ns (0.7 to 1.4 ns over corners).
     - Bench ``lockdet``, project row ``lockdet_window``. CI run of ebf8b60: t_w 0.84 ns (ff_hot) to 1.25 ns (ss_cold).
   * - R12
     - Range and overlap were measured where the controller declares loss of lock.
     - medium
     - Every figure taken inside vmon's trip points less 20 mV.
     - Bench ``osc`` prints the trip points and window it used beside fmin, fmax and
       overlap. CI run of ebf8b60: trip points 0.378 to 0.419 V and 1.325 to 1.468 V; range 451 to 691 MHz low and 1370 to 2075 MHz high, inside them.
   * - R13
     - Loss-of-lock tests in ACQUIRE aborted a normal acquisition.
     - high
     - In ACQUIRE only a timeout of five count windows; loss tests armed in LOCKED.
     - Bench ``logic``: a release with fb 8 ns late or early locks on the first
       acquisition at tt, ss and ff (``signoff sim`` on 87869c6). Bench ``model``'s cold
       start at its worst N and comb position locks on the first acquisition at the five
       corners (``signoff sim`` on a300775).
   * - R14
     - The vtoi gain could not give the reach budget at ss.
     - high
     - K_I/f at least 0.37 per volt at ss; each reach measured on its own side.
     - Bench ``osc`` prints ``reach_low_pct``, ``reach_high_pct`` and the gains.
       CI run of ebf8b60: reach at ss 18.0 % low and 15.9 % high; K_I/f 0.3696 per volt at ss, just under its 0.37 (``budget.k_int``).
   * - R15
     - V/R tuning currents with a gm-tracking ring drift about 15 %.
     - high
     - Ring biased so that its frequency follows its current; drift measured before the
       window is frozen.
     - Bench ``osc`` ``drift_pct`` at every corner. CI run of ebf8b60: drift 0.9 % (tt) to 2.2 % (ff_hot), within the 4 % budget.
   * - R16
     - ``wrong_corrections`` failed a correct loop that rests at its static error.
     - medium
     - Count only cycles more than 30 ps from the settled static error, judged on vint.
     - Bench ``loop`` (row ``lock_correction``); known-answer test of the counting code
       at a 45 ps static error. CI run of f27eca4: no wrong correction at the five corners; at ss the transistor loop still rests about 42 ps from the settling run's static error, most of it from fb's slow edge (``test.loop_fb_edge``, with its note).
   * - R17
     - The CI time budget left out the faults and underrated the prescaler.
     - high
     - A CPU budget per bench; top-frequency runs in their own bench.
     - ``.ci/run`` prints each step's time and each bench run's CPU time. CI run of f27eca4: 57 minutes on 8 cores with six bench runs at once, bench prescaler 9.3 to 11.7 CPU minutes a run against 5, loop 5.5 to 6.0 against 5, prescaler_top 2.9 to 3.1 against 2; over the budget, listed as ``budget.*`` rows.
   * - R18
     - P and S could land in the counters' load aperture outside lock.
     - medium
     - Codes change only at SEARCH entry under program_ctr's hold.
     - Bench ``logic`` sweeps fb's phase in 8 steps for writes of N in LOCKED, SEARCH and
       ACQUIRE: no period other than the old or new N and no change of P or S with hold
       low (``signoff sim`` on 87869c6). The pump codes now load at the search's end with
       cp_en low, never under a running pump. The co-simulations write N only in BIAS
       (bench ``coldstart``) or not at all (bench ``logic``).
   * - R19
     - The plan's pump currents put the −3 dB bandwidth at its limit.
     - medium
     - I_P about 36 µA and I_I about 5 µA at N = 30; bandwidth defined as the closed-loop
       −3 dB frequency.
     - Bench ``model`` prints f_c, the margin and the −3 dB bandwidth over N = 20 to 30
       and the control window at every corner; its known-answer tests hold a hand-solved
       type-2 loop and the plan's own loop (36 and 5 µA: f_c 1.32 MHz, 66.8°, 1.90 MHz).
       ``signoff sim`` at the five corners on 529e93e, with the codes of R33 over every count the
       search can read: bandwidth 1.43 MHz (ss) to 2.75 MHz (ff), margin at least 59.6°
       (ff_hot); met.
   * - R20
     - The pumps still gave the first plan's currents (10 and 50 µA): bandwidth and
       margin fail.
     - high
     - cp_int about 5 µA and cp_prop about 35 µA at N = 30, codes from N
       (8 + code = ceil(N/2)).
     - Bench ``cpfilter`` prints both currents at the codes of N = 30 and N = 20, fed by
       the bias cell. ``signoff sim`` at the five corners on 1fb3ad3: 4.98 and 34.6 µA at tt (4.08 and 28.4 at ss, 6.12 and 42.6 at
       ff); mismatch at most 3.6 %; cp_int's offset up to 48 ps at ss_cold
       (``budget.cp_int_offset``).
   * - R21
     - vtoi's unfiltered 1 mA mirrors put about 40 ps of jitter into the ring's current.
     - high
     - Filtered bias gates with a bypass, no difference of large currents.
     - Bench ``model``'s jitter by source at N = 30's lock point, with the filtered cells,
       vtoi's mirrors at 2 µm and the two-phase fast start: 7.64 ps at ss (bias 2.0, vtoi
       5.3, band_dac 1.4, ring devices 3.1, R_P 0.9, pumps 2.8 and 2.4 ps), 6.69 to 8.38 ps
       at the five corners (``signoff sim`` on 618fed3); met.
   * - R22
     - One enable for bias and pumps: cp_prop pumped through the band search.
     - high
     - ``falix_core`` brings out ``bias_en`` and ``cp_en`` apart.
     - Bench ``loop``'s search deck runs the core with the pumps off and the PFD running.
       ``signoff sim`` at the five corners on 1fb3ad3: vprop within 0.9 to 2.4 mV of vref.
       The co-simulation (``signoff sim`` of bench logic on 30ae4d3) holds vprop − vref
       within −1.7 to +2.2 mV through the controller's own search at tt.
   * - R23
     - outbuf too weak for its 200 fF pin (44.8 % duty, 1.54 V swing at ss).
     - medium
     - Four stages in two pairs, last stage 15/5 µm.
     - Bench ``startup``, project rows ``out_duty`` and ``out_swing``. ``signoff sim`` at the five corners on 1fb3ad3: duty 47.9 % (ss) to 52.8 % (ff_hot),
       swing at least 1.67 V (ss); both met.
   * - R24
     - The transistor run rested 42 ps from the settling run at ss, from fb's slow edge.
     - medium
     - fb driver 6.72/3.36 µm; the settling run takes the divider's measured fb edge;
       the transistor run's own rest error; the static error is the larger of the two.
     - Rows ``static_phase_error`` and ``lock_correction``. ``signoff sim`` at the five corners on 1fb3ad3: fb rises in 49 to 75 ps;
       static error 3.6 (ff) to 56.5 ps (ss_cold), no wrong correction.
   * - R25
     - Device bypass puts tens of ps of false phase wander into the judged runs.
     - medium
     - Bypass off where a phase or period is judged.
     - Bench ``prescaler`` takes the quadrature spacing from a bypass-off tail, and
       ``make loop`` (97d1388) runs with bypass off: 0.3 to 4.6 ppm at the five corners
       against 17.6 to 139.8 ppm with bypass on (doc/runs). Bench ``loop``'s transistor
       run keeps bypass on. With it off from the release its floor fell to 0.12 to 0.76 ps
       (``signoff sim`` on 0e19bdb), but the run at ff_hot found no crossing of vint's
       change in the clean-clone CI run of eee12e8, so it was taken back (note on the
       transistor run's rest error); open.
   * - R26
     - Tones below the reference were never measured.
     - medium
     - Tones from fb − ref of cycles of equal pointer phase, carried out with the model.
     - Not built yet (``review.R26`` in ``signoff/pending``).
   * - R27
     - The reference spur came from a behavioural oscillator only.
     - medium
     - The spur also from the transistor run, the worse of the two.
     - Not built yet (``review.R27``).
   * - R28
     - No lock run started where the controller releases the loop.
     - high
     - The settling run starts from vpreset on the band the search ends on.
     - Bench ``loop`` (rows ``lock``, ``lock_typical``). ``signoff sim`` at the five corners on 1fb3ad3: frequency error 0.4 (tt) to
       27.6 ppm (ss_cold). ``make loop`` from vpreset on the searched band at the five
       corners (97d1388) locked within 1.6 to 2.8 µs, and the model's step response lies
       within 3.7 to 5.5 % of the step of each run's (doc/runs).
   * - R29
     - The ring sometimes stood still for about 24 ns after its start.
     - medium
     - False operating points after failed gmin stepping found as the cause in the
       divider decks; a seed capacitor on op0 for the common-mode start. A failed gmin
       step returns a point that is no DC solution (note on the divider decks' false
       operating point).
     - Bench ``startup``, project rows ``osc_start`` (largest gap over the median of the
       periods before it, at most 1.5), ``osc_settle`` and ``vring_hold``; R29's recorded
       failures are known-answer cases that must fail. ``signoff sim`` at the five corners
       on 618fed3: ratio 1.05 to 1.28, settle margin to the first count 98.5 to 224.5 ns,
       vring's lowest 66 to 90 % of its final value; met.
   * - R30
     - Cells that differed from the specification or were not hand-made.
     - medium
     - program_ctr's schematic is its source; the bias cell in the divider decks; bias's
       V/R loop given headroom at ss_cold; a 2-bit TSPC swallow counter.
     - Benches ``prescaler`` and ``prescaler_top`` run with the bias cell. Bias's native V/R
       follower gives headroom at ss_cold. swallow_ctr's count is a 2-bit TSPC down counter
       drawn with wires (note on the TSPC swallow count): no miscount and window margin 249.1,
       129.3, 346.6, 117.4 and 318.8 ps at tt, ss, ff, ss_cold and ff_hot (``signoff sim``
       on 15d52c6), within 0.7 ps of the C2MOS thermometer's at tt and ss; a held 1 stays at
       1.44 V or above in the cell's own deck.
   * - R31
     - Filtered mirrors make the cold start miss its lock time.
     - high
     - Switches across the filter resistors, a start-up bench.
     - Bypass switches with the sequencer's ``fast`` and ``boost`` outputs (BOOST_CYCLES 14,
       FAST_CYCLES 24), extra diode banks while boost is high (note on the fast start).
       Bench ``startup`` on 618fed3: ring within 0.5 % of its final frequency 98.5 ns or
       more before the first count at the five corners; the release leaves it −0.09 to
       +1.04 % from its settled frequency, listed (``release_offset``). Bench ``model``'s
       cold start: at most 6.675 to 7.075 µs; met.
   * - R32
     - Filtering vref only at vtoi turned vref's noise into proportional noise.
     - medium
     - vref filtered only into the integral common gate; the proportional pair keeps
       the node R_P returns to.
     - vref filtered into vtoi's common gate only (vrf), the proportional pair on vref.
       R_P's share of the jitter through vtoi's proportional pair is 0.93 ps at ss (bench
       ``model`` on 618fed3); met.
   * - R33
     - With R20's currents the bandwidth spans its whole window.
     - high
     - K_P/f spread at most 1.5:1, or pump codes trimmed by the controller.
     - Bench ``model`` (``bw_min_mhz``, ``bw_max_mhz``). K_P/f spreads 3.3:1 over corners
       and N, and K_I/f, set by a resistor, 1.9:1: the spread is the ring's, so the
       controller trims both pumps (4-bit, 6 + code units) from its first count of band 4
       at vpreset (note on the bandwidth's spread). ``signoff sim`` at the five corners on
       529e93e: 1.43 to 2.75 MHz, margin at least 59.6°; bench ``logic`` checks the codes
       against the table at the count read back (``signoff sim`` on 87869c6); met.
   * - R34
     - Sixteen quiet cycles and a period floor do not measure what they judge.
     - medium
     - The rest error where vint's per-cycle change crosses zero; floors in each
       figure's own unit.
     - Bench ``loop`` prints ``run_rest_error_ps``, ``run_floor_ps`` and a floor for each
       judged figure; benches cpfilter and startup print floors for the vprop pole, the
       duty, the swing and the settle margin. The floor measure fits a second-order
       settling, with known-answer tests. The rest error at the zero crossing of vint's
       change reads the ring's drift as phase, about 25 ps at ss and ff (note on the
       transistor run's rest error); stall_ratio, vring_low_pct and most of bench osc's
       figures print no floor (listed).
   * - R35
     - The 80-minute budget did not hold with the plan's additions.
     - high
     - CI budget 90 minutes, step limits under 115, late_swallow aimed at
       ``prescaler_top``.
     - ``.ci/run`` prints each step's time and each run's CPU time; its step limits add
       up to 112 minutes. ``.ci/run`` on a clean clone of e67f830:
       60 minutes on 8 cores, bench prescaler's runs up to 16.3 CPU minutes against
       its 20-minute limit.
   * - R36
     - The ring's current noise set 54 ps of jitter.
     - high
     - The filtered cells, vtoi's mirrors at 2 µm, diode banks while the bypass is closed.
     - Bench ``model``: 7.64 ps at ss, 6.69 to 8.38 ps at the five corners (``signoff sim``
       on 618fed3); met. vtoi still forms the ring's current as a difference of a source
       and a sink, guarded by ``vring_hold``; listed.
   * - R37
     - The start row read a ramping ring as a stalled one.
     - medium
     - A stall is a gap over 1.5 times the median of the periods before it; the settle to
       0.5 % judged against the first count.
     - Bench ``startup`` and the known-answer cases of ``meas/tests`` (the false operating
       point and the common-mode stand-still fail, a ramping start passes); met at the
       five corners (see R29).
   * - R38
     - The model's cold start was optimistic; the flag had one window of margin.
     - medium
     - The count window restarts where the quiet run starts; the model gains the vprop
       clamp and the pumps' compliance and is compared with the co-simulation.
     - Bench ``logic``'s case quiet_mid_window passes (flag 34 cycles after the quiet start).
       The model's cold start takes vtoi's proportional clamp and the pumps' compliance from
       bench model's decks. Against the co-simulation at tt (N = 30 in the CI run of 792a43c,
       N = 20 and 23 outside CI) the model flagged 14 to 64 edges early, the pumps' turn-on
       being one cause, since mended (R53; record coldstart-cosim, note on the model against
       the co-simulation); bench ``coldstart`` now co-simulates N = 20 at tt, ss and ff;
       listed.
   * - R39
     - A tied count kept the farther band.
     - medium
     - Replaced by R46.
     - See R46.
   * - R40
     - The passive crossings can be run and move a row by 29 %.
     - medium
     - ``signoff/crossings.toml`` with the two passive corners.
     - ``signoff sim`` of ``signoff/crossings.toml`` on fcfd5ac, benches lockdet, osc, startup,
       cpfilter, prescaler_top and model at ss_passives_low and ff_passives_high (record
       crossings-passives): every row met but ``supply_pushing`` (200.4 and 248.2 MHz/V,
       open as at every corner); t_w 0.771 and 1.278 ns; phase margin 57.0°; the search
       deck's window margin 8.1 ps at ss_passives_low, listed as not judged under mismatch.
   * - R41
     - Missed budgets, a figure under its floor, a fault missing from the list.
     - low
     - List them; floors in each figure's unit.
     - ``budget.bandwidth`` (1.42 to 2.71 MHz, clean-clone CI of 4c749b9) and
       ``budget.static_phase_error`` (the transistor run's floor too high at four corners
       to judge the 25 ps budget) are listed, and so is the layout fault.
   * - R42
     - The divider's headroom row is judged on an ideal clock.
     - medium
     - The front driven through ring_buf's output stage.
     - ``prescaler_top``'s front deck drives ring_buf with the ring's last-stage edges at
       1.15 f_ring_max, so ck reaches the prescaler from ring_buf's output stage and load:
       ``divider_headroom`` met at the five corners, ck edges 37.3 and 30.4 ps at 2549 MHz at
       ff (``signoff sim`` on eb3a0bd); met.
   * - R43
     - The planted swallow fault is a 250-fold capacitor.
     - low
     - A slip of wiring or sizing aimed at ``prescaler_top``.
     - ``late_swallow`` swaps the clock pair of the sel0 pointer slave: 62 wrong periods in
       ``prescaler_top``'s search deck at tt and ff (``signoff sim`` on a copy of a486066).
       Slips that only delay the select pass ``divider_search_count`` until the select is
       0.6 to 0.85 ns past the guarded window (note on the TSPC swallow count), so a slip
       near the margin is judged by ``swallow_window`` only.
   * - R44
     - The ring followed the supply at 230 MHz/V.
     - high
     - Cascoded current sources or a regulated rail; references that do not follow vdd.
     - Bench ``osc`` prints ``supply_pushing_mhz_per_v`` and its floor, project row
       ``supply_pushing`` (at most 60 MHz/V): 179.3 to 251.3 MHz/V at the five corners
       (clean-clone CI run of 792a43c). A cascode study found no headroom at ss_cold (record
       supply_pushing-1); vtoi's supply canceller met the row at the five corners, -1.9 to
       +53.8 MHz/V, but failed bench loop at ff in the CI run of f046c1f and was taken back
       (records supply_pushing-2 to -4); open.
   * - R45
     - A supply-independent reference leaves most of the pushing.
     - high
     - As R44.
     - See R44.
   * - R46
     - A second count to break a tie took the lock past 8 µs.
     - medium
     - A tie keeps the last band probed; the model takes the same band.
     - Bench ``logic``'s case tie_keeps_last_band (15 to 20 ties a band pair at each case
       file); bench ``model``'s bandwidth sweep and cold start over every band the search
       can keep: lock time at most 6.675 to 7.075 µs at the five corners (``signoff sim``
       on 618fed3); met.
   * - R47
     - A restarted count window stopped ACQUIRE's timeout.
     - high
     - ACQUIRE's timeout on a 160-cycle counter of its own.
     - Bench ``logic``'s case slipping_loop_times_out: four acquisitions of 160 cycles, then
       the failure status at 1160 cycles; met.
   * - R48
     - The drawn block and the flow do not fit in what CI has left.
     - high
     - The prescaler's runs cut first.
     - Bench ``prescaler`` runs its four swallow values in one lock deck from one started ring,
       loaded in turn under hold, still 1000 judged prescaler cycles: 6.9 to 7.8 CPU minutes a
       run and 12.4 at ff (``signoff sim`` on db86107) against 9.1 to 9.8 and 15.5 (clean-clone
       CI of 4c749b9); steps at most T/25. The samples' smaller decks are not built; the drawn
       block and the flow are still to fit (listed).
   * - R49
     - The drawn prescaler, one transistor a slot, ran its tracks over twice the slots the
       circuit needs (1830 µm²; 108 and 93 fF of wiring in quad_div2 and phase_mux) and cost
       the search deck 31 ps of window margin at tt.
     - medium
     - A slot holds a pmos over an nmos whose terminals share three columns, in an order the
       layout script checks (note on the drawn prescaler's wiring).
     - ``signoff run signoff/prescaler.toml``: DRC clean in Magic and KLayout, LVS matched,
       1037 µm²; the search deck's margin 110.3 ps at tt and 82.6 at ff on the extracted
       netlists against 121.2 and 87.9 on the schematic (clean-clone CI runs of e8ac26f and
       eac4d94); met.
   * - R50
     - On the drawn quad_div2 the phases lay up to 31.6 ps off T at ss_cold: complementary
       latch nodes on neighbouring tracks, and a slave clock 36 ps ahead of the master's that
       the schematic's ck2 duty had hidden.
     - medium
     - Latch nodes' tracks in the order li, lq, lib, lqb; the master's first clock inverter
       1.6/0.8 µm in schematic and layout.
     - Bench ``prescaler`` 4.3 to 10.6 ps at tt, ss, ff and ff_hot and 25.5 ps at ss_cold,
       bench ``prescaler_block`` 13.3 to 25.6 ps at the five corners (clean-clone CI run of
       e8ac26f); the rest follows the mux's select-dependent input load; over the plan's
       10 ps (``budget.quad_spacing``).
   * - R51
     - At the crossing ss_passives_low the search deck's select changes 11.6 ps after the
       window on the drawn prescaler (8.1 ps inside it on the schematic).
     - medium
     - Not built: a faster select path (pointer and the mux's select inverters) or a lower
       top probe.
     - Bench ``prescaler_top`` at ss_passives_low (``signoff sim`` of
       ``signoff/crossings.toml`` on 10b96ab): no wrong period, margin −11.6 ps; outside CI
       (``crossings.search_margin``).
   * - R52
     - The loop saw 8 to 22 % less oscillator gain than the settled points gave (vtoi's
       tails kicked their filtered gate); the bandwidth at ss fell to 1.24 MHz.
     - medium
     - Only I0x's tail on nbf, MG 320 µm, CFN 40 units, CVN from vdd.
     - Bench ``model`` takes the gains inside one transient: held within 5.5 %,
       ``bandwidth_low`` 1.44 MHz at worst (clean-clone CI run of 882d670); bench osc's
       ratio row is R58's, listed.
   * - R53
     - The model flagged lock up to 64 edges before the co-simulation; the pumps' sinks took
       up to 2.07 µs to turn on after cp_en (ss).
     - medium
     - Pump legs follow the code alone; cp_en holds the pfd in reset.
     - Rows ``pump_on`` (five corners) and ``lock_time_cosim`` (tt, ss, ff); the model
       against the co-simulation at ss and ss_cold is listed (``review.R53``).
   * - R54
     - A 50 to 60 mV supply droop throws a locked loop into a new search.
     - high
     - Loss of phase alone goes to RECOVER, which keeps band, codes and pumps and runs
       ACQUIRE's lock test again.
     - Bench logic's ``supply_droop_90mv`` at tt, ss and ff: no search, lock back in 1.35
       to 1.60 µs; the droop in the model is listed (``review.R54``).
   * - R55
     - ``make loop`` had not run on the filtered cells; with HOME unset, ``make netlist``
       stopped with no message.
     - low
     - Every simulating target builds the layouts; the Makefile gives the tools a HOME.
     - ``env -u HOME make netlist`` netlists every cell in a fresh clone; ``make loop`` on
       the current cells is listed (``review.R55``).
   * - R56
     - The lock-time rule could sign off a co-simulated flag past 8 µs.
     - high
     - *next issue*: the model's worst plus its largest early flag against same-case
       co-simulations, under 7.2 µs with a shorter search.
     - Listed (``review.R56``).
   * - R57
     - Loss of phase is reached before any search cause can act.
     - medium
     - RECOVER keeps every search cause armed, a stopped fb among them (its count
       unchanged over two edges), and a search cause wins over phase on the same edge.
     - Bench logic's ``fb_stopped_in_lock`` at tt, ss and ff: SEARCH 4.5 reference cycles
       after fb stops, no retry spent.
   * - R58
     - Step gains in every bench do not fit the time limits.
     - medium
     - *next issue*: bench osc alone measures both gains; its ratio row licenses the DC
       gains elsewhere.
     - Listed (``review.R58``); bench model still runs the step decks.
   * - R59
     - The co-simulation shares the model's oscillator.
     - medium
     - *next issue*: ``make loop`` at ss beside a co-simulation with the same band and codes.
     - Listed (``review.R59``).
   * - R60
     - A 90 mV droop lowers vmon's high trip by 90 mV.
     - medium
     - *next issue*: the upper reach holds the droop, or the case is listed with its figure.
     - ``supply_droop_90mv`` lowers the trip with vdd at N = 30's lock point; the highest
       lock point is listed (``review.R60``).
