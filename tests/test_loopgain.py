import math

import pytest

from rcc.loopgain import Figures, Loop, LoopGainError, effective_capacitance, measure, open_loop, worst

REF_PERIOD = 20e-9


def textbook_loop(**changes):
    """Charge-pump loop with a zero and nothing else: Cp = 0 and no sampling delay unless asked."""
    values = dict(kp_hz_per_v=100e6, ki_hz_per_v=300e6, ip_a=37e-6, ii_a=33e-6, r_ohm=34e3, cp_f=0.0,
                  c1_f=1e-12, cb_f=1e-12 / 44, c2_f=1e-12, n=16, ref_period_s=REF_PERIOD)
    values.update(changes)
    return Loop(**values)


def hand_figures(loop):
    """L(s) = (a s + b) / s^2: crossover, margin and the type-2 closed-loop -3 dB bandwidth by hand."""
    ceff = loop.c1_f * loop.c2_f / loop.cb_f + loop.c1_f + loop.c2_f
    a = loop.kp_hz_per_v * loop.ip_a * loop.r_ohm / loop.n
    b = loop.ki_hz_per_v * loop.ii_a / (ceff * loop.n)
    crossover = math.sqrt((a ** 2 + math.sqrt(a ** 4 + 4 * b ** 2)) / 2)
    margin = math.degrees(math.atan(a * crossover / b))
    natural = math.sqrt(b)
    damping = a / (2 * natural)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi)


def test_effective_capacitance():
    assert effective_capacitance(1e-12, 1e-12 / 44, 1e-12) == pytest.approx(46e-12)


def test_textbook_loop_without_delay():
    loop = textbook_loop(ref_period_s=0.0)
    crossover, margin, bandwidth = hand_figures(loop)
    figures = measure(loop)
    print(f"crossover {figures.crossover_hz / 1e6:.4f} MHz, bandwidth {figures.bandwidth_hz / 1e6:.4f} MHz, "
          f"margin {figures.margin_deg:.2f} deg")
    assert figures.crossover_hz == pytest.approx(crossover, rel=1e-4)
    assert figures.margin_deg == pytest.approx(margin, abs=0.05)
    assert figures.bandwidth_hz == pytest.approx(bandwidth, rel=1e-3)
    assert figures.zero_hz == pytest.approx(300e6 * 33e-6 / (2 * math.pi * 46e-12 * 100e6 * 37e-6 * 34e3))


def test_delay_costs_its_phase_at_crossover():
    # The delay leaves the magnitude alone, so the margin falls by exactly w_c T/2.
    loop = textbook_loop()
    crossover, margin, _ = hand_figures(loop)
    figures = measure(loop)
    lost = math.degrees(2 * math.pi * crossover * REF_PERIOD / 2)
    assert figures.crossover_hz == pytest.approx(crossover, rel=1e-4)
    assert figures.margin_deg == pytest.approx(margin - lost, abs=0.05)
    assert lost > 3


def test_left_out_delay_is_caught():
    with_delay = measure(textbook_loop())
    without = measure(textbook_loop(), delay="none")
    assert without.margin_deg - with_delay.margin_deg > 3
    assert with_delay.bandwidth_hz != pytest.approx(without.bandwidth_hz, rel=1e-3)


def test_pade_matches_exact_delay():
    exact = measure(textbook_loop(cp_f=0.33e-12))
    pade = measure(textbook_loop(cp_f=0.33e-12), delay="pade")
    assert pade.margin_deg == pytest.approx(exact.margin_deg, abs=0.1)
    assert pade.bandwidth_hz == pytest.approx(exact.bandwidth_hz, rel=1e-3)


@pytest.mark.parametrize("name", ["kp_hz_per_v", "ip_a", "r_ohm", "n", "ki_hz_per_v", "ii_a", "cb_f"])
def test_factor_of_two_in_any_gain_is_seen(name):
    loop = textbook_loop(ref_period_s=0.0)
    base = measure(loop)
    changed = dict(loop.__dict__)
    changed[name] = changed[name] * 2
    doubled = measure(Loop(**changed))
    crossover, margin, bandwidth = hand_figures(Loop(**changed))
    assert doubled.bandwidth_hz == pytest.approx(bandwidth, rel=1e-3)
    assert doubled.margin_deg == pytest.approx(margin, abs=0.05)
    assert abs(doubled.bandwidth_hz / base.bandwidth_hz - 1) > 0.05 or abs(doubled.margin_deg - base.margin_deg) > 2


def test_ripple_pole_lowers_margin():
    plain = measure(textbook_loop())
    ripple = measure(textbook_loop(cp_f=0.33e-12))
    pole = 1 / (2 * math.pi * 34e3 * 0.33e-12)
    lost = math.degrees(math.atan(plain.crossover_hz / pole))
    assert plain.margin_deg - ripple.margin_deg == pytest.approx(lost, abs=0.3)


def test_open_loop_rolls_off_as_double_integrator():
    loop = textbook_loop(ref_period_s=0.0)
    low = abs(open_loop(loop, [1e3])[0])
    lower = abs(open_loop(loop, [0.5e3])[0])
    assert lower / low == pytest.approx(4, rel=0.01)


def figures(bandwidth_mhz, margin):
    return Figures(crossover_hz=1e6, zero_hz=0.2e6, bandwidth_hz=bandwidth_mhz * 1e6, margin_deg=margin)


@pytest.mark.parametrize("order", [("n8", "n16"), ("n16", "n8")])
def test_worst_in_both_orders(order):
    values = {"n8": figures(1.2, 70.0), "n16": figures(2.5, 55.0)}
    result = worst({key: values[key] for key in order})
    assert result["bw_min"] == (1.2e6, "n8")
    assert result["bw_max"] == (2.5e6, "n16")
    assert result["pm_min"] == (55.0, "n16")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_margin_apart_from_bandwidth(order):
    values = {"a": figures(1.5, 52.0), "b": figures(1.4, 61.0)}
    result = worst({key: values[key] for key in order})
    assert result["bw_min"][1] == "b"
    assert result["bw_max"][1] == "a"
    assert result["pm_min"][1] == "a"


@pytest.mark.parametrize("name,value", [("ip_a", None), ("r_ohm", float("nan")), ("kp_hz_per_v", float("inf")),
                                        ("cb_f", 0.0), ("n", -8), ("ki_hz_per_v", "fast")])
def test_bad_input_fails(name, value):
    loop = textbook_loop()
    setattr(loop, name, value)
    with pytest.raises(LoopGainError):
        measure(loop)


def test_missing_field_fails():
    with pytest.raises(TypeError):
        Loop(kp_hz_per_v=1e8)


def test_non_finite_figure_fails():
    with pytest.raises(LoopGainError):
        worst({"n8": figures(float("nan"), 60.0)})
    with pytest.raises(LoopGainError):
        worst({})


def test_unknown_delay_form_fails():
    with pytest.raises(LoopGainError):
        open_loop(textbook_loop(), [1e6], delay="half")
