import numpy as np
import pytest

from rcc.lock import (correction_right, count_events, cycles_to_limit, event_flags, extremes, headroom, judge_handoff, judge_lock,
                      pair_offsets, settling_time, stepped_edges)
from rcc.waveform import WaveformError

PERIOD = 20e-9


def ref_edges(count=60):
    return 37e-9 + PERIOD * np.arange(count)


def test_lag_is_positive():
    ref = ref_edges()
    result = judge_lock(ref, ref + 100e-12, PERIOD)
    assert result.locked == 1
    assert result.phase_error_ps == pytest.approx(100.0, abs=0.01)
    assert result.slips == 0


def test_lead_is_negative():
    ref = ref_edges()
    result = judge_lock(ref, ref - 150e-12, PERIOD)
    assert result.locked == 1
    assert result.phase_error_ps == pytest.approx(-150.0, abs=0.01)


def test_phase_error_of_the_last_twenty():
    # settling from 2 ns: only the last 20 offsets count
    ref = ref_edges()
    offsets = np.where(np.arange(60) < 19, 2e-9, 30e-12)
    offsets[19:40] = 30e-12 + 8e-12
    result = judge_lock(ref, ref + offsets, PERIOD)
    assert result.phase_error_ps == pytest.approx(30.0, abs=0.01)
    assert result.drift_ps == pytest.approx(-8.0, abs=0.01)
    assert result.locked == 1


def test_drift_over_the_settle_rule_is_not_lock():
    # 12 ps between the two windows, either way
    ref = ref_edges()
    for step in (12e-12, -12e-12):
        offsets = np.where(np.arange(60) < 40, 100e-12 + step, 100e-12)
        result = judge_lock(ref, ref + offsets, PERIOD)
        assert result.drift_ps == pytest.approx(-step * 1e12, abs=0.01)
        assert result.locked == 0


def test_an_event_in_the_window_is_not_lock():
    ref = ref_edges()
    for index, expected in ((25, 0), (55, 0), (15, 1)):
        events = np.zeros(60, dtype=bool)
        events[index] = True
        result = judge_lock(ref, ref + 20e-12, PERIOD, events=events)
        assert result.quiet == expected
        assert result.locked == expected


def test_event_flags_must_match_the_edges():
    ref = ref_edges()
    with pytest.raises(ValueError):
        judge_lock(ref, ref, PERIOD, events=np.zeros(59, dtype=bool))


def test_frequency_off_is_not_lock():
    # DIVCLK at 50.1 MHz
    ref = ref_edges()
    div = ref[0] + 10e-12 + np.arange(60) * PERIOD / 1.002
    result = judge_lock(ref, div, PERIOD)
    assert result.frequency_error_pct == pytest.approx(0.2, abs=0.005)
    assert result.locked == 0


def test_missing_edge_is_a_slip():
    ref = ref_edges()
    div = np.delete(ref + 50e-12, 50)
    result = judge_lock(ref, div, PERIOD)
    assert result.slips == 1
    assert result.locked == 0


def test_extra_edge_is_a_slip():
    ref = ref_edges()
    div = np.sort(np.append(ref + 50e-12, ref[45] + 3e-9))
    result = judge_lock(ref, div, PERIOD)
    assert result.slips == 1
    assert result.locked == 0


def test_too_few_edges():
    ref = ref_edges(30)
    with pytest.raises(WaveformError, match="REF edges"):
        judge_lock(ref, ref, PERIOD)
    with pytest.raises(WaveformError, match="DIVCLK"):
        judge_lock(ref_edges(), np.array([1e-9]), PERIOD)


def test_pair_offsets_by_nearest_window():
    offsets, slips = pair_offsets([0, 20e-9], [0.5e-9, 19e-9], PERIOD)
    assert offsets == pytest.approx([0.5e-9, -1e-9])
    assert slips == 0


def test_settling_time():
    ref = ref_edges(10)
    offsets = [2000, 900, 300, 120, 70, 30, 28, 31, 30, 29]
    assert settling_time(ref, offsets, 30, band_ps=30) == pytest.approx(ref[5])
    assert settling_time(ref, offsets, 30, band_ps=50) == pytest.approx(ref[4])
    assert settling_time(ref, offsets, 30, band_ps=100) == pytest.approx(ref[3])
    with pytest.raises(WaveformError):
        settling_time(ref, [0] * 9 + [500], 0)


def test_count_events_either_flag_in_both_orders():
    time = np.linspace(0, 100e-9, 1001)
    high = np.where((time > 20e-9) & (time < 40e-9), 1.8, 0.0)
    low = np.where((time > 60e-9) & (time < 80e-9), 1.8, 0.0)
    edges = np.array([0, 20e-9, 40e-9, 60e-9, 80e-9]) + 0.5e-9
    assert count_events(edges, time, [high, low], 0.9, 10e-9) == 2
    assert count_events(edges, time, [low, high], 0.9, 10e-9) == 2
    assert count_events(edges, time, [low], 0.9, 10e-9) == 1


def test_extremes_in_both_orders():
    assert extremes([0.9, 0.4, 1.3, 0.8]) == (0.4, 1.3)
    assert extremes([0.8, 1.3, 0.4, 0.9]) == (0.4, 1.3)
    with pytest.raises(WaveformError):
        extremes([])
    with pytest.raises(WaveformError):
        extremes([0.5, float("nan")])


def test_headroom_takes_the_smaller_margin():
    assert headroom(0.50, 1.20, 0.45, 1.30) == pytest.approx(0.05)
    assert headroom(0.60, 1.28, 0.45, 1.30) == pytest.approx(0.02)
    assert headroom(0.40, 1.00, 0.45, 1.30) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        headroom(0.5, 1.0, 1.3, 0.45)


def test_event_flags_mark_the_periods():
    time = np.linspace(0, 100e-9, 1001)
    high = np.where((time > 20e-9) & (time < 40e-9), 1.8, 0.0)
    edges = np.array([0, 20e-9, 40e-9, 60e-9, 80e-9, 120e-9]) + 0.5e-9
    assert list(event_flags(edges, time, [high], 0.9, 10e-9)) == [False, True, False, False, False, False]


def test_agreement_known_answer():
    from rcc.lock import agreement
    cycles = np.arange(80)
    model = 2500 * np.exp(-cycles / 20)
    assert agreement(model, model, 2500) == pytest.approx(0.0)
    # a response 10% slower at its worst cycle, in both orders
    slower = 2500 * np.exp(-cycles / 22)
    worst = np.max(np.abs(slower - model)) / 2500 * 100
    assert agreement(slower, model, 2500) == pytest.approx(worst)
    assert agreement(model, slower, 2500) == pytest.approx(worst)
    # twice the response is off by its whole first offset, and a flipped sign by twice it
    assert agreement(2 * model, model, 2500) == pytest.approx(100.0)
    assert agreement(-model, model, 2500) == pytest.approx(200.0)
    assert agreement(model, model + 250, -2500) == pytest.approx(10.0)


def test_agreement_refuses_bad_records():
    from rcc.lock import agreement
    good = np.zeros(80)
    with pytest.raises(WaveformError):
        agreement(good[:79], good, 2500)
    with pytest.raises(WaveformError):
        agreement(good, np.where(np.arange(80) == 5, np.nan, 0.0), 2500)
    with pytest.raises(ValueError):
        agreement(good, good, 0)


def test_handoff_steady_run():
    offsets = [-40.0, -42.0, -41.0, -39.0, -40.0, -41.0, -40.0, -42.0, -39.0, -40.0, 2500.0]
    result = judge_handoff(offsets, settled_ps=-30.0)
    assert result.count_ok == 1 and result.steady == 1
    assert result.phase_error_ps == pytest.approx(-40.4)
    assert result.handoff_ps == pytest.approx(-10.4)
    assert result.drift_ps == pytest.approx(0.0, abs=1e-9)


def test_handoff_drift_either_way():
    rising = [0.0] * 5 + [12.0] * 5
    falling = [12.0] * 5 + [0.0] * 5
    assert judge_handoff(rising, 0.0).steady == 0
    assert judge_handoff(rising, 0.0).drift_ps == pytest.approx(12.0)
    assert judge_handoff(falling, 0.0).steady == 0
    assert judge_handoff(falling, 0.0).drift_ps == pytest.approx(-12.0)
    assert judge_handoff([0.0] * 5 + [6.0] * 5, 0.0).steady == 1


def test_handoff_slip_is_a_wrong_count():
    offsets = [0.0] * 4 + [float("nan")] + [0.0] * 5
    result = judge_handoff(offsets, 0.0)
    assert result.count_ok == 0 and result.steady == 0


def test_handoff_refuses_short_or_bad_input():
    with pytest.raises(WaveformError):
        judge_handoff([0.0] * 9, 0.0)
    with pytest.raises(ValueError):
        judge_handoff([0.0] * 10, float("nan"))
    with pytest.raises(ValueError):
        judge_handoff([0.0] * 10, 0.0, cycles=5)


def test_correction_of_a_lag_and_a_lead():
    lag = [0.0, 2500.0, 1800.0, 1200.0, 700.0]
    lead = [0.0, -2500.0, -1800.0, -1200.0, -700.0]
    assert correction_right(lag, 1, 0.0, span=3)
    assert correction_right(lead, 1, 0.0, span=3)


def test_correction_of_the_wrong_sign():
    growing = [0.0, 2500.0, 2600.0, 2900.0, 3300.0]
    overshoot = [0.0, 2500.0, 1000.0, -500.0, -2600.0]
    assert not correction_right(growing, 1, 0.0, span=3)
    assert not correction_right(overshoot, 1, 0.0, span=3)
    assert not correction_right([0.0, 2500.0, float("nan"), 0.0, 100.0], 1, 0.0, span=1)
    with pytest.raises(WaveformError):
        correction_right([0.0, 2500.0, 1000.0], 1, 0.0, span=3)


def test_stepped_edges():
    edges = stepped_edges(10e-9, 20e-9, 5, 2, -2.5e-9)
    assert edges == pytest.approx([10e-9, 30e-9, 47.5e-9, 67.5e-9, 87.5e-9])
    assert stepped_edges(0.0, 1.0, 3, 3, 0.5) == pytest.approx([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        stepped_edges(0.0, 1.0, 3, 4, 0.5)


def test_cycles_to_limit_falling_and_rising():
    # 0.8 mV a cycle down from 0.538 V reaches 0.522 V in 20 cycles; the mirror case reaches the top
    falling = 0.538 + 0.0008 * (19 - np.arange(20))
    assert falling[-1] == pytest.approx(0.538)
    assert cycles_to_limit(falling, 0.522, 1.09) == pytest.approx(20.0)
    rising = 1.074 + 0.0008 * np.arange(-19, 1)
    assert cycles_to_limit(rising, 0.522, 1.09) == pytest.approx(20.0)


def test_cycles_to_limit_picks_the_side_it_moves_to():
    # Near the top but falling: the bottom limit counts, not the nearer top one
    falling = 1.08 - 0.001 * np.arange(20)
    assert cycles_to_limit(falling, 0.5, 1.1) == pytest.approx((falling[-1] - 0.5) / 0.001)
    rising = 0.52 + 0.001 * np.arange(20)
    assert cycles_to_limit(rising, 0.5, 1.1) == pytest.approx((1.1 - rising[-1]) / 0.001)


def test_cycles_to_limit_flat_outside_and_bad_input():
    assert cycles_to_limit([0.8] * 10, 0.5, 1.1) == float("inf")
    assert cycles_to_limit([0.6, 0.55, 0.49], 0.5, 1.1) == 0.0
    with pytest.raises(WaveformError):
        cycles_to_limit([0.8], 0.5, 1.1)
    with pytest.raises(WaveformError):
        cycles_to_limit([0.8, float("nan")], 0.5, 1.1)
    with pytest.raises(ValueError):
        cycles_to_limit([0.8, 0.7], 1.1, 0.5)
