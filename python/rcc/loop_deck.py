"""Decks of the loop bench."""
from dataclasses import dataclass

from .loop_sim import BenchError

REF_PERIOD = 20e-9
NHALF = 8
TARGET_HZ = 2 * NHALF / REF_PERIOD
LEAD = 2.5e-9
VCP_BELOW_VH = 0.04

# The ring runs load CKV with the output buffer's input capacitance (outbuf_modes deck at tt) in place of the
# buffer, which would add a sixth to their cost.
BUFFER_INPUT_F = 2.478e-15

# Oscillator of the ring runs, with VP forced and with VP at VPREF
VCO_FORCED = "xvco VI VPX VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD 0 rcc_vco"
VCO_AT_VPREF = "xvco VI VPREF VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD 0 rcc_vco"

PLL_PORTS = ("REF CLKOUT DIVCLK BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 NHALF2 NHALF1 NHALF0 "
             "IPC3 IPC2 IPC1 IPC0 IIC3 IIC2 IIC1 IIC0 TRIM3 TRIM2 TRIM1 TRIM0 LOOP_EN PRESET DIV_RUN "
             "DC_EN DC_FUP DC_FDN DC_FINE OUTSEL1 OUTSEL0 SEL_REF OUT_EN PD CMP_HI CMP_LO LD_NEAR LD_FAR REF_SELD "
             "VDD 0")

SAVED = "v(ref) v(divclk) v(xpll.vi) v(xpll.vcp) v(xpll.vp) v(cmp_hi) v(cmp_lo) i(vdd) v(xpll.ckv)"
FINISH_COMMANDS = ["rusage tranpoints traniter trantime"]
LOOP_SIGNALS = ["v(ref)", "v(divclk)", "v(xpll.vi)", "v(xpll.vcp)", "v(xpll.vp)", "v(cmp_hi)", "v(cmp_lo)"]


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def code_sources(codes, vdd):
    """Constant control codes, each through the logic's 1 kOhm output."""
    lines = []
    for name, level in codes.items():
        lines.append(f"v_{name.lower()} s_{name.lower()} 0 {vdd * level:.4f}")
        lines.append(f"r_{name.lower()} s_{name.lower()} {name} 1k")
    return "\n".join(lines)


def pll_codes(band, nhalf, pump_code=8):
    codes = {}
    for name, value, width in (("BAND", band, 6), ("NHALF", nhalf % 8, 3), ("IPC", pump_code, 4),
                               ("IIC", pump_code, 4),
                               ("TRIM", 8, 4), ("OUTSEL", 0, 2)):
        for index, bit in zip(reversed(range(width)), bits(value, width)):
            codes[f"{name}{index}"] = bit
    codes.update({"PRESET": 0, "DIV_RUN": 1, "DC_FUP": 0, "DC_FDN": 0, "DC_FINE": 0, "SEL_REF": 0, "OUT_EN": 1,
                  "PD": 0})
    return codes


def ring_sources(vdd, band, vi):
    """Supply, bias with diode loads on its pump and DC-control outputs, VI and the band code of a ring run."""
    codes = code_sources({f"BAND{index}": bit for index, bit in zip(reversed(range(6)), bits(band, 6))}, vdd)
    return f"""vdd VDD 0 {vdd}
vpd s_pd 0 0
rpd s_pd PD 1k
xbias PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD 0 rcc_bias
xdcpp IB_CPP IB_CPP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi IB_CPI IB_CPI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddc IB_DC IB_DC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvi VI 0 {vi}
{codes}"""


def loop_commands(output, stop, max_step):
    """Commands of a whole-PLL transient up to and with the tran line."""
    return ["set wr_singlescale", "set wr_vecnames", "optran 1 1 1 1e-13 1e-12 0", f"save {SAVED} v(vdd)",
            f"tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}"]


def wrdata_command(output):
    return f"wrdata {output}.txt {SAVED}"


def ref_pwl(edges, vdd):
    """PWL source of a REF whose rising edges start at the given times, each high for half a period."""
    points = []
    for edge in edges:
        points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + REF_PERIOD / 2, vdd),
                   (edge + REF_PERIOD / 2 + 100e-12, 0.0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] <= 0:
        raise BenchError("the REF edges overlap or start before the run")
    return "PWL(0 0 " + " ".join(f"{time:.5e} {level:.4f}" for time, level in points) + ")"


def loop_body(vdd, band, vi, levels, ref_start, enable_at, stop, closed, output="loop", nodeset="", ref_running=None,
              pumps=True, plates=None, vcp=None, ref_edges=None, max_step=None, extra_ic="", control=True):
    """Deck body of the whole PLL with its presets, or its plain operating point when stop is None.

    With the loop open, REF runs when ref_running is True. With pumps False the PFD runs but both pumps are
    at code 0 and the DC control stays off, so the loop is open while the PFD and the pump switches take
    their time points at the same edges as in the closed loop. max_step is needed wherever control is True
    and stop is given."""
    codes = pll_codes(band, NHALF, 8 if pumps else 0)
    if ref_running is None:
        ref_running = closed
    ref = f"PULSE(0 {vdd} {ref_start:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})" \
        if ref_running else "0"
    if ref_edges is not None:
        ref = ref_pwl(ref_edges, vdd)
    enable = f"PWL(0 0 {enable_at:.4e} 0 {enable_at + 100e-12:.4e} {vdd})" if closed else "0"
    dc_at = ref_start + REF_PERIOD / 2
    dc_enable = f"PWL(0 0 {dc_at:.4e} 0 {dc_at + 100e-12:.4e} {vdd})" if closed and pumps else "0"
    if stop is None:
        presets = ""
        analysis = f"op\nprint all > {output}.txt"
    else:
        vcp = levels["vh"] - VCP_BELOW_VH if vcp is None else vcp
        presets = (f"{nodeset}\n.ic v(xpll.vi)={vi:.5f} v(xpll.vp)={levels['vpref']:.4f} "
                   f"v(xpll.vcp)={vcp:.5f}\n{extra_ic}")
        for plate, level in sorted((plates or {}).items()):
            presets += f"\n.ic v(xpll.xvco.{plate})={level:.4f}"
        analysis = "" if not control else "\n".join(
            loop_commands(output, stop, max_step) + FINISH_COMMANDS + [wrdata_command(output)])
    return f"""
vdd VDD 0 {vdd}
vref s_ref 0 {ref}
rref s_ref REF 1k
ven s_en 0 {enable}
ren s_en LOOP_EN 1k
vdcen s_dcen 0 {dc_enable}
rdcen s_dcen DC_EN 1k
{code_sources(codes, vdd)}
xpll {PLL_PORTS} rcc_pll
cclkout CLKOUT 0 200f
cdivclk DIVCLK 0 10f
ccmphi CMP_HI 0 10f
ccmplo CMP_LO 0 10f
cldnear LD_NEAR 0 10f
cldfar LD_FAR 0 10f
crefseld REF_SELD 0 10f
{presets}
.options method=trap klu
""" + (f".control\n{analysis}\n.endc\n" if control else "")


def drop_nodes(nodeset, prefixes):
    """A .nodeset line without the nodes under the given instance prefixes."""
    words = nodeset.replace(".nodeset", " ").replace("\n+", " ").split()
    kept = [word for word in words if not any(word.lower().startswith(f"v({prefix}") for prefix in prefixes)]
    if not kept:
        return ""
    return ".nodeset " + "\n+ ".join(" ".join(kept[index:index + 8]) for index in range(0, len(kept), 8))


@dataclass
class Presets:
    """The loop's start: band, Vi with the ring's Ki there, the bias levels, the operating point's .nodeset, the
    band bank's plates with their ring nodes, and the plates' levels with the Vi they settled at."""
    band: int
    vi: float
    ki: float
    levels: dict
    nodeset: str
    bank: dict
    plates: dict
    plates_vi: float
