"""Model bench PFD runs"""
import numpy as np

from rcc.model_deck import REF_PERIOD, BenchError, bias_lines
from rcc.waveform import crossings

# The flags follow each cycle's own pulses and change after REF falls, so each offset is held for one cycle,
# and the offsets follow the lock cycles in the same deck.
LOCK_CYCLES = 5
LOCK_STEP = 10e-12

# The flag sweep runs in its own deck at a coarser step, because its 30 cycles at the lock cycles' step cost
# ten minutes with the bias block in the deck. The step is an eighth of the sweep's resolution.
FLAG_STEP = 25e-12

# Each threshold must lie between two adjacent offsets no further apart than FLAG_RESOLUTION, never be
# interpolated across a gap. LD_FAR lies between 2.6 and 4.7 ns of pulse over the corners, the reset pulse included.
FLAG_RESOLUTION = 0.2e-9
FLAG_OFFSETS = [round(FLAG_RESOLUTION * step, 13) for step in range(1, 26)]
REF_START = 25e-9


def pfd_body(bench, offsets, step, output):
    """PFD and both pumps, with DIVCLK edges at the given offsets after REF, one a cycle."""
    vdd = bench.vdd
    flags = has_flags(bench)
    edge = 50e-12
    points = [(0.0, vdd)]
    for cycle, offset in enumerate(offsets):
        rise = REF_START + cycle * REF_PERIOD + offset + 1e-12
        points += [(rise - edge / 2, vdd), (rise + edge / 2, 0.0),
                   (rise + REF_PERIOD / 2 - edge / 2, 0.0), (rise + REF_PERIOD / 2 + edge / 2, vdd)]
    pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    stop = REF_START + len(offsets) * REF_PERIOD + 5e-9
    monitors = ["LD_NEAR", "LD_FAR"] if flags else ["UP_MON", "DN_MON"]
    body = f"""
vdd VDD 0 {vdd}
vhi HI 0 {vdd}
vrefs s_ref 0 PULSE(0 {vdd} {REF_START - 50e-12:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})
rref s_ref REF 1k
vfbs s_fb 0 PWL({pwl})
xfbp DIVCLK s_fb HI HI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn DIVCLK s_fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vens s_en 0 PWL(0 0 12n 0 12.1n {vdd})
ren s_en LOOP_EN 1k
{bench.instance("pfd", "rcc_pfd")}
c{monitors[0].lower()} {monitors[0]} 0 10f
c{monitors[1].lower()} {monitors[1]} 0 10f
cwu UP 0 2f
cwub UPB 0 2f
cwd DN 0 2f
cwdb DNB 0 2f
{bias_lines(bench, ("IB_CPP", "IB_CPI"))}
vc3 C3 0 {vdd}
vc2 C2 0 0
vc1 C1 0 0
vc0 C0 0 0
{bench.instance("cpp", "rcc_cp_prop", {"OUT": "OUTP"})}
{bench.instance("cpi", "rcc_cp_int", {"OUT": "OUTI"})}
vmp OUTP 0 0.9
vmi OUTI 0 0.9
.options method=trap
.control
tran {step / 2:.3e} {stop:.4e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {output}.txt v(ref) v(divclk) v(up) v(dn) i(vmp) i(vmi) v({monitors[0].lower()}) v({monitors[1].lower()})
.endc
"""
    return body


def has_flags(bench):
    return bench.has_port("rcc_pfd", "LD_NEAR") and bench.has_port("rcc_pfd", "LD_FAR")


def pfd_offsets(bench):
    return [0.0] * LOCK_CYCLES + (FLAG_OFFSETS if has_flags(bench) else [])


def flag_read_time(index):
    """Time at which the flags are read for FLAG_OFFSETS[index], three quarters into its cycle."""
    return REF_START + (LOCK_CYCLES + index + 1) * REF_PERIOD - REF_PERIOD / 4


def flag_thresholds(readings, reset, resolution=FLAG_RESOLUTION):
    """LD_NEAR and LD_FAR thresholds as pulse widths from (offset, near, far) readings."""
    near_on = [offset for offset, near, _ in readings if near]
    near_off = [offset for offset, near, _ in readings if not near]
    far_on = [offset for offset, _, far in readings if far]
    far_off = [offset for offset, _, far in readings if not far]
    if not (near_on and near_off and far_on and far_off) or max(near_on) > min(near_off) \
            or max(far_off) > min(far_on):
        raise BenchError(f"the lock flags do not switch once over the offsets: {readings}")

    # Refuse a bracket wider than the resolution
    for name, below, above in (("LD_NEAR", max(near_on), min(near_off)), ("LD_FAR", max(far_off), min(far_on))):
        if above - below > resolution * (1 + 1e-6):
            raise BenchError(f"{name} switches between offsets {below * 1e9:.3f} and {above * 1e9:.3f} ns, "
                             f"wider than the {resolution * 1e9:.3f} ns the threshold must be found within")
    return (max(near_on) + min(near_off)) / 2 + reset, (max(far_off) + min(far_on)) / 2 + reset


def start_pfd(bench):
    """Start the PFD's flag sweep, the longest block run, beside the others."""
    if has_flags(bench):
        return bench.submit("pfd_flags", pfd_body(bench, pfd_offsets(bench), FLAG_STEP, "pfd_flags"))
    return None


def measure_pfd(bench, flag_run):
    vdd = bench.vdd
    flags = has_flags(bench)
    monitors = ["LD_NEAR", "LD_FAR"] if flags else ["UP_MON", "DN_MON"]
    bench.run("pfd", pfd_body(bench, [0.0] * LOCK_CYCLES, LOCK_STEP, "pfd"))
    if flag_run is not None:
        flag_run.result()
    names = ["v(ref)", "v(divclk)", "v(up)", "v(dn)", "i(vmp)", "i(vmi)", f"v({monitors[0].lower()})",
             f"v({monitors[1].lower()})"]
    table = bench.table("pfd.txt", names)
    times = table["time"]
    half = vdd / 2
    hysteresis = 0.1 * vdd
    ref = crossings(times, table["v(ref)"], half, hysteresis=hysteresis)
    up_rise = crossings(times, table["v(up)"], half, hysteresis=hysteresis)
    up_fall = crossings(times, table["v(up)"], half, rising=False, hysteresis=hysteresis)
    dn_rise = crossings(times, table["v(dn)"], half, hysteresis=hysteresis)
    dn_fall = crossings(times, table["v(dn)"], half, rising=False, hysteresis=hysteresis)

    # Reset pulse and net charge in the last lock cycle
    cycle_start = REF_START + (LOCK_CYCLES - 1) * REF_PERIOD - 2e-9
    cycle_stop = cycle_start + REF_PERIOD

    def first_after(edges, start):
        later = edges[edges > start]
        if len(later) == 0:
            raise BenchError("the PFD run lacks an UP or DN edge in the lock cycles")
        return later[0]

    reset = min(first_after(up_fall, cycle_start), first_after(dn_fall, cycle_start)) - \
        max(first_after(up_rise, cycle_start), first_after(dn_rise, cycle_start))
    if not 0 < reset < 2e-9:
        raise BenchError(f"the PFD reset pulse reads {reset * 1e12:.0f} ps")
    window = (times >= cycle_start) & (times <= cycle_stop)
    charge = {name: float(np.trapezoid(table[f"i({name})"][window], times[window])) for name in ("vmp", "vmi")}
    result = {"reset_s": float(reset), "q_prop_c": charge["vmp"], "q_int_c": charge["vmi"]}

    # Flags read after REF falls in each offset's cycle
    if flags:
        table = bench.table("pfd_flags.txt", names)
        times = table["time"]
        readings = []
        for index, offset in enumerate(FLAG_OFFSETS):
            at = flag_read_time(index)
            near = float(np.interp(at, times, table["v(ld_near)"])) > half
            far = float(np.interp(at, times, table["v(ld_far)"])) > half
            readings.append((offset, near, far))
        result["flags"] = readings
        result["ld_near_s"], result["ld_far_s"] = flag_thresholds(readings, reset)
    return result

