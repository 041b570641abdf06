#!/usr/bin/env python3
"""Model bench of raisecapclock."""
import argparse
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from rcc.loopgain import LoopGainError, effective_capacitance  # noqa: E402
from rcc.model_blocks import (measure_dividers, measure_filter, measure_leakage, measure_levels,  # noqa: E402
                              measure_pumps)
from rcc.model_dcctl import dc_figures, measure_dcctl  # noqa: E402
from rcc.model_deck import (BLOCKS, N_VALUES, PUMP_CODE_STEPS, PUMP_CODES, Bench, BenchError, say,  # noqa: E402
                            subckt_ports)
from rcc.model_loop import loop_figures, model_values  # noqa: E402
from rcc.model_pfd import measure_pfd, start_pfd  # noqa: E402
from rcc.model_ring import measure_ring  # noqa: E402
from rcc.model_runs import run_model  # noqa: E402
from rcc.waveform import WaveformError  # noqa: E402


def parse_stand_ins(items):
    values = {}
    for item in items:
        key, _, text = item.partition("=")
        try:
            values[key.strip()] = float(text)
        except ValueError as error:
            raise BenchError(f"stand-in {item!r} is not KEY=NUMBER") from error
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, else the corner's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--model-dir", default=os.environ.get("RCC_MODEL_DIR", os.path.join(ROOT, "model")))
    parser.add_argument("--rtl-dir", default=os.environ.get("RCC_RTL_DIR", os.path.join(ROOT, "rtl")))
    parser.add_argument("--params-tool", default=os.environ.get(
        "RCC_PARAMS_TOOL", os.path.join(ROOT, "python", "rcc", "model_params.py")))
    parser.add_argument("--step-check", action="store_true", help="also run the top band at half the step")
    parser.add_argument("--blocks-only", action="store_true", help="stop after the block runs and the loop gain")
    parser.add_argument("--stand-in", action="append", default=[], metavar="KEY=VALUE",
                        help="a model value that no block run gives yet; refused under sign-off")
    parser.add_argument("--dictionary", help="write the measured dictionary to this JSON file as well")
    parser.add_argument("--cell-file", action="append", default=[], metavar="CELL=PATH",
                        help="take a block from another file while developing; refused under sign-off")
    parser.add_argument("--from-measured", metavar="JSON",
                        help="skip the block runs and run the model on an earlier run's measured.json")
    args = parser.parse_args()

    started = time.time()
    folder = os.path.abspath(args.folder or os.path.join(ROOT, "build", "model", args.corner))
    os.makedirs(folder, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        if args.stand_in or args.from_measured or args.cell_file:
            raise BenchError("stand-in values and earlier results are for development runs, not sign-off")
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        cell_files = [netlist]
    else:
        from header import CORNERS, header as make_header
        process, rescap, vdd, temp = CORNERS[args.corner]
        if args.temp is not None:
            temp = args.temp
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(make_header(process, rescap, vdd, temp))
        swapped = dict(item.split("=", 1) for item in args.cell_file)
        unknown = set(swapped) - set(BLOCKS)
        if unknown:
            raise BenchError(f"no block {', '.join(sorted(unknown))}")
        cell_files = [swapped.get(name, os.path.join(ROOT, "ip", name + ".spice")) for name in BLOCKS]
    for path in [header] + cell_files:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    cells = os.path.join(folder, "blocks.spice")
    with open(cells, "w") as handle:
        handle.writelines(f".include {path}\n" for path in cell_files)
    ports = subckt_ports(cell_files)
    bench = Bench(folder, header, cells, vdd, temp, args.corner, ports)
    bench.cell_files = cell_files
    say(f"corner {args.corner}, {vdd} V, {temp} C, in {folder}")

    # Model alone on an earlier run's blocks
    if args.from_measured:
        with open(args.from_measured) as handle:
            values = json.load(handle)[args.corner]
        values.update(parse_stand_ins(args.stand_in))
        run_model(args, bench, values)
        return

    # Block runs, with the flag sweep started first
    flag_run = start_pfd(bench)
    levels = measure_levels(bench)
    levels.update(vdd=vdd, temp=temp)
    say(f"levels: VPREF {levels['vpref']:.4f} V, VL {levels['vl']:.4f} V, VH {levels['vh']:.4f} V, "
        f"bias start {levels['bias_start_s'] * 1e9:.0f} ns")
    pumps = measure_pumps(bench, sorted(set(PUMP_CODE_STEPS) | {code for pair in PUMP_CODES.values() for code in pair}))
    capacitance = measure_filter(bench, levels)
    currents, charge = measure_dcctl(bench, levels)
    dc = dc_figures(currents, charge, capacitance)
    leakage = measure_leakage(bench, levels)
    dividers = measure_dividers(bench)
    ring = measure_ring(bench, levels, step_check=args.step_check)
    pfd = measure_pfd(bench, flag_run)
    table, chosen, curves, step = ring

    # Block figures
    ceff = effective_capacitance(capacitance["c1_f"], capacitance["cb_f"], capacitance["c2_f"])
    for n in N_VALUES:
        print(f"band_n{n} = {chosen[n]}")
        print(f"ki_n{n}_mhz_per_v = {curves[n]['ki_hz_per_v'] / 1e6:.1f}")
        print(f"kp_n{n}_mhz_per_v = {curves[n]['kp_hz_per_v'] / 1e6:.1f}")
        print(f"vi_lock_n{n}_v = {curves[n]['vi_lock_v']:.4f}")
    if step is not None:
        print(f"ring_step_error_pct = {step:.3f}")
    print(f"ip8_ua = {(pumps[8]['prop_up']['a'] + pumps[8]['prop_dn']['a']) / 2 * 1e6:.2f}")
    print(f"ii8_ua = {(pumps[8]['int_up']['a'] + pumps[8]['int_dn']['a']) / 2 * 1e6:.2f}")
    for name in ("prop", "int"):
        mismatch = max(abs(pumps[code][f"{name}_up"]["a"] / pumps[code][f"{name}_dn"]["a"] - 1) for code in pumps)
        print(f"{name}_mismatch_max_pct = {mismatch * 100:.2f}")
    print(f"c1_pf = {capacitance['c1_f'] * 1e12:.4f}")
    print(f"cb_ff = {capacitance['cb_f'] * 1e15:.3f}")
    print(f"c2_pf = {capacitance['c2_f'] * 1e12:.4f}")
    print(f"ceff_pf = {ceff * 1e12:.2f}")
    print(f"r_kohm = {capacitance['r_ohm'] / 1e3:.3f}")
    print(f"r_tc_applied = {int(capacitance['r_tc_applied'])}")
    print(f"cp_pf = {capacitance['cp_f'] * 1e12:.4f}")
    print(f"irc_ua = {dc['irc_a'] * 1e6:.3f}")
    print(f"dc_event_ns = {dc['event_s'] * 1e9:.2f}")

    # Recentring step on Vcp against the comparators' window, which a step must stay inside
    for event in ("dn", "up"):
        step = dc["codes"][8][f"q_rc_{event}_c"] / (capacitance["c1_f"] + capacitance["cb_f"])
        print(f"dc_step_{event}_v = {step:.4f}")
    print(f"dc_window_v = {levels['vh'] - levels['vl']:.4f}")
    print(f"ratio_error_pct = {dc['ratio_error'] * 100:.2f}")
    print(f"trim_best = {dc['best_code']}")
    print(f"ratio_error_best_pct = {dc['codes'][dc['best_code']]['error'] * 100:.2f}")
    print(f"leak_vi_pa = {leakage['leak_vi_0v9'] * 1e12:.4f}")
    print(f"leak_vcp_pa = {leakage['leak_vcp_mid'] * 1e12:.4f}")
    print(f"pfd_reset_ps = {pfd['reset_s'] * 1e12:.1f}")
    if "ld_near_s" in pfd:
        print(f"ld_near_ns = {pfd['ld_near_s'] * 1e9:.3f}")
        print(f"ld_far_ns = {pfd['ld_far_s'] * 1e9:.3f}")
    for key, value in dividers.items():
        print(f"div_{key.replace('_s', '_ps')} = {value * 1e12:.1f}" if key.endswith("_s")
              else f"div_{key} = {value:.3f}")

    # Loop bandwidth and margin
    _, extremes = loop_figures(curves, pumps, capacitance)
    print(f"bw_min_mhz = {extremes['bw_min'][0] / 1e6:.3f}")
    print(f"bw_max_mhz = {extremes['bw_max'][0] / 1e6:.3f}")
    print(f"pm_min_deg = {extremes['pm_min'][0]:.2f}")
    say(f"least bandwidth at {extremes['bw_min'][1]}, greatest at {extremes['bw_max'][1]}, "
        f"least margin at {extremes['pm_min'][1]}")

    # Parameter set of the run
    values = model_values(levels, ring, pumps, capacitance, dc, leakage, pfd, dividers,
                          parse_stand_ins(args.stand_in))
    for key in ("cp_vp_min_v", "cp_vp_max_v", "cp_vcp_min_v", "cp_vcp_max_v"):
        print(f"{key[3:]} = {values[key]:.3f}")
    with open(os.path.join(folder, "measured.json"), "w") as handle:
        json.dump({args.corner: values}, handle, indent=1)
    if args.dictionary:
        with open(args.dictionary, "w") as handle:
            json.dump({args.corner: values}, handle, indent=1)
    print(f"block_cpu_s = {bench.cpu:.0f}")
    if args.blocks_only:
        return
    run_model(args, bench, values)
    print(f"bench_cpu_s = {bench.cpu:.0f}")
    say(f"done in {time.time() - started:.0f} s")



if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, LoopGainError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
