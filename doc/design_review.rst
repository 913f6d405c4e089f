Design review
=============

The plan was reviewed before any circuit was drawn, again after the first loop's CI ran
out of time, and a third time after the first loop landed (R20 to R35). Each finding below is a failing case worked through the plan, its
severity, the fix the plan now carries, and the test or run in this project that covers
it with its latest result. A finding marked *next issue* has no test yet and stands in
``signoff/pending`` under ``review.R<n>``. Severity: *high* stops the PLL from locking
or meeting a binding row; *medium* costs margin or a budget; *low* affects a figure's
meaning only.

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
     - Next issue: the model's cold start and an RTL bench with a behavioural VCO.
   * - R2
     - Band step and tuning span moved apart over corners.
     - medium
     - band_dac and vtoi currents as V/R from one vref.
     - Bench ``osc`` prints step, reach and overlap at every corner. CI run of ebf8b60: band step 4.7 to 9.4 %, overlap at least 29.8 %, at the five corners.
   * - R3
     - Controller dead ends (N rewritten while locked, no fb, partial loads).
     - high
     - Search on any write, ACQUIRE timeout, no-fb status, Gray fb counter.
     - Next issue: Icarus and Verilator runs of the controller.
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
     - Next issue: the model and the co-simulation with a temperature ramp.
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
     - Next issue: Icarus bench from ACQUIRE and the model's cold start.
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
     - Next issue: the controller's Icarus bench released 8 ns off, and the model's cold
       start.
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
     - program_ctr has its hold port; the co-simulation that sweeps fb's phase is for the
       next issue.
   * - R19
     - The plan's pump currents put the −3 dB bandwidth at its limit.
     - medium
     - I_P about 36 µA and I_I about 5 µA at N = 30; bandwidth defined as the closed-loop
       −3 dB frequency.
     - Bench ``model`` prints f_c, the margin and the −3 dB bandwidth over N = 20 to 30
       and the control window at every corner; its known-answer tests hold a hand-solved
       type-2 loop and the plan's own loop (36 and 5 µA: f_c 1.32 MHz, 66.8°, 1.90 MHz).
       ``signoff sim`` at the five corners (cf82ccf): bw_max 3.45 (ss) to 7.36 MHz (ff),
       margin 53.8° at ff, with the first pump currents.
   * - R20
     - The pumps still gave the first plan's currents: bandwidth and margin fail.
     - high
     - About 5 and 36 µA at N = 30, codes from N.
     - Bench ``model`` confirms the failure (R19's row). The repaired pumps (4.98 and 34.6 µA at tt) are in the history of 48b3aa3, not in this tree.
   * - R21
     - vtoi's unfiltered 1 mA mirrors put about 40 ps of jitter into the ring's current.
     - high
     - Filtered bias gates with a bypass, no difference of large currents.
     - Filtered cells cut the noise 6-fold at tt (bench osc, 48b3aa3's history) but failed bench prescaler together with the other repairs; not in this tree.
   * - R22
     - One enable for bias and pumps: cp_prop pumped through the band search.
     - high
     - ``falix_core`` brings out ``bias_en`` and ``cp_en`` apart.
     - Port split in this tree; the core-level check is in 48b3aa3's history, not here.
   * - R23
     - outbuf too weak for its 200 fF pin.
     - medium
     - A larger last stage, P:N about 3.
     - Built with bench ``startup`` in 48b3aa3's history; not in this tree.
   * - R24
     - The transistor run rested 42 ps from the settling run at ss.
     - medium
     - fb driver, measured fb edge in the settling run, the run's own rest error.
     - In 48b3aa3's history; not in this tree (``test.loop_fb_edge``).
   * - R25
     - Device bypass puts false phase wander into judged runs.
     - medium
     - Bypass off where a phase or period is judged.
     - Open.
   * - R26
     - Tones below the reference were never measured.
     - medium
     - Tones from the transistor run, carried out with the model.
     - Open.
   * - R27
     - The reference spur came from a behavioural oscillator only.
     - medium
     - The spur also from the transistor run.
     - Open.
   * - R28
     - No lock run started where the controller releases the loop.
     - high
     - Start from vpreset on the searched band.
     - In bench loop of 48b3aa3's history; not in this tree.
   * - R29
     - The ring sometimes stood still for about 24 ns after its start.
     - medium
     - Find the cause; a start-up check.
     - Cause found: a false operating point after failed gmin stepping (note on the repairs not landed); open.
   * - R30
     - Cells that differed from the specification or were not hand-made.
     - medium
     - 2-bit TSPC swallow counter, hand-edited program_ctr, bias cell in the divider decks, bias headroom.
     - Open in this tree.
   * - R31
     - Filtered mirrors make the cold start miss its lock time.
     - high
     - Bypass switches, a start-up bench.
     - Open in this tree.
   * - R32
     - Filtering vref only at vtoi turned vref's noise into proportional noise.
     - medium
     - vref filtered into the integral common gate only.
     - Open in this tree.
   * - R33
     - With R20's currents the bandwidth spans its whole window.
     - high
     - K_P/f spread at most 1.5:1 or a controller trim.
     - Bench ``model`` (cf82ccf): K_P 314 to 645 MHz/V at N = 30; open.
   * - R34
     - Sixteen quiet cycles and a period floor do not measure what they judge.
     - medium
     - Rest error from vint's per-cycle change; floors in each figure's unit.
     - Open in this tree.
   * - R35
     - The 80-minute budget did not hold with the plan's additions.
     - high
     - CI budget 90 minutes, step limits under 115.
     - ``.ci/run``'s step limits add up to 112 minutes; @CI@
