#!/usr/bin/env python3
"""Plots of the long runs for doc/sine.md and doc/restart.md.

    python3 long/plots.py SINE_RUN RESTART_RUN... --name "RUN NAME"

SINE_RUN and RESTART_RUN are the run folders of `make sine` and `make restart`
(build/signoff/long-sine; build/signoff/long-restart and long-restart-1s). Writes doc/plots/sine_spectrum.png
(spectrum of the held samples at each corner) and doc/plots/restart.png (held error of the
first holds after a clock stop, against the steady error, for each stop length). Needs
matplotlib; runs outside CI.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spectrum  # noqa: E402  (model/spectrum.py)
sys.path.insert(0, str(Path(__file__).resolve().parent))
import restart_post  # noqa: E402

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"
SINE_CORNERS = ["tt", "ss_cold", "ss_hot"]


def sine_plot(folder, name, plt):
    figure, axes = plt.subplots(len(SINE_CORNERS), 1, figsize=(7, 6.5), sharex=True)
    for axis, corner in zip(axes, SINE_CORNERS):
        held = spectrum.read_samples(Path(folder, "spec", "sine", corner, "sine_held.txt"))
        power = spectrum.bin_power(held)
        result = spectrum.analyse(held, spectrum.CYCLES)
        level = 10 * np.log10(np.maximum(power, 1e-30) / power[spectrum.CYCLES])
        frequency = np.arange(power.size) / spectrum.SAMPLES * spectrum.SAMPLE_RATE / 1e3
        axis.plot(frequency[1:], level[1:], lw=0.7)
        axis.set_ylim(-160, 5)
        axis.set_ylabel("dBc")
        axis.grid(alpha=0.3)
        axis.set_title(f"{corner}: SNDR {result.sndr_db:.1f} dB, THD {result.thd_db:.1f} dB", fontsize=9)
    axes[-1].set_xlabel("frequency (kHz)")
    figure.suptitle(f"Held samples of a 0.6 V-peak 95.1 kHz sine, 1024 points, no device noise\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "sine_spectrum.png", dpi=90)


def seconds(stop):
    """Stop length of a run folder's name: 1m, 100m, 1.0."""
    return float(stop[:-1]) / 1000 if stop.endswith("m") else float(stop)


def restart_plot(folders, name, plt):
    runs = {}
    for run in sorted(run for folder in folders for run in Path(folder, "spec", "restart").iterdir()):
        match = re.fullmatch(r"(\w+?)_clk_idle_high_([01])\.0_tstop_([\w.]+)", run.name)
        if match and (run / restart_post.HOLDS_FILE).is_file():
            errors, _ = restart_post.read_holds(run / restart_post.HOLDS_FILE)
            after = errors[1:]
            deviation = (after - np.mean(after[-restart_post.STEADY_HOLDS:])) / restart_post.LSB
            runs[match[1], match[2], match[3]] = deviation
    panels = [("ss_hot", "1"), ("ss_hot", "0"), ("ff_hot", "1"), ("ff_hot", "0")]
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, (corner, idle) in zip(axes.flat, panels):
        for (c, i, stop), deviation in sorted(runs.items(), key=lambda item: seconds(item[0][2])):
            if (c, i) == (corner, idle):
                holds = np.arange(1, deviation.size + 1)
                axis.semilogy(holds, np.maximum(np.abs(deviation), 1e-4), marker="o", ms=3, lw=0.8,
                              label=f"{seconds(stop) * 1000:g} ms" if seconds(stop) < 1 else f"{seconds(stop):g} s")
        axis.axhline(0.5, color="k", ls="--", lw=0.8)
        axis.set_xlim(0.5, 10.5)
        axis.set_ylim(1e-4, 1e3)
        axis.grid(alpha=0.3)
        axis.set_title(f"{corner}, CLK {'high (track)' if idle == '1' else 'low (hold)'} while stopped", fontsize=9)
        axis.legend(fontsize=7, title="stop", title_fontsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("hold after the restart")
    for axis in axes[:, 0]:
        axis.set_ylabel("|held error - steady| (LSB)")
    figure.suptitle(f"Held error after a clock stop, +0.6 V input; dashed: 0.5 LSB\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "restart.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sine_run")
    parser.add_argument("restart_run", nargs="+", help="one or more restart run folders")
    parser.add_argument("--name", required=True, help="the runs, for the plots' titles")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sine_plot(args.sine_run, args.name, plt)
    restart_plot(args.restart_run, args.name, plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
