import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import model  # noqa: E402
from model import BenchError  # noqa: E402


def test_figures_read_trailing_text():
    log = "qrc_dn              =  -3.03815e-13 from=  4.5e-08 to=  9.5e-08\nleak_vi = 3.4E-16\n"
    assert model.figures(log, ["qrc_dn", "leak_vi"], "deck") == {"qrc_dn": -3.03815e-13, "leak_vi": 3.4e-16}


@pytest.mark.parametrize("log", ["other = 1\n", "qrc_dn = nan\n", "qrc_dn = \n"])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(BenchError):
        model.figures(log, ["qrc_dn"], "deck")


def dc_inputs(error, step=0.03):
    """Currents and charges of a DC control whose Icomp is off by error at TRIM = 8."""
    cb, c1 = 1.0, 44.0
    charge = {"qrc_dn": -300e-15, "qcomp_dn": 300e-15 / 45 * (1 + error),
              "qrc_up": 300e-15, "qcomp_up": -300e-15 / 45 * (1 + error)}
    currents = {}
    for event in ("dn", "up"):
        for code in range(16):
            currents[f"irc_{event}_{code}"] = 15e-6
            currents[f"icomp_{event}_{code}"] = 15e-6 / 45 * (1 + (code - 8) * step)
        currents[f"irc_fine_{event}"] = 15e-6 / 16
        currents[f"icomp_fine_{event}"] = 15e-6 / 45 / 16
    return currents, charge, {"c1_f": c1, "cb_f": cb}


@pytest.mark.parametrize("error,best", [(0.05, 6), (-0.05, 10)])
def test_dc_ratio_error_and_best_code_both_signs(error, best):
    currents, charge, capacitance = dc_inputs(error)
    result = model.dc_figures(currents, charge, capacitance)
    assert result["ratio_error"] == pytest.approx(error, abs=1e-9)
    assert result["codes"][8]["error_dn"] == pytest.approx(error, abs=1e-9)
    assert result["best_code"] == best
    assert result["fine_division"] == pytest.approx(16)
    assert result["event_s"] == pytest.approx(20e-9)
    assert result["trim_step"] == pytest.approx(0.03, rel=1e-6)


def test_dc_charge_of_wrong_sign_fails():
    currents, charge, capacitance = dc_inputs(0.0)
    charge["qcomp_up"] = -charge["qcomp_up"]
    with pytest.raises(BenchError):
        model.dc_figures(currents, charge, capacitance)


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
    key, difference = model.compare_sets({key: measured[key] for key in order}, str(path))
    assert key == "r_ohm"
    assert difference == pytest.approx(2 / 36, rel=1e-6)


def test_compare_sets_without_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model.compare_sets({"r_ohm": 1.0}, str(tmp_path / "none.svh"))


class Generator:
    def __init__(self, table):
        self.table = table

    def band_table(self, values):
        return [(freq, True) for freq in self.table]


def test_worst_residual_puts_target_between_bands():
    table = [800e6 * 1.04 ** (-band) for band in range(64)]
    table[12] = 803e6
    scales = model.worst_residual_scales(Generator(table), {})
    scaled = [freq * scales[16] for freq in table]
    nearest = sorted(scaled, key=lambda freq: abs(math.log(freq / 800e6)))[:2]
    assert abs(math.log(nearest[0] / 800e6)) == pytest.approx(abs(math.log(nearest[1] / 800e6)), rel=1e-6)
    assert abs(scaled[12] / 800e6 - 1) > 0.015


def test_subckt_ports_follow_continuations(tmp_path):
    path = tmp_path / "rcc_div2.spice"
    path.write_text(".subckt rcc_div2 CKV DIV_RUN\n+ CK2 RUN_CK VDD VSS\nm1 a b c d nfet\n.ends\n")
    assert model.subckt_ports([str(path)]) == {"rcc_div2": ["CKV", "DIV_RUN", "CK2", "RUN_CK", "VDD", "VSS"]}


def test_unknown_port_stops_the_instance(tmp_path):
    bench = model.Bench(str(tmp_path), "h", "c", 1.8, 27, "tt", {"rcc_div2": ["CKV", "SCAN", "VDD", "VSS"]})
    with pytest.raises(BenchError):
        bench.instance("div2", "rcc_div2")


def test_recovered_stepping_hides_its_error_only():
    taken_over = ("Note: Starting dynamic gmin stepping\n\nError: 8.7e+219, 2 out of range for ^\n"
                  "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                  "Note: True gmin stepping completed\n")
    assert "error" not in model.recovered(taken_over).lower()
    failed = taken_over.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed")
    assert "error" in model.recovered(failed).lower()
    assert "error" in model.recovered("Error: singular matrix\n").lower()
