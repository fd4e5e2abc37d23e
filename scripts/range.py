#!/usr/bin/env python3
"""Widest differential input peak at 1.62 V (ss_cold and ss_hot) that meets all three conditions.

    python3 scripts/range.py [--schematic] [--without-model] [--out build/range] [-j 2]

At each peak P, at each corner:
  (a) model  the error model's SNDR of the 95 kHz tone at P is at least 60 dB
  (b) floor  the lowest SUMP or SUMN with +-1.1 P alternating at the input is at least 150 mV
  (c) swing  every OTA device keeps at least 50 mV of saturation margin with +-P held at the output
The peak is swept from 0.60 to 0.90 V in 0.05 V steps (downwards too if 0.60 V fails), then in
0.01 V steps across the edge. The script writes its own configuration into the output folder,
with the two corners from the specification's limits and the benches sum, swing and model from
the project's configuration, and runs each bench through `signoff sim`. The model must read the
amplitude that signoff passes as SIGNOFF_AMPLITUDE and print it as amplitude_v; where it does
not, the script stops, unless --without-model asks for (b) and (c) alone, and then it still
exits 1. A point whose bench printed no figure counts as failed.
"""
import argparse
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ["ss_cold", "ss_hot"]
COARSE = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90]
LOWER = [0.55, 0.50, 0.45, 0.40, 0.35, 0.30]
FINE_STEP = 0.01
OVER_RANGE = 1.1

SNDR_MIN_DB = 60.0
FLOOR_MIN_MV = 150.0
SAT_MIN_MV = 50.0

# condition: bench, parameter, factor on the peak, figure, limit
CONDITIONS = {
    "model": ("model", "amplitude", 1.0, "sndr_db", SNDR_MIN_DB),
    "floor": ("sum", "vpk", OVER_RANGE, "sum_min_mv", FLOOR_MIN_MV),
    "swing": ("swing", "vpk", 1.0, "sat_min_mv", SAT_MIN_MV),
}
SWING_BENCH = {"name": "swing", "deck": "benches/swing.sp"}


class RangeError(Exception):
    pass


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise RangeError(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    lines = [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def read_config(path):
    """The project's configuration with its included files, as one dictionary of lists."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {key: value for key, value in config.items() if key != "include"}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(name).items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            else:
                merged.setdefault(key, value)
    return merged


def write_config(project, folder):
    """A configuration of the two corners and the three benches, without rows."""
    corners = {corner["name"]: corner for corner in project.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RangeError(f"the configuration has no corner {', '.join(missing)}")
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    benches.setdefault("swing", SWING_BENCH)
    for name in ("sum", "model", "swing"):
        if name not in benches:
            raise RangeError(f"the configuration has no bench {name}")

    parts = ["# written by scripts/range.py; the sweep of the input range at 1.62 V\n",
             f"kind = {toml_value(project['kind'])}\nkit = {toml_value(project['kit'])}\n"]
    if "models" in project:
        parts.append(toml_table("[models]", project["models"]))
    parts += [toml_table("[[corner]]", corners[name]) for name in CORNERS]
    parts.append(toml_table("[library]", project["library"]))
    parts += [toml_table("[[cell]]", cell) for cell in project.get("cell", [])]
    if "spice" in project:
        parts.append(toml_table("[spice]", project["spice"]))
    parts += [toml_table("[[bench]]", benches[name]) for name in ("sum", "swing", "model")]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "range.toml"
    path.write_text("\n".join(parts))
    return path, benches["model"]


def model_takes_amplitude(bench):
    """True if the model's command reads SIGNOFF_AMPLITUDE somewhere in its own folder."""
    scripts = [Path(word) for word in shlex.split(bench.get("command", "")) if word.endswith(".py")]
    for script in scripts:
        if any("SIGNOFF_AMPLITUDE" in source.read_text() for source in script.parent.glob("*.py")):
            return True
    return False


def label(value):
    return f"{value:.3f}"


def run_bench(config, folder, condition, peaks, args):
    """Run one condition's bench at every peak and both corners; figures by (corner, peak)."""
    bench, parameter, factor, figure, _ = CONDITIONS[condition]
    values = {label(factor * peak): peak for peak in peaks}
    out = folder / f"{condition}_{sum(1 for run in folder.glob(condition + '_*') if run.is_dir())}"
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(CORNERS),
               "--at", f"{parameter}=" + ",".join(values), "-j", str(args.jobs), "--out", str(out)]
    if args.schematic:
        command.append("--schematic")
    print("$ " + " ".join(command), flush=True)
    finished = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{out.name}.log").write_text(finished.stdout + finished.stderr)

    # signoff names each run folder CORNER_PARAMETER_VALUE, with the value as it reads it
    runs = {}
    for run in (out / "spec" / bench).glob("*_*_*"):
        corner, _, text = run.name.partition(f"_{parameter}_")
        try:
            runs[(corner, round(float(text), 6))] = run
        except ValueError:
            continue
    found = {}
    for corner in CORNERS:
        for text, peak in values.items():
            run = runs.get((corner, round(float(text), 6)))
            number = None
            for log in (run / "run.log", run / "command.log") if run else ():
                text_log = log.read_text() if log.is_file() else ""
                match = re.findall(rf"^{figure} = (\S+)\s*$", text_log, re.M)
                if len(match) == 1:
                    number = float(match[0])
                    used = re.findall(r"^amplitude_v = (\S+)\s*$", text_log, re.M)
                    if condition == "model" and [round(float(u), 6) for u in used] != [round(float(text), 6)]:
                        raise RangeError(f"the model at {corner} was asked for {text} V and reports "
                                         f"amplitude_v {used or 'nowhere'}; see {log}")
            found[(corner, peak)] = number
    if all(number is None for number in found.values()):
        raise RangeError(f"bench {bench} printed no {figure}; see {folder / (out.name + '.log')}")
    return found


def passes(condition, number):
    return number is not None and number >= CONDITIONS[condition][4]


def widest(results, conditions, peaks, corner):
    """Largest peak below which every swept peak meets every condition at this corner."""
    best = None
    for peak in sorted(peaks):
        if all(passes(name, results[name].get((corner, peak))) for name in conditions):
            best = peak
        else:
            break
    return best


def sweep(config, folder, conditions, args):
    results = {name: {} for name in conditions}
    for old in folder.glob("*_*"):
        if old.is_dir() and old.name.split("_")[0] in CONDITIONS:
            shutil.rmtree(old)

    def measure(peaks):
        for name in conditions:
            results[name].update(run_bench(config, folder, name, peaks, args))

    peaks = list(COARSE)
    measure(peaks)
    lower = list(LOWER)
    while lower and any(widest(results, conditions, peaks, corner) is None for corner in CORNERS):
        step = lower[:2]
        lower = lower[2:]
        peaks = step + peaks
        measure(step)

    edges = []
    for corner in CORNERS:
        best = widest(results, conditions, peaks, corner)
        start = min(peaks) - 0.05 if best is None else best
        edges.append(start)
    fine = sorted({round(start + k * FINE_STEP, 3) for start in edges for k in range(1, 5)} - set(peaks))
    fine = [peak for peak in fine if peak > 0]
    if fine:
        measure(fine)
        peaks = sorted(peaks + fine)
    return results, sorted(peaks)


def cell(condition, number):
    if number is None:
        return "    no figure fail"
    return f"{number:10.2f} {'pass' if passes(condition, number) else 'FAIL'}"


def report(results, peaks, conditions):
    heads = {"model": "model SNDR dB", "floor": "SUMx floor mV", "swing": "OTA margin mV"}
    print()
    print("| corner | peak V | " + " | ".join(heads[name] for name in conditions) + " |")
    print("|---|---|" + "---|" * len(conditions))
    for corner in CORNERS:
        for peak in peaks:
            cells = [cell(name, results[name].get((corner, peak))) for name in conditions]
            print(f"| {corner} | {peak:.2f} | " + " | ".join(cells) + " |")
    print()

    bests, binding = {}, []
    for corner in CORNERS:
        best = widest(results, conditions, peaks, corner)
        above = [peak for peak in peaks if best is None or peak > best]
        failing = []
        if above:
            failing = [name for name in conditions if not passes(name, results[name].get((corner, above[0])))]
        shown = "none" if best is None else f"{best:.2f} V"
        print(f"widest peak at {corner}: {shown}; "
              + (f"at {above[0]:.2f} V fails {', '.join(failing)}" if above else "every swept peak passes"))
        bests[corner] = best
        binding.append((corner, best, failing))
    range_v = None if None in bests.values() else min(bests.values())
    binding = [(corner, failing) for corner, best, failing in binding if best == range_v]
    return range_v, binding


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/mosh.toml")
    parser.add_argument("--out", default="build/range", type=Path)
    parser.add_argument("--schematic", action="store_true", help="simulate every block's schematic")
    parser.add_argument("--without-model", action="store_true",
                        help="measure the floor and the OTA's swing alone; exits 1")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        config, model = write_config(read_config(args.config), args.out)
        conditions = ["model", "floor", "swing"]
        if args.without_model:
            conditions.remove("model")
        elif not model_takes_amplitude(model):
            raise RangeError("the model bench does not read SIGNOFF_AMPLITUDE, so `--at amplitude=` "
                             "would leave every SNDR at 0.6 V; rerun with --without-model for the "
                             "floor and the OTA's swing alone")
        results, peaks = sweep(config, args.out, conditions, args)
    except (RangeError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"range: {error}", file=sys.stderr)
        return 2

    range_v, binding = report(results, peaks, conditions)
    reasons = "; ".join(f"{corner}: {', '.join(failing) or 'end of the sweep'}" for corner, failing in binding)
    if range_v is None:
        print("range_v: no swept peak meets every condition at every corner")
        return 1
    print(f"range_v = {range_v:.2f}")
    print(f"bound by: {reasons}")
    if args.without_model:
        print("range: the model's SNDR was not measured, so this is the floor's and the OTA's range only")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
