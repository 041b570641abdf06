import json
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

from rcc.loop_deck import bits, pll_codes  # noqa: E402
from rcc.loop_sim import parse_rusage  # noqa: E402


def test_bits_most_significant_first():
    assert bits(5, 3) == [1, 0, 1]
    assert bits(20, 6) == [0, 1, 0, 1, 0, 0]


def test_codes_of_the_loop():
    codes = pll_codes(20, 8)
    assert [codes[f"BAND{index}"] for index in (5, 4, 3, 2, 1, 0)] == [0, 1, 0, 1, 0, 0]
    assert [codes[f"NHALF{index}"] for index in (2, 1, 0)] == [0, 0, 0]
    assert [codes[f"IPC{index}"] for index in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert [codes[f"TRIM{index}"] for index in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert codes["OUT_EN"] == 1 and codes["PRESET"] == 0 and codes["PD"] == 0
    assert [pll_codes(0, 5)[f"NHALF{index}"] for index in (2, 1, 0)] == [1, 0, 1]


def test_parse_rusage():
    log = "stuff\nTransient timepoints = 638030\n\nTransient analysis time = 66.2473\n"
    assert parse_rusage(log) == (638030, pytest.approx(66.2473))


def test_parse_rusage_missing():
    assert parse_rusage("Transient timepoints = 12\n") == (12, None)
    assert parse_rusage("") == (None, None)


def test_op_failed_reads_the_fallback_note():
    from rcc.loop_sim import op_failed
    assert op_failed("Warning: source stepping failed\nNote: Transient op started\n")
    assert not op_failed("Note: Dynamic gmin stepping completed\n")
    assert not op_failed("")


def test_bank_plates_of_the_oscillator_only():
    from rcc.plates import bank_plates
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "bank_vco.spice")
    assert bank_plates(path) == {"f0_ring1p": "ring1p", "w5_ring1n": "ring1n"}


def test_bank_plates_missing_or_empty(tmp_path):
    from rcc.loop_sim import BenchError
    from rcc.plates import bank_plates
    with pytest.raises(BenchError):
        bank_plates(str(tmp_path / "none.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt rcc_vco A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(BenchError):
        bank_plates(str(empty))


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def clock(times, edges, vdd, width=10e-9):
    """Square wave high for width after each edge, with 20 ps ramps."""
    import numpy as np
    level = np.zeros_like(times)
    for edge in edges:
        level = np.maximum(level, np.clip((times - edge) / 20e-12, 0, 1) * np.clip((edge + width - times) / 20e-12, 0, 1))
    return level * vdd


def loop_table(tmp_path, offsets, cycles=60, events_at=(), vcp=None):
    import numpy as np
    vdd = 1.8
    times = np.arange(0, 37e-9 + cycles * 20e-9 + 10.5e-9, 10e-12)
    ref = 37e-9 + 20e-9 * np.arange(cycles + 1)
    div = ref + np.asarray(offsets(np.arange(cycles + 1)), dtype=float)
    flags = np.zeros_like(times)
    for index in events_at:
        flags[(times > ref[index] + 5e-9) & (times < ref[index] + 15e-9)] = vdd
    columns = {"time": times, "v(ref)": clock(times, ref, vdd), "v(divclk)": clock(times, div, vdd),
               "v(cmp_hi)": flags, "v(cmp_lo)": np.zeros_like(times)}
    if vcp is not None:
        columns["v(xpll.vcp)"] = vcp(times)
    write_table(tmp_path / "loop.txt", columns)
    from rcc.loop_sim import Bench
    return Bench(str(tmp_path), "header", "cells", vdd, "tt")


def test_settled_run_on_a_quiet_lock(tmp_path):
    from rcc.loop_checks import settled_run
    bench = loop_table(tmp_path, lambda index: -30e-12 + 0 * index)
    assert settled_run(bench, "loop")


def test_settled_run_refuses_drift_and_events(tmp_path):
    from rcc.loop_checks import settled_run
    bench = loop_table(tmp_path, lambda index: -30e-12 + 1e-12 * index)
    assert not settled_run(bench, "loop")
    bench = loop_table(tmp_path, lambda index: -30e-12 + 0 * index, events_at=(50,))
    assert not settled_run(bench, "loop")
    bench = loop_table(tmp_path, lambda index: -30e-12 + 0 * index, cycles=30)
    assert not settled_run(bench, "loop")


def test_finished_run_refuses_a_lost_operating_point_and_a_short_run(tmp_path):
    from rcc.loop_sim import BenchError
    from rcc.loop_checks import finished_run
    bench = loop_table(tmp_path, lambda index: 0 * index, cycles=10)
    end = 37e-9 + 10 * 20e-9 + 10e-9
    table = finished_run(bench, "loop", "Note: Dynamic gmin stepping completed\n", end, "the test run",
                         ["v(ref)", "v(divclk)"])
    assert table["time"][-1] == pytest.approx(end, abs=1e-9)
    with pytest.raises(BenchError, match="operating point"):
        finished_run(bench, "loop", "Note: Transient op started\n", end, "the test run", ["v(ref)"])
    with pytest.raises(BenchError, match="ended at"):
        finished_run(bench, "loop", "", end + 20e-9, "the test run", ["v(ref)"])


def test_cycles_clear_follows_vcp_to_the_limit_it_moves_to(tmp_path):
    from rcc.loop_checks import cycles_clear
    levels = {"vl": 0.5, "vh": 1.1}
    # 1 mV a REF cycle down, 0.56 V at the last edge: 60 cycles to VL
    falling = loop_table(tmp_path, lambda index: 0 * index, cycles=60,
                         vcp=lambda t: 0.62 - 1e-3 * (t - 37e-9) / 20e-9)
    assert cycles_clear(falling, "loop", levels) == pytest.approx(60, abs=1.5)
    rising = loop_table(tmp_path, lambda index: 0 * index, cycles=60,
                        vcp=lambda t: 0.96 + 2e-3 * (t - 37e-9) / 20e-9)
    assert cycles_clear(rising, "loop", levels) == pytest.approx(10, abs=0.2)
    slower = loop_table(tmp_path, lambda index: 0 * index, cycles=60,
                        vcp=lambda t: 0.90 + 1e-3 * (t - 37e-9) / 20e-9)
    assert cycles_clear(slower, "loop", levels) == pytest.approx(140, abs=1.5)


def plate_bench(tmp_path, frequency, stop=1.5e-6):
    """A bench whose plate run writes a ring of the given frequency(t), its node n1 at 0.7 V at the operating point
    and swinging about 0.85 V after 1 ns, and the plate p1 0.3 V under n1."""
    import numpy as np
    from rcc.loop_sim import Bench
    bench = Bench(str(tmp_path), "header", "cells", 1.8, "tt")
    times = np.arange(0, stop, 20e-12)
    phase = np.cumsum(frequency(times)) * 20e-12

    def run(name, body):
        bench.bodies.append(body)
        node = np.where(times < 1e-9, 0.7, 0.85 + 0.8 * np.sin(2 * np.pi * phase))
        write_table(tmp_path / f"{name}.txt", {"time": times, "v(ckv)": 0.9 * (1 + np.sin(2 * np.pi * phase)),
                                               "v(xvco.p1)": node - 0.3, "v(xvco.n1)": node})
        return ""
    bench.run = run
    bench.bodies = []
    return bench


def test_settle_plates_reads_the_drift_and_its_tail(tmp_path):
    from rcc.plates import settle_plates
    # 800 MHz rising linearly by 8 MHz over 1.5 us: 1% over the run, 0.067% between the last two 100 ns windows
    bench = plate_bench(tmp_path, lambda t: 800e6 + 8e6 * t / 1.5e-6)
    levels, drift, tail = settle_plates(bench, 5, 0.9, {"p1": "n1"})
    # The level to set where the ring stands still: 0.7 V less the 0.3 V across the capacitor, not the mean 0.55 V
    assert levels == {"p1": pytest.approx(0.4, abs=1e-3)}
    assert "v(xvco.p1)" in bench.bodies[-1] and "v(xvco.n1)" in bench.bodies[-1]
    early, late, before = 800e6 + 8e6 * 0.065 / 1.5, 800e6 + 8e6 * 1.45 / 1.5, 800e6 + 8e6 * 1.35 / 1.5
    assert drift == pytest.approx(late / early - 1, rel=0.02)
    assert tail == pytest.approx(late / before - 1, rel=0.05)
    # A ring that slows gives negative figures
    bench = plate_bench(tmp_path, lambda t: 800e6 - 8e6 * t / 1.5e-6)
    _, drift, tail = settle_plates(bench, 5, 0.9, {"p1": "n1"}, start={"p1": 0.4}, name="plates_settled")
    assert drift < 0 and tail < 0
    assert ".ic v(xvco.p1)=0.40000" in bench.bodies[-1]


def test_settle_plates_fails_without_ring_edges(tmp_path):
    from rcc.loop_sim import BenchError
    from rcc.plates import settle_plates
    bench = plate_bench(tmp_path, lambda t: 800e6 * (t < 0.5e-6))
    with pytest.raises(BenchError):
        settle_plates(bench, 5, 0.9, {"p1": "n1"})


def test_settled_run_needs_its_waveforms(tmp_path):
    from rcc.loop_sim import Bench
    from rcc.loop_checks import settled_run
    from rcc.waveform import WaveformError
    bench = Bench(str(tmp_path), "header", "cells", 1.8, "tt")
    with pytest.raises((WaveformError, OSError)):
        settled_run(bench, "loop")


RC_DECK = """
vin a 0 PULSE(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
"""


def rc_bench(tmp_path):
    from rcc.loop_sim import Bench
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    bench = Bench(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 1.8, "tt")
    return bench


def rc_run(bench, settle_at):
    checks = [30e-9, 50e-9, 70e-9, 100e-9]
    seen = []

    def settled(name):
        end = float(open(os.path.join(bench.folder, f"{name}.txt")).read().split()[-2])
        seen.append(end)
        return end > settle_at

    start = ["set wr_singlescale", "set wr_vecnames", "tran 0.1n 100n"]
    finish = ["rusage tranpoints", "wrdata rc.txt v(b)"]
    return bench.run_until("rc", RC_DECK, start, checks, finish, settled), seen


def test_run_until_stops_at_the_first_settled_check(tmp_path):
    bench = rc_bench(tmp_path)
    (log, ended), seen = rc_run(bench, 45e-9)
    assert ended == pytest.approx(50e-9)
    assert seen == [pytest.approx(30e-9, rel=1e-3), pytest.approx(50e-9, rel=1e-3)]
    assert "Transient timepoints" in log


def test_run_until_runs_to_the_end_when_never_settled(tmp_path):
    bench = rc_bench(tmp_path)
    (log, ended), seen = rc_run(bench, 1.0)
    assert ended == pytest.approx(100e-9)
    assert len(seen) == 3
    times = [float(line.split()[0]) for line in open(tmp_path / "rc.txt").read().splitlines()[1:]]
    assert times[-1] == pytest.approx(100e-9)


def test_run_writes_the_deck_and_returns_its_log(tmp_path):
    bench = rc_bench(tmp_path)
    top = tmp_path / "top.spice"
    top.write_text("* no top level\n")
    body = RC_DECK + ".control\ntran 0.1n 20n\nrusage tranpoints\n.endc\n"
    log = bench.run("rc_plain", body, top=str(top))
    deck = (tmp_path / "rc_plain.sp").read_text().splitlines()
    assert deck[0] == "* raisecapclock rc_plain at tt"
    assert f".include {top}" in deck and deck[-1] == ".end"
    assert "Transient timepoints" in log


def test_run_fails_on_a_broken_deck(tmp_path):
    from rcc.loop_sim import BenchError
    bench = rc_bench(tmp_path)
    with pytest.raises(BenchError):
        bench.run("rc_broken", "x1 a 0 nosuch\nr1 a 0 1k\n.control\ntran 0.1n 20n\n.endc\n")


def test_settled_run_with_a_tighter_drift(tmp_path):
    from rcc.loop_checks import settled_run
    bench = loop_table(tmp_path, lambda index: -30e-12 + 0.35e-12 * index)
    assert settled_run(bench, "loop")
    assert not settled_run(bench, "loop", 5e-12)


def test_rise_time_of_a_linear_edge():
    import numpy
    from loop_two_run import rise_time
    offsets = numpy.linspace(-100e-12, 100e-12, 41)
    levels = numpy.clip(0.9 + offsets * 1.8 / 200e-12, 0, 1.8)
    # 10 to 90% of a 200 ps ramp is 160 ps, the falling-edge or half-swing mistakes give 80 or 200 ps
    assert rise_time(offsets, levels, 1.8) == pytest.approx(160e-12, rel=1e-3)


def test_twin_divclk_follows_the_fitted_edges(tmp_path):
    import numpy
    from loop_two_run import twin_top
    offsets = numpy.array([-1e-10, 0.0, 1e-10])
    path = twin_top(str(tmp_path), 8e8, 0.9, 3e8, 1e8, (offsets, numpy.array([0.0, 0.855, 1.71])),
                    (offsets, numpy.array([1.71, 0.855, 0.0])))
    text = open(path).read()
    assert "xtwin VI VP VPREF CKV CK2 RUN_CK DIVCLK VSS rcc_ring_twin" in text
    assert "xvco" not in text and "xcount" not in text
    rise, fall = [line for line in text.splitlines() if "pwl(" in line]
    # The rising table flattens at the low rail a quarter REF period before the crossing, the falling one at the high
    assert "-5.0000e-09,0.00000, -1.0000e-10,0.00000, 0.0000e+00,0.85500" in rise
    assert "-5.0000e-09,1.71000, -1.0000e-10,1.71000" in fall and "- 0.5)" in fall


def test_plate_preset_round_trip_and_mismatch(tmp_path):
    from rcc.plates import plate_preset, write_plates
    levels = {"d0_ring1p": 0.4713, "w4_ring1p": 0.529}
    write_plates(str(tmp_path), "slow", 4, 0.84302, levels)
    (tmp_path / "plates.json").rename(tmp_path / "plates_slow.json")
    preset = plate_preset(str(tmp_path), "slow", 4, ["w4_ring1p", "d0_ring1p"])
    assert preset == {"vi": pytest.approx(0.84302), "levels": levels}
    # Another band, another bank or another corner take no preset
    assert plate_preset(str(tmp_path), "slow", 5, list(levels)) is None
    assert plate_preset(str(tmp_path), "slow", 4, ["d0_ring1p"]) is None
    assert plate_preset(str(tmp_path), "fast", 4, list(levels)) is None


def test_plate_preset_garbled_fails(tmp_path):
    from rcc.loop_sim import BenchError
    from rcc.plates import plate_preset
    (tmp_path / "plates_tt.json").write_text('{"band": 13, "vi": 0.9, "levels": {"d0_ring1p": "high"}}')
    with pytest.raises(BenchError, match="can't be read"):
        plate_preset(str(tmp_path), "tt", 13, ["d0_ring1p"])
    (tmp_path / "plates_tt.json").write_text('{"band": 13, "levels": {}}')
    with pytest.raises(BenchError, match="can't be read"):
        plate_preset(str(tmp_path), "tt", 13, [])
    (tmp_path / "plates_tt.json").write_text('{"band": 13, "vi": 0.9, "levels": {"d0_ring1p": 0.4')
    with pytest.raises(BenchError, match="can't be read"):
        plate_preset(str(tmp_path), "tt", 13, ["d0_ring1p"])


def test_twin_copies_the_ring_drift(tmp_path):
    import numpy
    from loop_two_run import twin_top
    offsets = numpy.array([-1e-10, 0.0, 1e-10])
    # 0.005% each 100 ns is 500 a second, so 800 MHz gains 4e11 Hz a second, and nothing stands on Vcp
    path = twin_top(str(tmp_path), 8e8, 0.9, 3e8, 1e8, (offsets, numpy.array([0.0, 0.855, 1.71])),
                    (offsets, numpy.array([1.71, 0.855, 0.0])), 5e-5 / 100e-9)
    text = open(path).read()
    assert "+ 4.000000e+11*time)" in text
    assert "VCP" not in text.split(".subckt rcc_ring_twin")[1]
    assert not any(line.lower().startswith("icreep") for line in text.splitlines())
    slower = twin_top(str(tmp_path), 8e8, 0.9, 3e8, 1e8, (offsets, numpy.array([0.0, 0.855, 1.71])),
                      (offsets, numpy.array([1.71, 0.855, 0.0])), -5e-5 / 100e-9)
    assert "+ -4.000000e+11*time)" in open(slower).read()


def test_drift_in_vi_of_a_known_ring():
    from loop_two_run import drift_in_vi
    # 800 MHz gaining 0.005% each 100 ns for 3 us is 1.2 MHz, 4.286 mV at 280 MHz/V, and a slowing ring the opposite
    assert drift_in_vi(800e6, 500.0, 3e-6, 280e6) == pytest.approx(4.2857e-3, rel=1e-4)
    assert drift_in_vi(800e6, -500.0, 3e-6, 280e6) == pytest.approx(-4.2857e-3, rel=1e-4)


def test_plates_settle_again_only_off_their_vi_or_still_moving(tmp_path, monkeypatch):
    import rcc.plates as plates
    from rcc.loop_sim import Bench
    runs = []

    def settle(bench, band, vi, nodes, start=None, name="plates", stop=plates.PLATE_STOP):
        runs.append((vi, name, start))
        return {"p1": 0.45}, 2e-4, 1e-5
    monkeypatch.setattr(plates, "settle_plates", settle)
    bench = Bench(str(tmp_path), "header", "cells", 1.71, "slow")
    kept = plates.plates_at_lock(bench, 5, 0.845, {"p1": "n1"}, {"p1": 0.4}, 0.848, 4e-5)
    assert kept == ({"p1": 0.4}, 4e-5, False) and not runs
    # 12 mV off the plates' Vi, then a tail over 0.005% either way, settle them again from where they were
    for shifted, tail in ((0.836, 4e-5), (0.845, 6e-5), (0.845, -6e-5)):
        again = plates.plates_at_lock(bench, 5, shifted, {"p1": "n1"}, {"p1": 0.4}, 0.848, tail)
        assert again == ({"p1": 0.45}, 1e-5, True)
        assert runs[-1] == (shifted, "plates_settled", {"p1": 0.4})
    assert '"vi": 0.845' in (tmp_path / "plates.json").read_text()


def test_pump_nodes_against_their_two_percent_windows(capsys):
    from rcc.loop_checks import report_pump_nodes
    # Vcp 20 mV inside VL's side of 0.45 to 1.30 V, Vp 30 mV inside the top of 0.55 to 1.25 V
    report_pump_nodes({"vcp": (0.47, 1.20), "vp": (0.70, 1.22)})
    printed = capsys.readouterr().out
    assert "vcp_headroom_mv = 20.0" in printed and "vp_headroom_mv = 30.0" in printed
    report_pump_nodes({"vcp": (0.60, 1.33), "vp": (0.52, 1.00)})
    printed = capsys.readouterr().out
    assert "vcp_headroom_mv = -30.0" in printed and "vp_headroom_mv = -30.0" in printed


def test_run_cost_needs_points_and_time():
    from rcc.loop_checks import run_cost
    from rcc.loop_sim import BenchError
    assert run_cost("Transient timepoints = 500\nTransient analysis time = 12.5\n") == (500, 12.5)
    with pytest.raises(BenchError):
        run_cost("Transient timepoints = 500\n")
    with pytest.raises(BenchError):
        run_cost("")


def test_band_hint_brackets_the_target_on_either_side():
    from rcc.loop_deck import TARGET_HZ
    from rcc.loop_ring import bracket_from_hint
    tried = []

    def frequency(code):
        tried.append(code)
        return TARGET_HZ * (1.3 - 0.02 * code)

    # the target lies between bands 15 (806 MHz) and 16 (790 MHz)
    assert bracket_from_hint(frequency, 15) == (15, 16) and tried == [15, 16]
    tried.clear()
    assert bracket_from_hint(frequency, 16) == (15, 16) and tried == [16, 15]


def test_band_hint_that_misses_leaves_the_whole_search():
    from rcc.loop_deck import TARGET_HZ
    from rcc.loop_ring import bracket_from_hint

    def frequency(code):
        return TARGET_HZ * (1.3 - 0.02 * code)

    assert bracket_from_hint(frequency, 10) is None
    assert bracket_from_hint(frequency, 20) is None
    assert bracket_from_hint(frequency, None) is None
    assert bracket_from_hint(frequency, 64) is None


def test_preset_band_read_missing_and_garbled(tmp_path):
    from rcc.loop_sim import BenchError
    from rcc.plates import preset_band
    (tmp_path / "plates_tt.json").write_text(json.dumps({"band": 13, "vi": 0.9, "levels": {}}))
    assert preset_band(str(tmp_path), "tt") == 13
    assert preset_band(str(tmp_path), "slow") is None
    (tmp_path / "plates_fast.json").write_text("{band: 24")
    with pytest.raises(BenchError):
        preset_band(str(tmp_path), "fast")


def ramp_edges(f0, rate, stop, jitter=0.0, seed=1):
    """Rising edges of a ring whose frequency is f0 (1 + rate t), each moved by up to jitter at random."""
    times = numpy.linspace(0, stop, 200001)
    phase = f0 * (times + rate * times ** 2 / 2)
    edges = numpy.interp(numpy.arange(1, int(phase[-1])), phase, times)
    return edges + numpy.random.default_rng(seed).uniform(-jitter, jitter, len(edges))


def test_frequency_slope_of_a_known_ramp():
    from rcc.plates import frequency_slope
    # 0.01% a 100 ns, rising and falling
    assert frequency_slope(ramp_edges(800e6, 1e3, 400e-9), 200e-9, 400e-9) == pytest.approx(1e3, rel=0.02)
    assert frequency_slope(ramp_edges(800e6, -1e3, 400e-9), 200e-9, 400e-9) == pytest.approx(-1e3, rel=0.02)
    # A steady ring reads zero, within 0.001% a 100 ns (a fifth of PLATE_TAIL) under 1 ps of edge jitter
    assert abs(frequency_slope(ramp_edges(800e6, 0.0, 400e-9, jitter=1e-12), 200e-9, 400e-9)) < 100


def test_frequency_slope_needs_edges():
    from rcc.loop_sim import BenchError
    from rcc.plates import frequency_slope
    with pytest.raises(BenchError):
        frequency_slope(ramp_edges(800e6, 0.0, 400e-9), 390e-9, 400e-9)
    with pytest.raises(BenchError):
        frequency_slope([], 0.0, 1e-6)
