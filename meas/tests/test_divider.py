"""Divider periods against the expected pattern, select-window margin and lost edges."""

import numpy as np
import pytest

from meas import MeasError, period_counts, divider_check, window_margin_ps, window_margins_ps, lost_edges

T = 1 / 1.2e9
P8S2 = [3, 3, 4, 4, 4, 4, 4, 4]          # P = 8, S = 2: two swallowed cycles, six of four


def divider_edges(lengths, delay=0.3 * T, start=5):
    """VCO edges k*T and the output edges after them: an output edge `delay` after the
    VCO edge that closes each period of the given lengths."""
    ck = np.arange(start + sum(lengths) + 40) * T
    idx = start + np.concatenate(([0], np.cumsum(lengths)))
    return ck, ck[idx] + delay


def test_period_counts():
    ck, out = divider_edges([3, 4, 4, 3])
    assert list(period_counts(ck, out)) == [3, 4, 4, 3]


def test_clean_pattern_no_miscount():
    ck, out = divider_edges(P8S2 * 130)
    assert divider_check(ck, out, P8S2, skip=2, periods=1000) == 0


def test_pattern_found_at_any_phase():
    ck, out = divider_edges((P8S2 * 130)[5:])
    assert divider_check(ck, out, P8S2, skip=0, periods=1000) == 0


def test_planted_extra_cycle_is_one_miscount():
    lengths = P8S2 * 130
    lengths[400] += 1
    ck, out = divider_edges(lengths)
    assert divider_check(ck, out, P8S2, skip=2, periods=1000) == 1


def test_wrong_swallow_count_found():
    # S = 1 instead of 2: one period in eight is wrong
    ck, out = divider_edges([3, 4, 4, 4, 4, 4, 4, 4] * 130)
    assert divider_check(ck, out, P8S2, skip=0, periods=1000) == 125


def test_stopped_output_counts_missing_periods():
    lengths = P8S2 * 130
    ck, out = divider_edges(lengths)
    out = out[:501]                        # 500 periods, then the output stops; the clock runs on
    assert divider_check(ck, out, P8S2, skip=0, periods=1000) == 500


def test_slow_output_counts_missing_periods():
    # no swallow at all: 947 periods of 4 fill a clock that holds 1000 right periods;
    # the best rotation meets 236 swallow places, and 53 periods are missing
    ck, out = divider_edges(P8S2 * 125)
    slow = divider_edges([4] * 950)[1]
    slow = slow[slow <= ck[-1]]
    assert len(slow) == 948
    assert divider_check(ck, slow, P8S2, skip=0, periods=1000) == 236 + 53


def test_short_clock_cannot_be_checked():
    ck, out = divider_edges(P8S2 * 10)
    with pytest.raises(MeasError):
        divider_check(ck, out, P8S2, skip=0, periods=1000)


def test_window_margin_closed_form():
    falls = np.array([1e-9, 5e-9, 9e-9])
    sel = falls + np.array([400e-12, 520e-12, 300e-12])
    assert list(window_margins_ps(falls, sel, T)) == pytest.approx([T * 1e12 - 150 - d for d in (400, 520, 300)])
    assert window_margin_ps(falls, sel, T) == pytest.approx(T * 1e12 - 150 - 520)
    # a later fall of the same phase does not pair with an earlier change
    assert window_margin_ps(np.append(falls, 1.2e-9), [1.1e-9], T, guard=0) == pytest.approx(T * 1e12 - 100)


def test_window_change_before_any_fall_refused():
    with pytest.raises(MeasError):
        window_margin_ps([5e-9], [1e-9], T)


def test_lost_edges_clean_div2():
    ck = np.arange(400) * T
    out = ck[1::2] + 0.4 * T
    for t0 in (10.2 * T, 10.7 * T, 11.5 * T):        # any window phase
        assert lost_edges(ck, out, 2, t0, 300.3 * T) == 0


def test_lost_edges_missing_output_edge():
    ck = np.arange(400) * T
    out = np.delete(ck[1::2] + 0.4 * T, 60)
    assert lost_edges(ck, out, 2, 10.2 * T, 300.3 * T) == 1


def test_lost_edges_extra_output_edge():
    ck = np.arange(400) * T
    out = np.sort(np.append(ck[1::2] + 0.4 * T, 150.9 * T))
    assert lost_edges(ck, out, 2, 10.2 * T, 300.3 * T) == -1


def test_lost_edges_stopped_stage():
    ck = np.arange(400) * T
    out = ck[1:200:2] + 0.4 * T                        # toggles up to edge 199, then stops
    assert lost_edges(ck, out, 2, 10.2 * T, 300.3 * T) == (300 - 11) // 2 - (199 - 11) // 2


def test_lost_edges_dead_stage():
    ck = np.arange(400) * T
    assert lost_edges(ck, np.array([]), 2, 10.2 * T, 300.3 * T) == 145


def test_lost_edges_need_data_beyond_window():
    ck = np.arange(400) * T
    with pytest.raises(MeasError):
        lost_edges(ck, ck[1::2] + 0.4 * T, 2, 10 * T, 399 * T)


def test_lost_edges_input_edge_just_after_the_window():
    """An input edge just after t1 and its output edge before t1 + T_in: not an extra edge."""
    ck = np.arange(400) * T
    out = ck[1::2] + 0.4 * T
    for t1 in (300.95 * T, 300.99 * T, 301.0 * T - 1e-15):   # the edge at 301 T makes out at 301.4 T
        assert lost_edges(ck, out, 2, 10.2 * T, t1) == 0
