#!/usr/bin/env python3
"""Parameter sets of the real-number model, one include per corner."""
import argparse
import json
import math
import os
import sys

BANDS = 64
SEARCH_VI = 0.9

# key, unit, meaning
KEYS = [
    ("vdd_v", "V", "supply of the corner"),
    ("temp_c", "°C", "temperature of the corner"),
    ("vpref_v", "V", "VPREF, rest level of Vp and far end of R"),
    ("vl_v", "V", "low comparator threshold V_L"),
    ("vh_v", "V", "high comparator threshold V_H"),
    ("vipre_v", "V", "preset level of Vi"),
    ("vcppre_v", "V", "preset level of Vcp"),
    ("bias_start_s", "s", "bias start-up after PD falls"),
    ("ring_gain_hz", "Hz", "ring frequency at which the gains were measured"),
    ("ring_ki_hz_per_v", "Hz/V", "Vi gain at ring_gain_hz"),
    ("ring_kp_hz_per_v", "Hz/V", "Vp gain at ring_gain_hz"),
    ("ring_curvature_per_v2", "1/V²", "second-order Vi term, relative to the band's frequency"),
    ("ring_vi_shift_v", "V", "Vi offset of the closed loop against the open-loop curves"),
    ("pfd_reset_s", "s", "PFD reset pulse"),
    ("ld_near_s", "s", "LD_NEAR pulse-width threshold"),
    ("ld_far_s", "s", "LD_FAR pulse-width threshold"),
    ("cp_prop_a", "A", "proportional pump current at IPC = 8, mean of up and down"),
    ("cp_int_a", "A", "integral pump current at IIC = 8, mean of up and down"),
    ("cp_prop_mismatch", "1", "proportional pump (up - down)/mean"),
    ("cp_int_mismatch", "1", "integral pump (up - down)/mean"),
    ("cp_prop_lock_charge_c", "C", "proportional pump net charge a cycle in lock at code 8, into OUT"),
    ("cp_int_lock_charge_c", "C", "integral pump net charge a cycle in lock at code 8, into OUT"),
    ("cp_vp_min_v", "V", "lowest Vp with the proportional current within 10%"),
    ("cp_vp_max_v", "V", "highest Vp with the proportional current within 10%"),
    ("cp_vcp_min_v", "V", "lowest Vcp with the integral current within 10%"),
    ("cp_vcp_max_v", "V", "highest Vcp with the integral current within 10%"),
    ("c1_f", "F", "C1, Vcp to VSS"),
    ("cb_f", "F", "Cb, Vcp to Vi"),
    ("c2_f", "F", "C2, Vi to VSS"),
    ("r_ohm", "Ω", "R, Vp to VPREF, at the corner's temperature"),
    ("cp_f", "F", "Cp, Vp to VSS"),
    ("dc_irc_a", "A", "recentring current Irc, coarse"),
    ("dc_ratio_error_down", "1", "ratio error of a down event at TRIM = 8, Vi step over the uncompensated step"),
    ("dc_ratio_error_up", "1", "ratio error of an up event at TRIM = 8, likewise"),
    ("dc_trim_step", "1", "relative change of Icomp per TRIM code"),
    ("dc_fine_division", "1", "division of Irc and Icomp by DC_FINE"),
    ("leak_vi_a", "A", "leakage out of Vi at the corner's temperature"),
    ("leak_vcp_a", "A", "leakage out of Vcp at the corner's temperature"),
]

POSITIVE = {"vdd_v", "vpref_v", "vl_v", "vh_v", "vipre_v", "vcppre_v", "bias_start_s", "ring_gain_hz",
            "ring_ki_hz_per_v", "ring_kp_hz_per_v", "pfd_reset_s", "ld_near_s", "ld_far_s", "cp_prop_a",
            "cp_int_a", "c1_f", "cb_f", "c2_f", "r_ohm", "cp_f", "dc_irc_a", "dc_trim_step", "dc_fine_division"}


class ParamError(ValueError):
    """A parameter dictionary that can't make a set."""


def number(values, key):
    if key not in values:
        raise ParamError(f"missing key {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{key} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamError(f"{key} is not finite: {value}")
    if key in POSITIVE and value <= 0:
        raise ParamError(f"{key} must be positive: {value}")
    return value


def band_table(values):
    """Frequency of every band at Vi = 0.9 V, and whether each was measured."""
    if "ring_band_hz" not in values:
        raise ParamError("missing key ring_band_hz")
    measured = {}
    for band, freq in dict(values["ring_band_hz"]).items():
        try:
            index = int(band)
        except (TypeError, ValueError):
            raise ParamError(f"ring_band_hz has a band that is not a number: {band!r}") from None
        if not 0 <= index < BANDS:
            raise ParamError(f"ring_band_hz has band {index} outside 0 to {BANDS - 1}")
        if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not math.isfinite(freq) or freq <= 0:
            raise ParamError(f"ring_band_hz of band {index} is not a positive finite number: {freq!r}")
        measured[index] = float(freq)
    for end in (0, BANDS - 1):
        if end not in measured:
            raise ParamError(f"ring_band_hz must contain band {end}")

    # Interpolate geometrically, because the bank steps by a near-constant ratio.
    known = sorted(measured)
    table = []
    for band in range(BANDS):
        if band in measured:
            table.append((measured[band], True))
            continue
        low = max(k for k in known if k < band)
        high = min(k for k in known if k > band)
        share = (band - low) / (high - low)
        freq = measured[low] * (measured[high] / measured[low]) ** share
        table.append((freq, False))
    return table


def best_trim(error_down, error_up, trim_step):
    """TRIM code with the smaller worse ratio error of the two event directions, and that error."""
    def worse(code):
        gain = 1 + (code - 8) * trim_step
        down = (1 + error_down) * gain - 1
        up = (1 + error_up) * gain - 1
        return down if abs(down) >= abs(up) else up
    code = min(range(16), key=lambda candidate: (abs(worse(candidate)), candidate))
    return code, worse(code)


def loop_figures(values, n=16):
    """Effective capacitance, crossover and zero of the loop from a dictionary."""
    c1, cb, c2 = (number(values, key) for key in ("c1_f", "cb_f", "c2_f"))
    kp, ki = number(values, "ring_kp_hz_per_v"), number(values, "ring_ki_hz_per_v")
    ip, ii, r = number(values, "cp_prop_a"), number(values, "cp_int_a"), number(values, "r_ohm")
    ceff = c1 * c2 / cb + c1 + c2
    fc = kp * ip * r / (2 * math.pi * n)
    fz = ki * ii / (2 * math.pi * ceff * kp * ip * r)
    return ceff, fc, fz


def render(corner, values):
    """Lines of the include for one corner."""
    if not isinstance(corner, str) or not corner.isidentifier():
        raise ParamError(f"corner name {corner!r} is not an identifier")
    numbers = {key: number(values, key) for key, _, _ in KEYS}
    table = band_table(values)
    code, residual = best_trim(numbers["dc_ratio_error_down"], numbers["dc_ratio_error_up"], numbers["dc_trim_step"])
    measured = [str(band) for band, (_, flag) in enumerate(table) if flag]
    where = "every band" if len(measured) == BANDS else "bands " + " ".join(measured) + ", the rest interpolated"

    lines = [
        f"// Generated by python/rcc/model_params.py for corner {corner}; do not edit.",
        "// Change the measured dictionary and run the generator again.",
        f'localparam PARAM_CORNER = "{corner}";',
    ]
    for key, unit, _ in KEYS:
        lines.append(f"localparam real PARAM_{key.upper()} = {numbers[key]:.9e};")
    lines.append(f"localparam integer PARAM_TRIM_BEST = {code};")
    lines.append(f"localparam real PARAM_TRIM_BEST_ERROR = {residual:.9e};")
    lines.append("")
    lines.append(f"// band frequency at Vi = {SEARCH_VI} V, measured at {where}")
    lines.append("function automatic real param_band_hz(input integer band);")
    lines.append("  case (band)")
    for band, (freq, flag) in enumerate(table):
        lines.append(f"    {band}: param_band_hz = {freq:.9e};{'' if flag else ' // interpolated'}")
    lines.append("    default: param_band_hz = 0.0;")
    lines.append("  endcase")
    lines.append("endfunction")
    return lines


def write_set(corner, values, folder):
    path = os.path.join(folder, f"rcc_params_{corner}.svh")
    text = "\n".join(render(corner, values)) + "\n"
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dictionary", help="JSON file of measured values, one object per corner")
    parser.add_argument("--out", default="model/params", help="folder of the includes")
    parser.add_argument("--corner", action="append", help="write only this corner (repeatable)")
    args = parser.parse_args(argv)

    with open(args.dictionary) as handle:
        sets = json.load(handle)
    corners = args.corner or sorted(sets)
    for corner in corners:
        if corner not in sets:
            print(f"model_params: no dictionary for corner {corner}", file=sys.stderr)
            return 1
        try:
            path = write_set(corner, sets[corner], args.out)
        except ParamError as error:
            print(f"model_params: corner {corner}: {error}", file=sys.stderr)
            return 1
        ceff, fc, fz = loop_figures(sets[corner])
        print(f"model_params: wrote {path} (Ceff {ceff * 1e12:.2f} pF, fc {fc * 1e-6:.3f} MHz, "
              f"fz {fz * 1e-6:.3f} MHz at N = 16)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
