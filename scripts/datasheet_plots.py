#!/usr/bin/env python3
"""Datasheet plots from a signoff run: the input switch's on-resistance, the hold loop and the model's spectrum.

    python3 scripts/datasheet_plots.py [--name "RUN NAME"] [--corner ss_hot] [FOLDER]

FOLDER is a signoff run folder (default build/signoff/mosh, after `signoff run
signoff/mosh.toml`); the model bench's corner folders are FOLDER/spec/model/CORNER/. The
script writes to doc/plots/:

  s1_ron.png          S1's on-resistance against input level a side at every corner
                      (the ron table that the model bench's transient writes)
  hold_loop.png       loop gain and phase of the hold loop at every corner, crossover marked
                      (hold_loop.txt of the hold deck)
  model_spectrum.png  the model's held record of the test tone at one corner, noise included
                      (model_tone.txt, written by model/bench.py)

Every corner of signoff/mosh.limits.toml must be there unless --corners names others. A
missing or garbled input stops the script with a message and exit status 1, and nothing
is written. Runs outside CI, after a whole run; writes generated files.
"""

import argparse
import io
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure   # noqa: E402
import spectrum  # noqa: E402

LIMITS = ROOT / "signoff" / "mosh.limits.toml"
PLOTS = ("s1_ron", "hold_loop", "model_spectrum")
BAND = (0.6, 1.2)                  # V a side: the input range at VCM 0.9 V
FULL_SCALE = 0.6                   # V peak, differential
TONE_FILE = "model_tone.txt"
TONE_COLUMNS = ["time_s", "input_v", "held_v", "held_with_noise_v"]
SIZE = (6.0, 3.5)
DPI = 100
COLORS = {}                        # corner -> line colour, the same in every plot


class PlotError(ValueError):
    """An input that is missing or gives no curve."""


def corner_labels():
    """'tt (tt, 1.8 V, 27 C)' and so on, by corner name, from the specification's corners."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {c["name"]: f"{c['name']} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)" for c in corners}


def corner_folders(model_dir, names):
    if not model_dir.is_dir():
        raise PlotError(f"{model_dir}: no model bench in this run")
    folders = {name: model_dir / name for name in names}
    missing = [name for name, folder in folders.items() if not folder.is_dir()]
    if missing:
        raise PlotError(f"{model_dir}: no corner folder {', '.join(missing)}")
    return folders


def read_ron(folder):
    table = folder / measure.TRACK_FILE
    try:
        level, ron, _, _ = measure.track_sweep(table)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if not (level[0] <= BAND[0] and level[-1] >= BAND[1]):
        raise PlotError(f"{table}: levels {level[0]:g}-{level[-1]:g} V do not cover {BAND[0]}-{BAND[1]} V")
    return level, ron


def read_loop(folder):
    freq, columns = measure.read_table(folder / "hold_loop.txt",
                                       ["loop_re", "loop_im", "ota_re", "ota_im"], least_rows=100)
    loop = columns["loop_re"] + 1j * columns["loop_im"]
    ota = columns["ota_re"] + 1j * columns["ota_im"]
    return freq, loop, measure.loop_figures(freq, loop, ota)


def read_tone(folder):
    """Columns of model_tone.txt: a '#' header naming them, then one row a sample."""
    path = folder / TONE_FILE
    if not path.is_file():
        raise PlotError(f"{path}: no such output (model_tone.txt is written by model/bench.py"
                        " in runs of the model bench that include it)")
    lines = path.read_text().splitlines()
    header = lines[0].lstrip("#").split() if lines and lines[0].startswith("#") else []
    if header[:len(TONE_COLUMNS)] != TONE_COLUMNS:
        raise PlotError(f"{path}: header does not name {' '.join(TONE_COLUMNS)}")
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape != (spectrum.SAMPLES, len(TONE_COLUMNS)) or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected"
                        f" {spectrum.SAMPLES} rows of {len(TONE_COLUMNS)} finite numbers")
    step = np.diff(table[:, 0])
    if not np.allclose(step, 1 / spectrum.SAMPLE_RATE, rtol=1e-6):
        raise PlotError(f"{path}: samples not spaced 1/{spectrum.SAMPLE_RATE:g} s apart")
    return dict(zip(TONE_COLUMNS, table.T))


def printed_figure(folder, name):
    """A figure that the model bench printed in command.log, or None."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    values = measure.printed(log.read_text(), name)
    return values[-1] if values else None


def check_inputs(args, folders):
    """Read every input that the chosen plots need, so that a missing one writes nothing."""
    data = {}
    if "s1_ron" in args.only:
        data["s1_ron"] = {name: read_ron(folder) for name, folder in folders.items()}
    if "hold_loop" in args.only:
        data["hold_loop"] = {name: read_loop(folder) for name, folder in folders.items()}
    if "model_spectrum" in args.only:
        if args.corner not in folders:
            raise PlotError(f"--corner {args.corner} is not among the corners {', '.join(folders)}")
        data["model_spectrum"] = read_tone(folders[args.corner])
    return data


def figure(plt, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def set_title(ax, *lines):
    ax.set_title("\n".join(textwrap.fill(line, 100) for line in lines), fontsize=7)


def finish(plt, fig, axes):
    """The figure as PNG bytes; files are written only once every plot is drawn."""
    for ax in axes:
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    return buffer.getvalue()


def plot_ron(plt, sweeps, labels, title):
    fig, (ax,) = figure(plt)
    ax.axvspan(*BAND, color="0.92", lw=0)
    for name, (level, ron) in sweeps.items():
        inside = (level >= BAND[0] - 1e-9) & (level <= BAND[1] + 1e-9)
        ax.plot(level, ron, marker=".", ms=3, lw=1.0, color=COLORS[name],
                label=f"{labels.get(name, name)}: mean {np.mean(ron[inside]):.0f} Ohm,"
                      f" max - min {np.ptp(ron[inside]):.0f} Ohm")
    ax.set_xlabel("input level a side (V); shaded: 0.6-1.2 V input range", fontsize=8)
    ax.set_ylabel("input switch on-resistance (Ohm)", fontsize=8)
    # room above the curves for the legend
    ax.set_ylim(0, 1.6 * max(np.max(ron) for _, ron in sweeps.values()))
    set_title(ax, *title)
    ax.legend(fontsize=6.5, loc="upper center")
    return finish(plt, fig, [ax])


def plot_loop(plt, loops, labels, title):
    fig, (mag, phase) = figure(plt, rows=2)
    for name, (freq, loop, figures) in loops.items():
        color = COLORS[name]
        degrees = np.degrees(np.unwrap(np.angle(loop)))
        mag.semilogx(freq, 20 * np.log10(np.abs(loop)), lw=1.0, color=color,
                     label=f"{labels.get(name, name)}: {1e-6 * figures['f_cross']:.2f} MHz,"
                           f" PM {figures['pm_deg']:.1f} deg")
        phase.semilogx(freq, degrees, lw=1.0, color=color)
        for ax in (mag, phase):
            ax.axvline(figures["f_cross"], color=color, lw=0.6, ls=":")
        phase.plot([figures["f_cross"]], [figures["pm_deg"] - 180], "o", ms=3, color=color)
    mag.axhline(0, color="0.4", lw=0.6)
    phase.axhline(-180, color="0.4", lw=0.6)
    mag.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz); dotted: crossover |T| = 1", fontsize=8)
    set_title(mag, *title)
    mag.legend(fontsize=6.5, loc="lower left")
    return finish(plt, fig, [mag, phase])


def plot_spectrum(plt, tone, corner_label, printed_sndr, title, noise_free):
    frequency = np.arange(spectrum.SAMPLES // 2 + 1) * spectrum.SAMPLE_RATE / spectrum.SAMPLES
    full_scale = FULL_SCALE ** 2 / 2

    def dbfs(record):
        return 10 * np.log10(np.maximum(spectrum.bin_power(record), 1e-300) / full_scale)

    result = spectrum.analyse(tone["held_with_noise_v"], spectrum.CYCLES)
    fig, (ax,) = figure(plt)
    if noise_free:
        clean = spectrum.analyse(tone["held_v"], spectrum.CYCLES)
        ax.plot(1e-3 * frequency, dbfs(tone["held_v"]), lw=0.6, color="0.65",
                label=f"without noise: SNDR {clean.sndr_db:.1f} dB")
    ax.plot(1e-3 * frequency, dbfs(tone["held_with_noise_v"]), lw=0.7, color="C0",
            label=f"with noise: SNDR {result.sndr_db:.1f} dB, HD3 {result.harmonics_dbc[3]:.1f} dBc")
    ax.set_ylim(-160, 10)
    ax.set_xlim(0, 1e-3 * spectrum.SAMPLE_RATE / 2)
    ax.set_xlabel(f"frequency (kHz); tone bin {spectrum.CYCLES} of {spectrum.SAMPLES},"
                  f" {1e-3 * spectrum.tone_frequency():.3f} kHz, no window", fontsize=8)
    ax.set_ylabel("dBFS (0.6 V peak differential)", fontsize=8)
    set_title(ax, *title, f"model at {corner_label}")
    ax.legend(fontsize=6.5, loc="upper left")
    # the bench prints two decimals
    if printed_sndr is None:
        raise PlotError(f"the model bench printed no sndr_db at this corner, so {TONE_FILE} may be stale")
    if abs(printed_sndr - result.sndr_db) > 0.006:
        raise PlotError(f"SNDR {result.sndr_db:.2f} dB from {TONE_FILE}, but the bench printed"
                        f" {printed_sndr:.2f} dB: the record is not the bench's")
    return finish(plt, fig, [ax]), result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", type=Path, default=Path("build/signoff/mosh"))
    parser.add_argument("--name", help="the run, named in each image (default: the folder)")
    parser.add_argument("--corner", default="ss_hot",
                        help="corner of the spectrum, the one with the lowest sndr_db (default ss_hot)")
    parser.add_argument("--corners", help="comma-separated corners (default: the specification's)")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"comma-separated, of {', '.join(PLOTS)}")
    parser.add_argument("--noise-free", action="store_true", help="draw the record without noise as well")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    args.only = [plot for plot in args.only.split(",") if plot]
    unknown = [plot for plot in args.only if plot not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    labels = corner_labels()
    names = args.corners.split(",") if args.corners else list(labels)
    for index, name in enumerate(names):
        COLORS[name] = f"C{index}"
    run_name = args.name or str(args.folder)
    try:
        folders = corner_folders(args.folder / "spec" / "model", names)
        data = check_inputs(args, folders)
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"datasheet_plots: {error}; nothing written", file=sys.stderr)
        return 1

    # the worst corner binds: say so when the spectrum is drawn at another
    sndr = {name: printed_figure(folder, "sndr_db") for name, folder in folders.items()}
    for name, value in sndr.items():
        print(f"{name:10s} sndr_db printed: {'none' if value is None else f'{value:.2f} dB'}")
    known = {name: value for name, value in sndr.items() if value is not None}
    if "model_spectrum" in args.only and known and min(known, key=known.get) != args.corner:
        print(f"datasheet_plots: the lowest sndr_db is at {min(known, key=known.get)},"
              f" not at --corner {args.corner}", file=sys.stderr)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    images = {}
    try:
        if "s1_ron" in data:
            images["s1_ron.png"] = plot_ron(
                plt, data["s1_ron"], labels,
                ("MOSH input switch (S1 and Msw) on-resistance in track, extracted sampler (model bench, ron transient)", run_name))
        if "hold_loop" in data:
            images["hold_loop.png"] = plot_loop(
                plt, data["hold_loop"], labels,
                ("MOSH hold loop gain T, extracted sampler, OTA, CMFB and bias schematic"
                 " (model bench, hold deck)", run_name))
        if "model_spectrum" in data:
            images["model_spectrum.png"], result = plot_spectrum(
                plt, data["model_spectrum"], labels.get(args.corner, args.corner), sndr.get(args.corner),
                ("MOSH held output spectrum, 1024 coherent samples", run_name), args.noise_free)
            print(f"{args.corner} spectrum: sndr {result.sndr_db:.2f} dB, thd {result.thd_db:.2f} dB,"
                  f" hd3 {result.harmonics_dbc[3]:.2f} dBc")
    except (PlotError, spectrum.SpectrumError) as error:
        print(f"datasheet_plots: {error}; nothing written", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for file_name, image in images.items():
        path = args.out / file_name
        path.write_bytes(image)
        print(f"wrote {path} ({len(image) / 1024:.1f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
