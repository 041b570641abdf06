import math
import os

import numpy as np
import pytest

from rcc import model_blocks, model_dcctl, model_deck, model_loop, model_pfd, model_ring, model_runs
from rcc.model_deck import BenchError


def test_figures_read_trailing_text():
    log = "qrc_dn              =  -3.03815e-13 from=  4.5e-08 to=  9.5e-08\nleak_vi = 3.4E-16\n"
    assert model_deck.figures(log, ["qrc_dn", "leak_vi"], "deck") == {"qrc_dn": -3.03815e-13, "leak_vi": 3.4e-16}


@pytest.mark.parametrize("log", ["other = 1\n", "qrc_dn = nan\n", "qrc_dn = \n"])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(BenchError):
        model_deck.figures(log, ["qrc_dn"], "deck")


def dc_inputs(error, step=0.03, stopped=15e-6):
    """Currents and charges of a DC control whose Icomp is off by error at TRIM = 8.

    stopped is Irc at the operating points, where REF stands still, and 15 uA is the running current."""
    cb, c1 = 1.0, 44.0
    charge = {"irun_dn": -15e-6, "qrc_dn": -300e-15, "qcomp_dn": 300e-15 / 45 * (1 + error),
              "irun_up": 15e-6, "qrc_up": 300e-15, "qcomp_up": -300e-15 / 45 * (1 + error)}
    currents = {}
    for event in ("dn", "up"):
        for code in range(16):
            currents[f"irc_{event}_{code}"] = stopped
            currents[f"icomp_{event}_{code}"] = stopped / 45 * (1 + (code - 8) * step)
        currents[f"irc_fine_{event}"] = stopped / 16
        currents[f"icomp_fine_{event}"] = stopped / 45 / 16
    return currents, charge, {"c1_f": c1, "cb_f": cb}


@pytest.mark.parametrize("error,best", [(0.05, 6), (-0.05, 10)])
def test_dc_ratio_error_and_best_code_both_signs(error, best):
    currents, charge, capacitance = dc_inputs(error)
    result = model_dcctl.dc_figures(currents, charge, capacitance)
    assert result["ratio_error"] == pytest.approx(error, abs=1e-9)
    assert result["codes"][8]["error_dn"] == pytest.approx(error, abs=1e-9)
    assert result["best_code"] == best
    assert result["fine_division"] == pytest.approx(16)
    assert result["event_s"] == pytest.approx(20e-9)
    assert result["trim_step"] == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("stopped", [11e-6, 19e-6])
def test_dc_current_comes_from_the_running_event(stopped):
    currents, charge, capacitance = dc_inputs(0.05, stopped=stopped)
    result = model_dcctl.dc_figures(currents, charge, capacitance)
    assert result["irc_a"] == pytest.approx(15e-6)
    assert result["event_s"] == pytest.approx(20e-9)
    assert result["ratio_error"] == pytest.approx(0.05, abs=1e-9)
    assert result["fine_division"] == pytest.approx(16)


def test_dc_held_event_of_wrong_sign_fails():
    currents, charge, capacitance = dc_inputs(0.0)
    charge["irun_up"] = -charge["irun_up"]
    with pytest.raises(BenchError):
        model_dcctl.dc_figures(currents, charge, capacitance)


def test_dc_charge_of_wrong_sign_fails():
    currents, charge, capacitance = dc_inputs(0.0)
    charge["qcomp_up"] = -charge["qcomp_up"]
    with pytest.raises(BenchError):
        model_dcctl.dc_figures(currents, charge, capacitance)


def write_set(path, values):
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"localparam real PARAM_{key.upper()} = {value:.9e};\n")


@pytest.mark.parametrize("order", [("r_ohm", "c1_f"), ("c1_f", "r_ohm")])
def test_compare_sets_in_both_orders(tmp_path, order):
    committed = {"r_ohm": 34e3, "c1_f": 1e-12}
    measured = {"r_ohm": 36e3, "c1_f": 1.01e-12}
    path = tmp_path / "set.svh"
    write_set(path, {key: committed[key] for key in order})
    key, difference = model_loop.compare_sets({key: measured[key] for key in order}, str(path))
    assert key == "r_ohm"
    assert difference == pytest.approx(2 / 36, rel=1e-6)


def test_compare_sets_without_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model_loop.compare_sets({"r_ohm": 1.0}, str(tmp_path / "none.svh"))


class Generator:
    def __init__(self, table):
        self.table = table

    def band_table(self, values):
        return [(freq, True) for freq in self.table]


def test_worst_residual_puts_target_between_bands():
    table = [800e6 * 1.04 ** (-band) for band in range(64)]
    table[12] = 803e6
    scales = model_runs.worst_residual_scales(Generator(table), {})
    scaled = [freq * scales[16] for freq in table]
    nearest = sorted(scaled, key=lambda freq: abs(math.log(freq / 800e6)))[:2]
    assert abs(math.log(nearest[0] / 800e6)) == pytest.approx(abs(math.log(nearest[1] / 800e6)), rel=1e-6)
    assert abs(scaled[12] / 800e6 - 1) > 0.015


def test_subckt_ports_follow_continuations(tmp_path):
    path = tmp_path / "rcc_div2.spice"
    path.write_text(".subckt rcc_div2 CKV DIV_RUN\n+ CK2 RUN_CK VDD VSS\nm1 a b c d nfet\n.ends\n")
    assert model_deck.subckt_ports([str(path)]) == {"rcc_div2": ["CKV", "DIV_RUN", "CK2", "RUN_CK", "VDD", "VSS"]}


def test_unknown_port_stops_the_instance(tmp_path):
    bench = model_deck.Bench(str(tmp_path), "h", "c", 1.8, 27, "tt", {"rcc_div2": ["CKV", "SCAN", "VDD", "VSS"]})
    with pytest.raises(BenchError):
        bench.instance("div2", "rcc_div2")


def test_recovered_stepping_hides_its_error_only():
    taken_over = ("Note: Starting dynamic gmin stepping\n\nError: 8.7e+219, 2 out of range for ^\n"
                  "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                  "Note: True gmin stepping completed\n")
    assert "error" not in model_deck.recovered(taken_over).lower()
    failed = taken_over.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed")
    assert "error" in model_deck.recovered(failed).lower()
    assert "error" in model_deck.recovered("Error: singular matrix\n").lower()


def gain_readings(f_mid, ki, kp, curvature):
    """Gain points of a band with f = f_mid (1 + c dv^2) + ki dv + kp (vp - 0.9)."""
    def f(vi, vp):
        dv = vi - model_deck.SEARCH_VI
        return f_mid * (1 + curvature * dv ** 2) + ki * dv + kp * (vp - 0.9)
    low, high = model_ring.VI_POINTS
    return [f(low, 0.9), f(high, 0.9), f(0.9, 0.9 - model_ring.VP_STEP), f(0.9, 0.9 + model_ring.VP_STEP)]


def test_ring_gains_of_a_known_curve():
    result = model_ring.ring_gains(794e6, gain_readings(794e6, 290e6, 100e6, -0.02), 800e6)
    vi_lock = result["vi_lock_v"]
    assert 794e6 * (1 - 0.02 * (vi_lock - 0.9) ** 2) + 290e6 * (vi_lock - 0.9) == pytest.approx(800e6, rel=1e-9)
    assert vi_lock == pytest.approx(0.9 + 6 / 290, rel=1e-3)
    assert result["ki_hz_per_v"] == pytest.approx(290e6 + 2 * -0.02 * 794e6 * (vi_lock - 0.9), rel=1e-9)
    assert result["kp_hz_per_v"] == pytest.approx(100e6, rel=1e-9)
    assert result["curvature_per_v2"] == pytest.approx(-0.02, rel=1e-6)


def test_ring_gains_follow_the_sign_of_each_input():
    result = model_ring.ring_gains(794e6, gain_readings(794e6, -290e6, -100e6, 0.0), 780e6)
    assert result["ki_hz_per_v"] == pytest.approx(-290e6, rel=1e-9)
    assert result["kp_hz_per_v"] == pytest.approx(-100e6, rel=1e-9)
    assert result["vi_lock_v"] == pytest.approx(0.9 + 14 / 290, rel=1e-9)


@pytest.mark.parametrize("readings", [[794e6] * 4, [700e6, 900e6, 790e6], [700e6, math.nan, 790e6, 800e6],
                                      [0.0, 900e6, 790e6, 800e6]])
def test_ring_gains_without_lock_or_with_garbled_points_fail(readings):
    with pytest.raises(BenchError):
        model_ring.ring_gains(794e6, readings, 800e6)


def write_ring(path, frequency, stop, step=10e-12):
    times = np.arange(0, stop, step)
    with open(path, "w") as handle:
        handle.write("time v(ckv)\n")
        for time, value in zip(times, 0.9 + 0.9 * np.sin(2 * math.pi * frequency * times)):
            handle.write(f"{time:.6e} {value:.6f}\n")


def test_ring_frequency_reads_its_cycles_and_fails_short(tmp_path):
    bench = model_deck.Bench(str(tmp_path), "h", "c", 1.8, 27, "tt", {})
    write_ring(tmp_path / "ring.txt", 800e6, model_ring.RING_SETTLE + 7e-9)
    assert model_ring.ring_frequency(bench, "ring.txt", 1.25e-9, 5) == pytest.approx(800e6, rel=1e-4)
    with pytest.raises(BenchError):
        model_ring.ring_frequency(bench, "ring.txt", 1.25e-9, model_ring.RING_CYCLES)


def test_ring_deck_lasts_for_its_longest_period(tmp_path):
    bench = model_deck.Bench(str(tmp_path), "h", "c", 1.8, 27, "tt",
                        {"rcc_bias": [], "rcc_vco": [], "rcc_div2": ["CKV", "DIV_RUN", "CK2", "VDD", "VSS"]})
    deck = model_ring.ring_deck(bench, {"vpref": 0.9}, [(0, 0.9, 0.9, 1 / 240e6, 1 / 400e6)], "ends", 100, 10)
    step, stop = [float(word) for word in next(line for line in deck.splitlines()
                                                if line.startswith("tran")).split()[1:3]]
    assert step == pytest.approx(1 / 240e6 / 100, rel=1e-3)
    assert stop == pytest.approx(model_ring.RING_SETTLE + 11 / 400e6 * model_ring.RING_SPARE, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_flag_thresholds_in_both_orders(order):
    readings = [(0.6e-9, True, False), (0.8e-9, False, False), (3.8e-9, False, False), (4.0e-9, False, True)]
    near, far = model_pfd.flag_thresholds(readings[::order], 0.33e-9)
    assert near == pytest.approx(1.03e-9)
    assert far == pytest.approx(4.23e-9)


@pytest.mark.parametrize("readings", [
    [(0.6e-9, True, False), (0.8e-9, False, False), (1.2e-9, False, False), (3.5e-9, False, True)],
    [(0.4e-9, True, False), (0.8e-9, False, False), (3.8e-9, False, False), (4.0e-9, False, True)]])
def test_flag_bracket_wider_than_the_resolution_fails(readings):
    with pytest.raises(BenchError, match="wider than"):
        model_pfd.flag_thresholds(readings, 0.27e-9)


def test_sweep_brackets_every_threshold_within_the_resolution():
    offsets = model_pfd.FLAG_OFFSETS
    assert max(b - a for a, b in zip(offsets, offsets[1:])) <= model_pfd.FLAG_RESOLUTION * (1 + 1e-6)
    assert offsets[0] <= 0.2e-9 and offsets[-1] >= 4.7e-9


@pytest.mark.parametrize("readings", [
    [(0.6e-9, True, False), (0.8e-9, True, False), (4.0e-9, True, True)],
    [(0.6e-9, False, False), (0.8e-9, True, False), (3.5e-9, False, False), (4.0e-9, False, True)],
    [(0.6e-9, True, True), (0.8e-9, False, False), (4.0e-9, False, True)]])
def test_flags_that_never_or_twice_switch_fail(readings):
    with pytest.raises(BenchError):
        model_pfd.flag_thresholds(readings, 0.33e-9)


def test_flags_are_read_after_ref_falls_in_each_offset_cycle(tmp_path):
    ports = {"rcc_pfd": ["REF", "DIVCLK", "LOOP_EN", "UP", "UPB", "DN", "DNB", "LD_NEAR", "LD_FAR", "VDD", "VSS"],
             "rcc_cp_prop": [], "rcc_cp_int": [], "rcc_bias": []}
    bench = model_deck.Bench(str(tmp_path), "h", "c", 1.8, 27, "tt", ports)
    offsets = model_pfd.pfd_offsets(bench)
    assert offsets == [0.0] * model_pfd.LOCK_CYCLES + model_pfd.FLAG_OFFSETS
    body = model_pfd.pfd_body(bench, offsets, 10e-12, "pfd")
    pwl = [float(word) for word in body.split("vfbs s_fb 0 PWL(")[1].split(")")[0].split()]
    falls = [time for time, before, after in zip(pwl[2::2], pwl[1::2], pwl[3::2]) if before > after]
    stop = float(next(line for line in body.splitlines() if line.startswith("tran")).split()[2])
    for index, offset in enumerate(model_pfd.FLAG_OFFSETS):
        cycle = model_pfd.LOCK_CYCLES + index
        ref_rise = model_pfd.REF_START + cycle * model_deck.REF_PERIOD
        at = model_pfd.flag_read_time(index)
        assert any(abs(fall - ref_rise - offset) < 1e-10 for fall in falls)
        assert ref_rise + model_deck.REF_PERIOD / 2 < at < ref_rise + model_deck.REF_PERIOD
    assert model_pfd.flag_read_time(len(model_pfd.FLAG_OFFSETS) - 1) < stop


def pump_sweep(knee_low, knee_high, mismatch=0.0):
    """Up and down currents that hold 10 uA between the knees, the down pump leaving first at either end."""
    sweep = np.linspace(0.05, 1.75, 341)
    up = 10e-6 * (1 + mismatch) * np.ones_like(sweep)
    down = 10e-6 * np.ones_like(sweep)
    down = down * np.where(sweep < knee_low, 1 - 0.5 * (knee_low - sweep), 1.0)
    down = down * np.where(sweep > knee_high, 1 - 0.5 * (sweep - knee_high), 1.0)
    return sweep, up, down


def test_matched_window_ends_where_up_and_down_part_by_2_percent():
    sweep, up, down = pump_sweep(0.5, 1.3)
    low, high = model_blocks.matched_window(sweep, up, down)
    assert low == pytest.approx(0.5 - 0.02 / 0.5 / 1.02, abs=0.006)
    assert high == pytest.approx(1.3 + 0.02 / 0.5 / 1.02, abs=0.006)


@pytest.mark.parametrize("swap", [False, True])
def test_matched_window_of_a_standing_mismatch_is_the_same(swap):
    sweep, up, down = pump_sweep(0.5, 1.3, 0.03)
    if swap:
        up, down = down, up
    low, high = model_blocks.matched_window(sweep, up, down)
    assert 0.45 < low < 0.5 and 1.3 < high < 1.35


def test_matched_window_of_a_dead_pump_fails():
    sweep, up, down = pump_sweep(0.5, 1.3)
    down[10] = 0.0
    with pytest.raises(BenchError):
        model_blocks.matched_window(sweep, up, down)


def test_bias_lines_sink_only_the_currents_no_block_takes():
    bench = model_deck.Bench("/tmp", "h", "c", 1.8, 27, "tt",
                             {"rcc_bias": ["PD", "IB_CPP", "IB_CPI", "IB_DC", "VPREF", "VDD", "VSS"]})
    lines = model_deck.bias_lines(bench, ("IB_CPP", "IB_DC"), "_up").splitlines()
    assert lines[0] == "xbias_up 0 IB_CPP_up IB_CPI_up IB_DC_up VPREF_up VDD 0 rcc_bias"
    assert [line.split()[1] for line in lines[1:]] == ["IB_CPI_up"]


def test_a_late_ring_is_read_from_its_first_edge(tmp_path):
    # The ring starts at 150 ns, runs at 700 MHz while its bias settles for 12 ns, then at 800 MHz.
    bench = model_deck.Bench(str(tmp_path), "h", "c", 1.8, 27, "tt", {})
    times = np.arange(0, 190e-9, 5e-12)
    since = np.clip(times - 150e-9, 0, None)
    phase = 700e6 * np.minimum(since, 12e-9) + 800e6 * np.clip(since - 12e-9, 0, None)
    wave = np.where(times > 150e-9, 0.9 - 0.9 * np.cos(2 * math.pi * phase), 0.0)
    with open(tmp_path / "late.txt", "w") as handle:
        handle.write("time v(ckv)\n")
        for time, value in zip(times, wave):
            handle.write(f"{time:.6e} {value:.6f}\n")
    assert model_ring.ring_frequency(bench, "late.txt", 1.25e-9, 10) < 760e6
    assert model_ring.ring_frequency(bench, "late.txt", 1.25e-9, 10, late=True) == pytest.approx(800e6, rel=1e-3)
    with pytest.raises(model_ring.LateRing):
        model_ring.ring_frequency(bench, "late.txt", 1.25e-9, 30, late=True)


class LateBench(model_deck.Bench):
    """Writes a ring that starts at start_s in place of each deck, and keeps the waits it was given."""

    def __init__(self, folder, start_s):
        super().__init__(folder, "h", "c", 1.8, 27, "tt", {"rcc_bias": [], "rcc_vco": [], "rcc_div2": []})
        self.start_s = start_s
        self.stops = []

    def run_all(self, decks):
        for name, body in decks:
            tag = name[len("ring_"):]
            stops = [float(line.split()[2]) for line in body.splitlines() if line.startswith("tran")]
            self.stops.append(stops)
            for index, stop in enumerate(stops):
                times = np.arange(0, stop, 20e-12)
                wave = np.where(times > self.start_s, 0.9 - 0.9 * np.cos(2 * math.pi * 800e6 * (times - self.start_s)),
                                0.0)
                with open(os.path.join(self.folder, f"ring_{tag}_{index}.txt"), "w") as handle:
                    handle.write("time v(ckv)\n")
                    handle.writelines(f"{time:.6e} {value:.6f}\n" for time, value in zip(times, wave))
        return ["" for _ in decks]


def test_a_ring_that_starts_late_is_run_again_longer(tmp_path):
    bench = LateBench(str(tmp_path), 300e-9)
    points = [(13, 0.9, 0.9, 1.25e-9, 1.25e-9)]
    result = model_ring.run_ring(bench, {"vpref": 0.9}, points, "late", 20, 10)
    assert result[0] == pytest.approx(800e6, rel=1e-3)
    assert len(bench.stops) == 3 and bench.stops[2][0] > 500e-9


def test_a_ring_that_never_starts_fails_after_the_logic_bias_wait(tmp_path):
    bench = LateBench(str(tmp_path), 1.0)
    with pytest.raises(BenchError, match="bias wait"):
        model_ring.run_ring(bench, {"vpref": 0.9}, [(13, 0.9, 0.9, 1.25e-9, 1.25e-9)], "dead", 20, 10)
    assert bench.stops[-1][0] > 2e-6
