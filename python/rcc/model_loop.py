"""Model bench loop figures and parameter dictionary"""
import os
import re

from rcc.loopgain import Loop, measure, worst
from rcc.model_deck import N_VALUES, PUMP_CODES, REF_PERIOD, BenchError, say


# Loop bandwidth and margin

def loop_figures(curves, pumps, capacitance):
    results = {}
    for n in N_VALUES:
        ipc, iic = PUMP_CODES[n]
        prop = pumps[ipc]
        integral = pumps[iic]
        loop = Loop(kp_hz_per_v=curves[n]["kp_hz_per_v"], ki_hz_per_v=curves[n]["ki_hz_per_v"],
                    ip_a=(prop["prop_up"]["a"] + prop["prop_dn"]["a"]) / 2,
                    ii_a=(integral["int_up"]["a"] + integral["int_dn"]["a"]) / 2,
                    r_ohm=capacitance["r_ohm"], cp_f=capacitance["cp_f"], c1_f=capacitance["c1_f"],
                    cb_f=capacitance["cb_f"], c2_f=capacitance["c2_f"], n=n, ref_period_s=REF_PERIOD)
        results[f"N{n}"] = measure(loop)
        figure = results[f"N{n}"]
        say(f"loop: N = {n}, band {curves[n]['band']}, IPC {ipc}, IIC {iic}: fc {figure.crossover_hz / 1e6:.3f} MHz, "
            f"fz {figure.zero_hz / 1e6:.3f} MHz, bandwidth {figure.bandwidth_hz / 1e6:.3f} MHz, "
            f"margin {figure.margin_deg:.1f} deg")
    return results, worst(results)


# Parameter dictionary of the model

def model_values(levels, ring, pumps, capacitance, dc, leakage, pfd, dividers, stand_ins):
    table, chosen, curves, _ = ring
    # The window holds from the table's reset code up to full scale, the code with the least headroom. Codes
    # below reset run a few microamperes, whose up/down ratio drifts at the bottom of the range.
    window_codes = [code for code in pumps if code >= min(min(pair) for pair in PUMP_CODES.values())]
    top = curves[max(N_VALUES)]
    values = {
        "vdd_v": levels["vdd"], "temp_c": levels["temp"], "vpref_v": levels["vpref"], "vl_v": levels["vl"],
        "vh_v": levels["vh"], "vipre_v": levels["vipre"], "vcppre_v": levels["vcppre"],
        "bias_start_s": levels["bias_start_s"],
        "ring_gain_hz": top["f_search_hz"], "ring_ki_hz_per_v": top["ki_hz_per_v"],
        "ring_kp_hz_per_v": top["kp_hz_per_v"], "ring_curvature_per_v2": top["curvature_per_v2"],
        "ring_band_hz": {str(band): freq for band, freq in sorted(table.items())},
        "pfd_reset_s": pfd["reset_s"],
        "cp_prop_a": (pumps[8]["prop_up"]["a"] + pumps[8]["prop_dn"]["a"]) / 2,
        "cp_int_a": (pumps[8]["int_up"]["a"] + pumps[8]["int_dn"]["a"]) / 2,
        "cp_prop_mismatch": 2 * (pumps[8]["prop_up"]["a"] - pumps[8]["prop_dn"]["a"]) /
        (pumps[8]["prop_up"]["a"] + pumps[8]["prop_dn"]["a"]),
        "cp_int_mismatch": 2 * (pumps[8]["int_up"]["a"] - pumps[8]["int_dn"]["a"]) /
        (pumps[8]["int_up"]["a"] + pumps[8]["int_dn"]["a"]),
        "cp_prop_lock_charge_c": pfd["q_prop_c"], "cp_int_lock_charge_c": pfd["q_int_c"],
        "cp_vp_min_v": max(pumps[code]["prop"]["low_v"] for code in window_codes),
        "cp_vp_max_v": min(pumps[code]["prop"]["high_v"] for code in window_codes),
        "cp_vcp_min_v": max(pumps[code]["int"]["low_v"] for code in window_codes),
        "cp_vcp_max_v": min(pumps[code]["int"]["high_v"] for code in window_codes),
        "c1_f": capacitance["c1_f"], "cb_f": capacitance["cb_f"], "c2_f": capacitance["c2_f"],
        "r_ohm": capacitance["r_ohm"], "cp_f": capacitance["cp_f"],
        "dc_irc_a": dc["irc_a"], "dc_ratio_error_down": dc["codes"][8]["error_dn"],
        "dc_ratio_error_up": dc["codes"][8]["error_up"], "dc_trim_step": dc["trim_step"],
        "dc_fine_division": dc["fine_division"],
        "leak_vi_a": leakage["leak_vi_0v9"], "leak_vcp_a": leakage["leak_vcp_mid"],
    }
    if "ld_near_s" in pfd:
        values["ld_near_s"] = pfd["ld_near_s"]
        values["ld_far_s"] = pfd["ld_far_s"]
    # The closed loop's Vi offset against the open-loop curves has no block run yet, so the model runs on the
    # open-loop curves. The cold start, hold and alarm rows do not rest on Vi to within its 11 to 22 mV.
    if "ring_vi_shift_v" not in stand_ins:
        values["ring_vi_shift_v"] = 0.0
        say("ring_vi_shift_v is not measured and is set to 0")
    for key, value in stand_ins.items():
        if key in values and key != "ring_vi_shift_v":
            raise BenchError(f"{key} is measured, so it takes no stand-in")
        values[key] = value
    return values


def compare_sets(measured, path):
    """Largest relative difference between the measured values and a committed include."""
    if not os.path.isfile(path):
        raise BenchError(f"no committed set at {path}")
    committed = {}
    for line in open(path):
        match = re.match(r"\s*localparam real PARAM_([A-Z0-9_]+)\s*=\s*([-+0-9.eE]+);", line)
        if match:
            committed[match.group(1).lower()] = float(match.group(2))
    worst_key, worst_diff = None, 0.0
    for key, value in measured.items():
        if not isinstance(value, float) or key not in committed:
            continue
        scale = max(abs(committed[key]), abs(value))
        difference = abs(value - committed[key]) / scale if scale else 0.0
        if worst_key is None or difference > worst_diff:
            worst_key, worst_diff = key, difference
    if worst_key is None:
        raise BenchError(f"{path} shares no key with the measured set")
    return worst_key, worst_diff

