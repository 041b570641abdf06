"""Ring runs of the loop bench: band, Vi preset and gains."""
import numpy

from .loop_deck import BUFFER_INPUT_F, TARGET_HZ, VCO_FORCED, ring_sources
from .loop_sim import BenchError, say
from .waveform import crossings

OSC_STOP = 45e-9
OSC_SETTLE = 15e-9
FINE_STEP = 10e-12
REFINE_STEPS = 2
BAND_STEPS = 10
KI_STEP = 0.02
KP_STEP = 0.05


def measure_oscillator(bench, band, vi, step=None, name="osc", vp_offset=0.0):
    """Frequency at CKV and the bias levels, with the loop open, VI forced and VP vp_offset above VPREF."""
    step = step or bench.max_step
    vdd = bench.vdd
    body = f"""
{ring_sources(vdd, band, vi)}
vvp VPX VPREF {vp_offset}
{VCO_FORCED}
vrun s_run 0 {vdd}
rrun s_run DIV_RUN 1k
xdiv2 CKV DIV_RUN CK2 RUN_CK VDD 0 rcc_div2
xcount CK2 RUN_CK 0 0 0 DIVCLK VDD 0 rcc_count
cdivclk DIVCLK 0 13f
cbuffer CKV 0 {BUFFER_INPUT_F:.3e}
cw_ckv CKV 0 4f
.options method=trap klu
.control
tran {step:.3e} {OSC_STOP:.3e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ckv) v(vpref) v(vl) v(vh)
.endc
"""
    bench.run(name, body)
    table = bench.table(name, ["v(ckv)", "v(vpref)", "v(vl)", "v(vh)"])
    edges = crossings(table["time"], table["v(ckv)"], vdd / 2, hysteresis=0.1 * vdd)
    edges = edges[edges > OSC_SETTLE]
    if len(edges) < 5:
        raise BenchError(f"the oscillator gave {len(edges)} edges after {OSC_SETTLE * 1e9:.0f} ns at band {band}, "
                         f"VI = {vi} V")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    levels = {name: float(table[f"v({name})"][-1]) for name in ("vpref", "vl", "vh")}
    return frequency, levels


def bracket_from_hint(frequency, hint):
    """Two adjacent bands around the target, tried first at the band hint and one neighbour, or None.

    A higher code runs slower. Where the hint and its neighbour on the side of the target do not bracket it, the
    whole search follows from what was measured."""
    if hint is None or not 0 <= hint <= 63:
        return None
    if frequency(hint) >= TARGET_HZ:
        if hint < 63 and frequency(hint + 1) < TARGET_HZ:
            return hint, hint + 1
    elif hint > 0 and frequency(hint - 1) >= TARGET_HZ:
        return hint - 1, hint
    return None


def find_operating_point(bench, hint=None):
    """Band nearest the target at VI = 0.9 V, the VI that gives the target in it, Ki there, the bias levels, and
    the ring's frequency at that VI at the bench's step cap.

    hint is a band to try first (the committed plate preset's); the search from bands 0 and 63 runs where it and
    its neighbour do not bracket the target."""
    cache = {}

    def frequency(code, vi=0.9):
        if (code, vi) not in cache:
            cache[(code, vi)] = measure_oscillator(bench, code, vi)
            say(f"band {code:2d} at VI = {vi:.4f} V: {cache[(code, vi)][0] / 1e6:.1f} MHz")
        return cache[(code, vi)][0]

    # Bracket the target between two bands, stepping by the period's slope between the two bands nearest it
    bracket = bracket_from_hint(frequency, hint)
    if bracket:
        fast, slow = bracket
        say(f"bands {fast} and {slow} around the hint bracket the target")
    else:
        fastest, slowest = frequency(0), frequency(63)
        if not slowest <= TARGET_HZ <= fastest:
            raise BenchError(f"the target lies outside {slowest / 1e6:.0f} to {fastest / 1e6:.0f} MHz at VI = 0.9 V")
    for step in range(0 if bracket else BAND_STEPS):
        measured = {code: cache[(code, vi)][0] for code, vi in cache if vi == 0.9}
        fast = max(code for code, f in measured.items() if f >= TARGET_HZ)
        slow = min(code for code, f in measured.items() if f < TARGET_HZ)
        if slow - fast <= 1:
            break
        if step < BAND_STEPS // 2:
            near, far = sorted(measured, key=lambda code: abs(1 / measured[code] - 1 / TARGET_HZ))[:2]
            slope = (1 / measured[far] - 1 / measured[near]) / (far - near)
            trial = round(near + (1 / TARGET_HZ - 1 / measured[near]) / slope)
        else:
            trial = (fast + slow) // 2
        frequency(min(slow - 1, max(fast + 1, trial)))
    else:
        if not bracket:
            raise BenchError(f"the band search left bands {fast} to {slow} after {BAND_STEPS} steps")
    band = min((fast, slow), key=lambda code: abs(frequency(code) - TARGET_HZ))

    # Fit VI in the chosen band through three points, then refine it by secant steps
    points = [(vi, frequency(band, vi)) for vi in (0.8, 0.9, 1.0)]
    curve = numpy.polyfit([vi for vi, _ in points], [f for _, f in points], 2)
    roots = [root.real for root in numpy.roots(curve - numpy.array([0, 0, TARGET_HZ]))
             if abs(root.imag) < 1e-9 and 0.3 < root.real < 1.5]
    if not roots:
        raise BenchError(f"no VI between 0.3 and 1.5 V reaches the target in band {band}")
    vi_target = min(roots, key=lambda root: abs(root - 0.9))
    ki = numpy.polyval(numpy.polyder(curve), vi_target)
    previous = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    for _ in range(REFINE_STEPS):
        vi_target = round(vi_target, 4)
        f_check = frequency(band, vi_target)
        if abs(f_check / TARGET_HZ - 1) < 2e-3 or f_check == previous[1] or vi_target == previous[0]:
            break
        slope = (f_check - previous[1]) / (vi_target - previous[0])
        previous = (vi_target, f_check)
        vi_target += (TARGET_HZ - f_check) / slope
    vi_target = round(vi_target, 4)
    f_check = frequency(band, vi_target)
    say(f"band {band}, VI = {vi_target:.4f} V gives {f_check / 1e6:.1f} MHz, Ki = {ki / 1e6:.0f} MHz/V")
    levels = cache[(band, 0.9)][1]
    return band, vi_target, ki, levels, f_check


def step_error(bench, band, vi, coarse):
    """The ring at FINE_STEP against coarse, its frequency at the bench's step cap, for the error that the cap
    carries."""
    fine, _ = measure_oscillator(bench, band, vi, step=FINE_STEP, name="osc_fine")
    say(f"band {band} at VI = {vi:.4f} V: {coarse / 1e6:.2f} MHz at a {bench.max_step * 1e12:.0f} ps cap, "
        f"{fine / 1e6:.2f} MHz at {FINE_STEP * 1e12:.0f} ps")
    return coarse / fine - 1


def ring_gains(bench, band, vi):
    """Ki and Kp of the ring in Hz/V about VI = vi and VP = VPREF, from four ring runs at the loop's step."""
    found = {}
    for name, dvi, dvp in (("gain_vi_low", -KI_STEP, 0.0), ("gain_vi_high", KI_STEP, 0.0),
                           ("gain_vp_low", 0.0, -KP_STEP), ("gain_vp_high", 0.0, KP_STEP)):
        found[name], _ = measure_oscillator(bench, band, round(vi + dvi, 5), name=name, vp_offset=dvp)
    ki = (found["gain_vi_high"] - found["gain_vi_low"]) / (2 * KI_STEP)
    kp = (found["gain_vp_high"] - found["gain_vp_low"]) / (2 * KP_STEP)
    if ki <= 0 or kp <= 0:
        raise BenchError(f"the ring's gains have the wrong sign: Ki {ki / 1e6:.1f}, Kp {kp / 1e6:.1f} MHz/V")
    return ki, kp
