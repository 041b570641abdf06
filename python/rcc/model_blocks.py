"""Model bench block runs"""
import math
import os
import re

import numpy as np

from rcc.model_deck import (SEARCH_VI, BenchError, bias_lines, bits, code_lines, figures, subckt_body)
from rcc.waveform import crossings

# ngspice drops res_xhigh_po's temperature coefficient, so the bench applies the kit's own to R.
XHIGH_TC1 = -2.47e-3
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0


# Pump compliance, where up and down part by this much
MATCH_LIMIT = 0.02


# Levels and bias start-up

def measure_levels(bench):
    vdd = bench.vdd
    body = f"""
vdd VDD 0 {vdd}
vpd s_pd 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
rpd s_pd PD 1k
{bench.instance("bias", "rcc_bias")}
xdcpp IB_CPP IB_CPP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi IB_CPI IB_CPI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddc IB_DC IB_DC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.options method=trap
.control
tran 1n 3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(vpref) v(vl) v(vh) v(vipre) v(vcppre)
.endc
"""
    bench.run("levels", body)
    table = bench.table("levels.txt", ["v(vpref)", "v(vl)", "v(vh)", "v(vipre)", "v(vcppre)"])
    times = table["time"]
    levels = {name: float(table[f"v({name})"][-1]) for name in ("vpref", "vl", "vh", "vipre", "vcppre")}
    tail = times > times[-1] - 200e-9
    if np.ptp(table["v(vpref)"][tail]) > 2e-3:
        raise BenchError("VPREF still moves over the last 200 ns of the bias run")
    outside = np.nonzero(np.abs(table["v(vpref)"] - levels["vpref"]) > 0.01 * levels["vpref"])[0]
    if len(outside) == 0 or times[outside[-1]] < 10e-9:
        raise BenchError("VPREF never left its final value, so the bias start is not seen")
    levels["bias_start_s"] = float(times[outside[-1]] - 10e-9)
    return levels



# Pumps

def measure_pumps(bench, codes):
    vdd = bench.vdd
    states = {"up": {"UP": "HI", "UPB": "0", "DN": "0", "DNB": "HI"},
              "dn": {"UP": "0", "UPB": "HI", "DN": "HI", "DNB": "0"}}
    # A slow output ramp stands in for a DC sweep, whose points each needed gmin stepping on the replica loop
    # and sometimes settled on a wrong solution. The output capacitance adds under 0.02% at this rate.
    lines = [f"vdd VDD 0 {vdd}", f"vhi HI 0 {vdd}", f"vout SWEEP 0 PWL(0 0.05 10u {vdd - 0.05:.3f})"]
    for bit_index in range(4):
        lines.append(f"vc{bit_index} C{bit_index} 0 0")

    # Bias each pair of up and down pumps from its own bias block, as the macro biases one of each
    for state in states:
        lines.append(bias_lines(bench, ("IB_CPP", "IB_CPI"), f"_{state}"))
    for cell, short, net in (("rcc_cp_prop", "p", "IB_CPP"), ("rcc_cp_int", "i", "IB_CPI")):
        for state, nets in states.items():
            tag = f"{short}{state}"
            lines.append(f"vm{tag} SWEEP o{tag} 0")
            port_nets = dict(nets, IBIAS=f"{net}_{state}", OUT=f"o{tag}")
            lines.append(bench.instance(tag, cell, port_nets))
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for code in codes:
        for bit_index, bit in zip(reversed(range(4)), bits(code, 4)):
            lines.append(f"alter vc{bit_index} dc = {vdd * bit:.4f}")
        lines.append("tran 50n 10u 0 50n")
        lines.append("let sweep = v(sweep)")
        lines.append("let prop_up = -i(vmpup)")
        lines.append("let prop_dn = i(vmpdn)")
        lines.append("let int_up = -i(vmiup)")
        lines.append("let int_dn = i(vmidn)")
        lines.append(f"wrdata pump_{code}.txt sweep prop_up prop_dn int_up int_dn")
        lines.append("destroy all")
    lines.append(".endc")
    bench.run("pumps", "\n".join(lines))

    result = {}
    for code in codes:
        path = os.path.join(bench.folder, f"pump_{code}.txt")
        try:
            header = open(path).readline().split()
            data = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as error:
            raise BenchError(f"cannot read {path}: {error}") from error
        if data.ndim != 2 or data.shape[1] != 6 or len(header) != 6 or not np.all(np.isfinite(data)):
            raise BenchError(f"{path} is not a full table of the sweep and four currents")
        sweep = data[:, 1]
        currents = data[:, 2:]
        entry = {}
        for column, name in enumerate(("prop_up", "prop_dn", "int_up", "int_dn")):
            current = currents[:, column]
            mid = float(np.interp(0.9, sweep, current))
            if mid <= 0:
                raise BenchError(f"pump {name} at code {code} gives {mid * 1e6:.2f} uA at 0.9 V")
            low, high = window_around(sweep, np.abs(current / mid - 1) <= 0.1)
            entry[name] = {"a": mid, "low_v": low, "high_v": high}
        for column, name in enumerate(("prop", "int")):
            try:
                low, high = matched_window(sweep, currents[:, 2 * column], currents[:, 2 * column + 1])
            except BenchError as error:
                raise BenchError(f"the {name} pump at code {code}: {error}") from error
            entry[name] = {"low_v": max(low, entry[f"{name}_up"]["low_v"], entry[f"{name}_dn"]["low_v"]),
                           "high_v": min(high, entry[f"{name}_up"]["high_v"], entry[f"{name}_dn"]["high_v"])}
            if entry[name]["low_v"] <= sweep[0] + 1e-6 or entry[name]["high_v"] >= sweep[-1] - 1e-6:
                raise BenchError(f"the {name} pump at code {code} holds its current to the end of the sweep, "
                                 f"so its compliance is not found")
        result[code] = entry
    return result


def window_around(sweep, inside, centre_v=0.9):
    """Ends of the run of points inside that holds the sweep point nearest centre_v."""
    centre = int(np.argmin(np.abs(sweep - centre_v)))
    if not inside[centre]:
        raise BenchError(f"the sweep is outside its window at {sweep[centre]:.3f} V")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(sweep) - 1 and inside[high + 1]:
        high += 1
    return float(sweep[low]), float(sweep[high])


def matched_window(sweep, up, down, limit=MATCH_LIMIT):
    """Output range around 0.9 V over which the up/down ratio stays within limit of its value at 0.9 V.

    A standing mismatch at 0.9 V is the model's cp_*_mismatch, so the window measures only how far the
    output can swing before the two currents part."""
    if np.any(down <= 0) or np.any(up <= 0):
        raise BenchError("a pump current is not positive over the sweep")
    ratio = up / down
    centre = float(np.interp(0.9, sweep, ratio))
    return window_around(sweep, np.abs(ratio / centre - 1) <= limit)


# Filter, by AC injection with its loads

def idle_inputs(vdd):
    """Preset, REF and DC control off, TRIM and pump codes at 8, both pumps idle and band 16."""
    return f"""vpre PRESET 0 0
vref REF 0 0
vdcen DC_EN 0 0
vfup DC_FUP 0 0
vfdn DC_FDN 0 0
vfine DC_FINE 0 0
vt3 T3 0 {vdd}
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
vc3 C3 0 {vdd}
vc2 C2 0 0
vc1 C1 0 0
vc0 C0 0 0
vup UP 0 0
vupb UPB 0 {vdd}
vdn DN 0 0
vdnb DNB 0 {vdd}
vb5 B5 0 0
vb4 B4 0 {vdd}
vb3 B3 0 0
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0"""


def filter_ac_body(bench, levels, inject):
    vdd = bench.vdd
    frequency = 1e6
    return f"""
vdd VDD 0 {vdd}
{bias_lines(bench, ("IB_CPP", "IB_CPI", "IB_DC"))}
{idle_inputs(vdd)}
vhold_cp hold_cp 0 {levels['vcppre']:.4f}
vhold_vi hold_vi 0 {SEARCH_VI}
rhold_cp hold_cp VCP 1e13
rhold_vi hold_vi VI 1e13
{bench.instance("filter", "rcc_filter")}
{bench.instance("cpp", "rcc_cp_prop")}
{bench.instance("cpi", "rcc_cp_int")}
{bench.instance("dcctl", "rcc_dcctl")}
{bench.instance("vco", "rcc_vco")}
cw_vcp VCP 0 2f
cw_vp VP 0 2f
iinj 0 {inject} dc 0 ac 1
.options method=trap gmin=1e-16
.control
ac lin 1 {frequency} {frequency}
print real(v(vcp)) imag(v(vcp)) real(v(vi)) imag(v(vi)) real(v(vp)) imag(v(vp))
.endc
"""


def measure_filter(bench, levels):
    bodies = [(f"filter_{node.lower()}", filter_ac_body(bench, levels, node)) for node in ("VCP", "VI", "VP")]
    logs = bench.run_all(bodies)
    impedance = {}
    for (name, _), log in zip(bodies, logs):
        values = {}
        for line in log.splitlines():
            match = re.match(r"^\s*(real|imag)\(v\((\w+)\)\)\s*=\s*([-+0-9.eE]+)", line)
            if match:
                values[(match.group(1), match.group(2).lower())] = float(match.group(3))
        for node in ("vcp", "vi", "vp"):
            if ("real", node) not in values or ("imag", node) not in values:
                raise BenchError(f"{name} printed no v({node})")
        impedance[name] = {node: complex(values[("real", node)], values[("imag", node)])
                           for node in ("vcp", "vi", "vp")}
    omega = 2 * math.pi * 1e6
    z = np.array([[impedance["filter_vcp"]["vcp"], impedance["filter_vi"]["vcp"]],
                  [impedance["filter_vcp"]["vi"], impedance["filter_vi"]["vi"]]])
    y = np.linalg.inv(z)
    cb = float(-y[0, 1].imag / omega)
    c1 = float(y[0, 0].imag / omega) - cb
    c2 = float(y[1, 1].imag / omega) - cb
    yp = 1 / impedance["filter_vp"]["vp"]
    r = float(1 / yp.real)
    cp = float(yp.imag / omega)
    for name, value in (("C1", c1), ("Cb", cb), ("C2", c2), ("R", r), ("Cp", cp)):
        if not value > 0:
            raise BenchError(f"the filter run gives {name} = {value:.3e}")

    # Apply the kit's coefficient where R is res_xhigh_po
    applied = False
    for line in subckt_body(bench.cell_files, "rcc_filter"):
        words = [word.upper() for word in line.split()]
        if len(words) > 3 and "VP" in words[1:3] and "VPREF" in words[1:3]:
            if "RES_XHIGH_PO" in line.upper():
                delta = bench.temp - XHIGH_TNOM
                r *= 1 + XHIGH_TC1 * delta + XHIGH_TC2 * delta ** 2
                applied = True
    return {"c1_f": c1, "cb_f": cb, "c2_f": c2, "r_ohm": r, "cp_f": cp, "r_tc_applied": applied}



# Leakage

def measure_leakage(bench, levels):
    vdd = bench.vdd
    body = f"""
vdd VDD 0 {vdd}
{bias_lines(bench, ("IB_CPI", "IB_DC"))}
{idle_inputs(vdd)}
vvcp VCP 0 {levels['vcppre']:.4f}
vvi VI 0 {SEARCH_VI}
vvp VP 0 {levels['vpref']:.4f}
{bench.instance("filter", "rcc_filter")}
{bench.instance("cpi", "rcc_cp_int")}
{bench.instance("dcctl", "rcc_dcctl")}
{bench.instance("vco", "rcc_vco")}
.options gmin=1e-16
.control
op
let leak_vi = -i(vvi)
let leak_vcp = -i(vvcp)
echo "leak_vi_0v9 = $&leak_vi"
echo "leak_vcp_mid = $&leak_vcp"
alter vvi dc = 0.5
op
let leak_vi = -i(vvi)
echo "leak_vi_0v5 = $&leak_vi"
alter vvi dc = 1.3
op
let leak_vi = -i(vvi)
echo "leak_vi_1v3 = $&leak_vi"
alter vvi dc = {SEARCH_VI}
alter vvcp dc = {levels['vl']:.4f}
op
let leak_vcp = -i(vvcp)
echo "leak_vcp_low = $&leak_vcp"
alter vvcp dc = {levels['vh']:.4f}
op
let leak_vcp = -i(vvcp)
echo "leak_vcp_high = $&leak_vcp"
.endc
"""
    log = bench.run("leakage", body)
    # A source's current is positive into its plus node, so -i(v) is the current out of the node.
    return figures(log, ["leak_vi_0v9", "leak_vi_0v5", "leak_vi_1v3", "leak_vcp_mid", "leak_vcp_low",
                         "leak_vcp_high"], "leakage")



# Dividers

def measure_dividers(bench):
    vdd = bench.vdd
    run_port = bench.has_port("rcc_div2", "DIV_RUN")
    decks = []
    cases = [(16, 800e6), (8, 400e6)]
    for n, frequency in cases:
        period = 1 / frequency
        run_at = 10.3 * period
        stop = run_at + (n * 4 + 2) * period
        code = code_lines(["N2", "N1", "N0"], (n // 2) % 8, vdd, "n")
        run_source = f"vrun s_run 0 PWL(0 0 {run_at:.4e} 0 {run_at + 100e-12:.4e} {vdd})\nrrun s_run DIV_RUN 1k" \
            if run_port else ""
        body = f"""
vdd VDD 0 {vdd}
vclk s_ck 0 PULSE(0 {vdd} {period / 4:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})
rclk s_ck CKV 1k
{code}
{run_source}
{bench.instance("div2", "rcc_div2")}
{bench.instance("count", "rcc_count")}
cdivclk DIVCLK 0 15f
.options method=trap
.control
tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}
set wr_singlescale
set wr_vecnames
wrdata div_{n}.txt v(ckv) v(divclk)
.endc
"""
        decks.append((f"div_{n}", body))
    bench.run_all(decks)
    result = {}
    for n, frequency in cases:
        table = bench.table(f"div_{n}.txt", ["v(ckv)", "v(divclk)"])
        times = table["time"]
        ckv = crossings(times, table["v(ckv)"], vdd / 2, hysteresis=0.1 * vdd)
        divclk = crossings(times, table["v(divclk)"], vdd / 2, hysteresis=0.1 * vdd)
        if len(divclk) < 3:
            raise BenchError(f"the divider chain gave {len(divclk)} DIVCLK edges at N = {n}")
        spacing = np.diff(divclk[-3:]) * frequency
        if np.any(np.abs(spacing - n) > 0.1):
            raise BenchError(f"the divider chain divides by {spacing} at N = {n}")
        delays = [edge - ckv[ckv < edge][-1] for edge in divclk[-2:]]
        result[f"delay_{n}_s"] = float(np.mean(delays))
        if run_port:
            run_at = 10.3 / frequency
            first = divclk[divclk > run_at]
            if len(first) == 0:
                raise BenchError(f"no DIVCLK edge after DIV_RUN at N = {n}")
            result[f"first_{n}_periods"] = float((first[0] - run_at) * frequency)
    return result

