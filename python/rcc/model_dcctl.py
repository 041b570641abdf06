"""Model bench DC-control runs"""
import numpy as np

from rcc.model_deck import SEARCH_VI, BenchError, bias_lines, bits, code_lines, figures


# Event currents and charge

def measure_dcctl(bench, levels):
    vdd = bench.vdd
    common = f"""
vdd VDD 0 {vdd}
{bias_lines(bench, ("IB_DC",))}
vvcp VCP 0 {levels['vh']:.4f}
vvi VI 0 {SEARCH_VI}
vdcen s_en 0 0
rdcen s_en DC_EN 1k
vfine s_fine 0 0
rfine s_fine DC_FINE 1k
{bench.instance("dcctl", "rcc_dcctl")}
cchi CMP_HI 0 10f
cclo CMP_LO 0 10f
"""
    # Currents by trim code from operating points
    lines = [common, "vref REF 0 0", "vfup s_fup 0 0", "rfup s_fup DC_FUP 1k", "vfdn s_fdn 0 0",
             "rfdn s_fdn DC_FDN 1k"]
    for bit_index in range(4):
        lines.append(f"vt{bit_index} T{bit_index} 0 0")
    lines.append(".control")
    for code in range(16):
        for bit_index, bit in zip(reversed(range(4)), bits(code, 4)):
            lines.append(f"alter vt{bit_index} dc = {vdd * bit:.4f}")
        for event, forced, node_level, sign in (("dn", "vfdn", levels["vh"], -1), ("up", "vfup", levels["vl"], 1)):
            lines.append(f"alter {forced} dc = {vdd}")
            lines.append(f"alter vvcp dc = {node_level:.4f}")
            lines.append("op")
            lines.append(f"let irc = {sign}*i(vvcp)")
            lines.append(f"let icomp = {-sign}*i(vvi)")
            lines.append(f'echo "irc_{event}_{code} = $&irc"')
            lines.append(f'echo "icomp_{event}_{code} = $&icomp"')
            if code == 8:
                lines.append(f"alter vfine dc = {vdd}")
                lines.append("op")
                lines.append(f"let irc = {sign}*i(vvcp)")
                lines.append(f"let icomp = {-sign}*i(vvi)")
                lines.append(f'echo "irc_fine_{event} = $&irc"')
                lines.append(f'echo "icomp_fine_{event} = $&icomp"')
                lines.append("alter vfine dc = 0")
            lines.append(f"alter {forced} dc = 0")
            lines.append("destroy all")
    lines.append(".endc")
    currents_deck = "\n".join(lines)

    # Running current of an event held for five REF periods, then the charge of one forced event at TRIM = 8,
    # forced for one REF period half a ns after a REF edge. The recentring current's reference is switched by
    # REF, so the operating points above give only ratios, and the NMOS Icomp mirror takes about a
    # microsecond to settle at the hot crossings, where the operating point's IBIAS copy is twice the current.
    # The step is capped at 100 ps rather than 20 ps, which costs a sixth of the time and moved the charges by
    # under 0.2% and their ratio by 0.1% in a run at slow.
    ref = f"PULSE(0 {vdd} 9.95n 100p 100p 9.9n 20n)"
    forced = (f"PWL(0 0 1010.45n 0 1010.55n {vdd} 1110.45n {vdd} 1110.55n 0 "
              f"1170.45n 0 1170.55n {vdd} 1190.45n {vdd} 1190.55n 0)")
    charge_decks = []
    for event, level, active, idle in (("dn", levels["vh"], "DC_FDN", "DC_FUP"), ("up", levels["vl"], "DC_FUP", "DC_FDN")):
        body = common.replace(f"vvcp VCP 0 {levels['vh']:.4f}", f"vvcp VCP 0 {level:.4f}") + f"""
vref s_ref 0 {ref}
rref s_ref REF 1k
vforced s_forced 0 {forced}
rforced s_forced {active} 1k
vidle s_idle 0 0
ridle s_idle {idle} 1k
{code_lines(["T3", "T2", "T1", "T0"], 8, vdd, "t")}
.options method=trap
.control
tran 20p 1220n 0 100p
meas tran irun_{event} avg i(vvcp) from=1030n to=1110n
meas tran qrc_{event} integ i(vvcp) from=1165n to=1215n
meas tran qcomp_{event} integ i(vvi) from=1165n to=1215n
.endc
"""
        charge_decks.append((f"dcctl_charge_{event}", body))
    logs = bench.run_all([("dcctl_currents", currents_deck)] + charge_decks)
    names = [f"{kind}_{event}_{code}" for kind in ("irc", "icomp") for event in ("dn", "up") for code in range(16)]
    names += [f"{kind}_fine_{event}" for kind in ("irc", "icomp") for event in ("dn", "up")]
    currents = figures(logs[0], names, "dcctl_currents")
    charge = figures(logs[1], ["irun_dn", "qrc_dn", "qcomp_dn"], "dcctl_charge_dn")
    charge.update(figures(logs[2], ["irun_up", "qrc_up", "qcomp_up"], "dcctl_charge_up"))
    for event in ("dn", "up"):
        for kind in ("irc", "icomp"):
            if not currents[f"{kind}_{event}_8"] > 0:
                raise BenchError(f"{kind} of a forced {event} event is {currents[f'{kind}_{event}_8']:.3e} A")
    return currents, charge


def dc_figures(currents, charge, capacitance):
    """Charge per event by trim code, the ratio error by code and the best code."""
    c1, cb = capacitance["c1_f"], capacitance["cb_f"]
    wanted = cb / (c1 + cb)
    result = {"codes": {}}
    # Sources hold Vcp and Vi, so a down event draws charge out of Vcp and pushes it into Vi.
    q_rc = {"dn": -charge["qrc_dn"], "up": charge["qrc_up"]}
    q_comp = {"dn": charge["qcomp_dn"], "up": -charge["qcomp_up"]}
    for event in ("dn", "up"):
        if not (q_rc[event] > 0 and q_comp[event] > 0):
            raise BenchError(f"a forced {event} event moves {q_rc[event]:.3e} C at Vcp and {q_comp[event]:.3e} C "
                             f"at Vi, not both positive")
    for code in range(16):
        entry = {}
        for event in ("dn", "up"):
            rc = q_rc[event] * currents[f"irc_{event}_{code}"] / currents[f"irc_{event}_8"]
            comp = q_comp[event] * currents[f"icomp_{event}_{code}"] / currents[f"icomp_{event}_8"]
            entry[f"q_rc_{event}_c"] = rc
            entry[f"q_comp_{event}_c"] = comp
            entry[f"error_{event}"] = comp / (rc * wanted) - 1
        entry["error"] = (entry["error_dn"] + entry["error_up"]) / 2
        result["codes"][code] = entry
    best = min(range(16), key=lambda code: abs(result["codes"][code]["error"]))
    result["best_code"] = best
    running = {"dn": -charge["irun_dn"], "up": charge["irun_up"]}
    if not (running["dn"] > 0 and running["up"] > 0):
        raise BenchError(f"a held event runs {running['dn']:.3e} A down and {running['up']:.3e} A up, not both positive")
    result["irc_a"] = (running["dn"] + running["up"]) / 2
    result["ratio_error"] = result["codes"][8]["error"]
    steps = [result["codes"][code + 1]["error"] - result["codes"][code]["error"] for code in range(15)]
    result["trim_step"] = float(np.mean(steps)) / (1 + result["ratio_error"])
    fine = [currents[f"irc_{event}_8"] / currents[f"irc_fine_{event}"] for event in ("dn", "up")]
    fine += [currents[f"icomp_{event}_8"] / currents[f"icomp_fine_{event}"] for event in ("dn", "up")]
    result["fine_division"] = float(np.mean(fine))
    result["event_s"] = q_rc["dn"] / running["dn"]
    return result

