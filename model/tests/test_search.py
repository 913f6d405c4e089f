"""Known answers for the controller's rules: the search's tie and ACQUIRE's window and timeout."""

from pathlib import Path

import pytest

from model import ModelError
from model.coldstart import read_package
from model.search import Acquire, Search, quiet_run, search_outcomes

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = read_package(ROOT / "rtl" / "falix_pkg.sv")


# Search: readings per band, and every (first count, band) the search can end on
@pytest.mark.parametrize("readings,outcomes", [
    # bands 4 and 5 one count off either way: the tie keeps band 5, the last probed
    ({4: [31], 6: [37], 5: [33]}, [(31, 5)]),
    ({4: [31], 6: [37], 5: [33, 34]}, [(31, 4), (31, 5)]),
    # the fourth probe, band 0, ties with band 1 and is kept
    ({4: [40], 2: [36], 1: [33], 0: [31]}, [(40, 0)]),
    ({4: [40], 2: [36], 1: [33], 0: [30, 31]}, [(40, 0), (40, 1)]),
    # a tie two counts off either way
    ({4: [40], 2: [36], 1: [34], 0: [30]}, [(40, 0)]),
    # band 7 slow has no band above it
    ({4: [20], 6: [26], 7: [29, 30]}, [(20, 7)]),
])
def test_search_outcomes_by_hand(readings, outcomes):
    print(f"search outcomes for {readings}")
    assert search_outcomes(PACKAGE, lambda band: readings[band]) == outcomes


def test_search_outcome_without_a_reading_raises():
    print("a probe that can read no count")
    with pytest.raises(ModelError, match="no count"):
        search_outcomes(PACKAGE, lambda band: [] if band == 6 else [31])


def test_search_tie_keeps_the_last_probe_step_by_step():
    print("probes 4, 2, 1, 0 with band 1 and band 0 one count off")
    search = Search(PACKAGE)
    assert [search.result(c) for c in (40, 36, 33)] == [("probe", 2), ("probe", 1), ("probe", 0)]
    assert search.result(31) == ("acquire", 0, 31)


# ACQUIRE from its entry at edge 0. fb(k) gives the sampled fb count at edge k and judged(k)
# phase_ok_q there; vmon's flags are low. Returns the edge and the outcome, and the edges at
# which the count window restarted.
def acquire(judged, fb=lambda k: k, edges=400, package=PACKAGE):
    rule = Acquire(package, fb(0))
    ok_run, restarts = 0, []
    for k in range(1, edges):
        outcome = rule.edge(fb(k), judged(k), ok_run, True)
        if outcome:
            return k, outcome, restarts
        if rule.timer == 1:
            restarts.append(k)
        ok_run = quiet_run(ok_run, judged(k), package["LOCK_OK_CYCLES"])
    return None, None, restarts


def test_acquire_quiet_from_the_entry_locks_one_window_on():
    print("quiet from the entry: the window restarts at edge 1 and ends at 33")
    assert acquire(lambda k: True)[:2] == (33, "lock")


@pytest.mark.parametrize("quiet_from", [20, 40, 49, 63, 100])
def test_acquire_quiet_mid_window_locks_one_window_after(quiet_from):
    print(f"quiet from edge {quiet_from}: the flag at that edge + 32")
    edge, outcome, restarts = acquire(lambda k: k >= quiet_from)
    assert (edge, outcome) == (quiet_from + 32, "lock")
    assert restarts[-1] == quiet_from


def test_acquire_fixed_windows_would_lock_later():
    print("quiet from edge 49: fixed windows ending at 32, 64 and 96 would flag at 96, the rule at 81")
    assert acquire(lambda k: k >= 49)[0] == 81 < 96


def test_acquire_slips_every_29_cycles_time_out_at_160():
    print("phase_ok fails once in 29 cycles: no window ends, the timeout acts at edge 160")
    edge, outcome, restarts = acquire(lambda k: k % 29 != 0)
    assert (edge, outcome) == (PACKAGE["ACQUIRE_CYCLES"], "timeout") == (160, "timeout")
    assert restarts == [1, 30, 59, 88, 117, 146]


def test_acquire_count_off_restarts_once_a_run():
    print("quiet from edge 10 with fb twice too fast: restarts at 10, then window ends every 32")
    edge, outcome, restarts = acquire(lambda k: k >= 10, fb=lambda k: 2 * k)
    assert (edge, outcome) == (160, "timeout")
    assert restarts == [10, 42, 74, 106, 138]


def test_acquire_lock_wins_over_the_timeout_on_one_edge():
    print("quiet from edge 128: the window ends at 160 with the timeout, and the lock is taken")
    assert acquire(lambda k: k >= 128)[:2] == (160, "lock")


def test_acquire_outside_the_window_times_out():
    print("vmon flags high throughout: no lock, the timeout at 160")
    rule = Acquire(PACKAGE, 0)
    ok_run = 0
    for k in range(1, 161):
        outcome = rule.edge(k, True, ok_run, False)
        ok_run = quiet_run(ok_run, True, PACKAGE["LOCK_OK_CYCLES"])
        if outcome:
            break
    assert (k, outcome) == (160, "timeout")
