#!/usr/bin/env python3
"""Kit model header for a process, resistor/capacitor corner, supply and temperature."""
import argparse
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", 1.8, 27),
    "slow": ("ss", "high", 1.71, 125),
    "fast": ("ff", "low", 1.89, -40),
}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(process, rescap, vdd, temp, seed=1):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    if not os.path.isdir(kit):
        raise FileNotFoundError(f"no combined model folder at {kit}")
    if process not in ("tt", "ss", "ff", "sf", "fs") or rescap not in RESCAP:
        raise ValueError(f"unknown corner {process}/{rescap}")
    lines = [f"* {process} {rescap} {vdd} V {temp} C"]
    lines += [f".param {name}=1" if name != "MC_MM_SWITCH" and name != "MC_PR_SWITCH" else f".param {name}=0"
              for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor")]
    cont = os.path.join(kit, "continuous")
    for name in (f"parameters_fet_{process}", f"parameters_res_{rescap}", f"parameters_cap_{rescap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {cont}/{name}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/{RESCAP[rescap]}.spice")
    lines.append(f".include {kit}/rescap/{RESCAP[rescap]}__lin.spice")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="tt, slow, fast, or PROCESS/RESCAP such as ss/high")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    if args.corner in CORNERS:
        process, rescap, vdd, temp = CORNERS[args.corner]
    elif "/" in args.corner:
        process, rescap = args.corner.split("/", 1)
        vdd, temp = 1.8, 27
    else:
        sys.exit(f"header.py: unknown corner {args.corner}")
    if args.vdd is not None:
        vdd = args.vdd
    if args.temp is not None:
        temp = args.temp
    sys.stdout.write(header(process, rescap, vdd, temp))


if __name__ == "__main__":
    main()
