# Review table

Each finding of the design review of the plan (design review, R1 to R8), and each
case of the second review of the plan (project issue 4, cases 1 to 4), with the
test or run that covers it in this project and its latest result. "Next issue"
means that no test covers it yet; such a finding is also a row of the pending list.

| Finding | Covered by | Latest result |
|---|---|---|
| R1 band search keeps the nearer band; half-span ≥ 13% | next issue: the model's cold start over N and band-comb shift; the RTL bench with a behavioural VCO. The oscillator bench prints `halfspan_min_pct` already | not tested |
| R2 step/span ratio over corners | bench `osc` prints `step_min_pct`, `step_max_pct`, `halfspan_min_pct`, `overlap_min_pct` at each corner | step 5.2…12.3%, half-span ≥ 13.3%, overlap ≥ 25.4% over the five corners (bench `osc`, each corner by `signoff sim`; see README). Step shrinks on the top bands (linear DAC): below the plan's ~12% |
| R3 controller dead ends | next issue: Icarus and Verilator runs of the controller | not tested (no controller yet) |
| R4 divider top frequency and window | bench `prescaler`: `miscounts` at 1.2 GHz, `search_miscounts` at the top search probe, `front_lost_edges` at 1.15 f_ring_max, `window_margin_ps` from phase k's fall at the mux input | see the README's table: the four figures at each corner and over 8 mismatch samples at tt and ss from the sign-off run |
| R5 loss of lock unseen | next issue: model and co-simulation with a temperature ramp, reference stop and runt pulse | not tested (no controller yet) |
| R6 C_P pole | bench `cpfilter`: `.ac` of cp_prop, loop_filter and vtoi's input, prints `vprop_pole_mhz` at tt and ss | `vprop_pole_mhz` 22.5 at tt, 16.8 at ss (`make review-r6`, i.e. `signoff sim signoff/falix.toml cpfilter --corner tt,ss`); 8 f_c at ss is 16 MHz for the plan's 2 MHz |
| R7 lock time includes the lock detector | next issue: Icarus bench from ACQUIRE; the model's cold start | not tested |
| R8 corners where the ring is fastest and slowest | `signoff/falix.toml` runs every binding row at tt, ss, ff, ss_cold and ff_hot (the locked limits' corners) | the five corners are in the locked limits; every configured bench runs at each (README's table) |
| Issue 4, case 1: warming drives vint out of the window | next issue: drift at fixed band from −40 to 125 °C, both directions | open, listed |
| Issue 4, case 2: no cell gives the phase check | next issue: a lock-detector cell with a stated window shared by RTL and model | not built, listed |
| Issue 4, case 3: range over voltages where vmon flags | bench `osc` takes every band's range between vmon's own trip points at the corner | fixed: range and overlap met between the trip points at all five corners (README's table) |
| Issue 4, case 4: loss tests abort acquisition | next issue: the controller arms loss tests on entry to LOCKED, ACQUIRE uses the timeout only | not built, listed |
