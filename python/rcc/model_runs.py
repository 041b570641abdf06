"""Model bench runs of the model and logic"""
import importlib.util
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from rcc.model_deck import N_VALUES, REF_PERIOD, WORKERS, BenchError, say
from rcc.model_loop import compare_sets

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

START_FRACTIONS = [0.0, 0.5, 1.0]
HOLD_N = 16
HOLD_US = 1000
RESULT_LINE = re.compile(r"^result (.*)$")
RESULT_KEYS = ["n", "locked", "alarms", "saturation", "fine"]


def load_generator(path):
    """The model's parameter generator, loaded from its file."""
    import importlib.util
    if not os.path.isfile(path):
        raise BenchError(f"no parameter generator at {path}")
    spec = importlib.util.spec_from_file_location("model_params", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def worst_residual_scales(generator, values):
    """Ring scale for each N that puts the target midway between the chosen band and its farther neighbour."""
    table = [freq for freq, _ in generator.band_table(values)]
    scales = {}
    for n in N_VALUES:
        target = n / REF_PERIOD
        band = min(range(len(table)), key=lambda code: abs(math.log(table[code] / target)))
        neighbours = [code for code in (band - 1, band + 1) if 0 <= code < len(table)]
        far = max(neighbours, key=lambda code: abs(math.log(table[code] / table[band])))
        scales[n] = target / math.sqrt(table[band] * table[far])
    return scales


def run_simulation(bench, binary, name, plusargs):
    log = os.path.join(bench.folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", binary] + plusargs, cwd=bench.folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with bench.lock:
        bench.cpu += usage.ru_utime + usage.ru_stime
    text = open(log).read()
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"vvp failed on {name}:\n" + "\n".join(text.splitlines()[-10:]))
    results = [RESULT_LINE.match(line) for line in text.splitlines()]
    results = [match.group(1) for match in results if match]
    if len(results) != 1:
        raise BenchError(f"{name} printed {len(results)} result lines")
    fields = {}
    for item in results[0].split():
        key, _, value = item.partition("=")
        try:
            fields[key] = float(value)
        except ValueError as error:
            raise BenchError(f"{name}: unreadable result {item!r}") from error
    missing = [key for key in RESULT_KEYS if key not in fields]
    if missing:
        raise BenchError(f"{name}: the result line lacks {', '.join(missing)}")
    say(f"{name}: " + " ".join(results[0].split()[1:]))
    return fields


def run_model(args, bench, values):
    corner = args.corner
    generator = load_generator(args.params_tool)

    # Parameter set of this run
    params = os.path.join(bench.folder, "params")
    try:
        path = generator.write_set(corner, values, params)
    except ValueError as error:
        raise BenchError(f"the parameter generator refused the measured set: {error}") from error
    worst_key, worst_difference = compare_sets(values, os.path.join(args.model_dir, "params",
                                                                    f"rcc_params_{corner}.svh"))
    print(f"param_change_max_pct = {worst_difference * 100:.2f}")
    say(f"largest change against the committed {corner} set: {worst_key}, {worst_difference * 100:.2f}%")

    # Model and logic
    sources = [os.path.join(ROOT, "bench", "model", "tb_cold.sv"), os.path.join(args.model_dir, "rcc_pll_model.sv")]
    rtl = sorted(os.path.join(args.rtl_dir, name) for name in os.listdir(args.rtl_dir) if name.endswith(".sv")) \
        if os.path.isdir(args.rtl_dir) else []
    if not rtl:
        raise BenchError(f"no SystemVerilog under {args.rtl_dir}")
    binary = os.path.join(bench.folder, "tb_cold.vvp")
    command = ["iverilog", "-g2012", "-o", binary, f"-DRCC_PARAMS=\"{path}\"", "-s", "tb_cold"] + sources + rtl
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    # Cold starts at the largest residual over the start window, and the hold
    scales = worst_residual_scales(generator, values)
    # Start the 1 ms hold first, because it is the longest run.
    # Each run draws its plates' offsets from its own fixed seed.
    jobs = [("hold", [f"+n={HOLD_N}", f"+hold_us={HOLD_US}", "+plate_seed=1"])]
    for n in N_VALUES:
        for fraction in START_FRACTIONS:
            jobs.append((f"cold_n{n}_f{fraction:.1f}", [f"+n={n}", f"+start_fraction={fraction}",
                                                         f"+ring_scale={scales[n]:.6f}",
                                                         f"+plate_seed={len(jobs) + 1}"]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_simulation, bench, binary, name, plusargs) for name, plusargs in jobs]
        results = [future.result() for future in futures]

    alarms = int(sum(fields["alarms"] for fields in results))
    hold = results[0]
    colds = results[1:]
    cold_jobs = jobs[1:]
    missed = [name for (name, _), fields in zip(cold_jobs, colds) if fields["locked"] != 1]
    print(f"alarms = {alarms}")
    for kind in ("saturation", "fine"):
        counts = {name: int(fields[kind]) for (name, _), fields in zip(jobs, results) if fields[kind]}
        print(f"alarms_{kind} = {sum(counts.values())}")
        if counts:
            say(f"{kind} alarms in " + ", ".join(f"{name} ({count})" for name, count in counts.items()))
    print(f"hold_1ms = {int(hold['locked'] == 1 and hold['losses'] == 0)}")
    if missed:
        raise BenchError(f"no lock in {', '.join(missed)}, so no lock_us")
    worst_cold = max(range(len(colds)), key=lambda index: colds[index]["lock_us"])
    print(f"lock_us = {colds[worst_cold]['lock_us']:.3f}")
    say(f"slowest cold start: {cold_jobs[worst_cold][0]}")


