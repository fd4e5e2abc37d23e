#!/usr/bin/env python3
"""MOSH error model as a signoff command bench."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit                      # noqa: E402
import measure                  # noqa: E402
import simulate                 # noqa: E402
import spectrum                 # noqa: E402
import terms                    # noqa: E402

AMPLITUDE = 0.6                 # V peak, differential
PHASE = 0.3                     # rad at the first sample; any phase off the sample grid
NOISE_SEED = 20261224
F_START = spectrum.SAMPLE_RATE / spectrum.SAMPLES


def amplitude(environ=os.environ):
    """The tone's differential peak: SIGNOFF_AMPLITUDE, or the specification's 0.6 V."""
    text = environ.get("SIGNOFF_AMPLITUDE")
    if text is None:
        return AMPLITUDE
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"amplitude {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"amplitude {text!r} is not a positive number")
    return value


def check_span(peak, level):
    """Both sides of a tone of this differential peak must stay inside the Ron table."""
    low, high = terms.VCM - peak / 2, terms.VCM + peak / 2
    if low < level[0] - 1e-9 or high > level[-1] + 1e-9:
        raise ValueError(f"amplitude {peak:g} V swings each side over {low:.3f}-{high:.3f} V,"
                         f" outside the Ron table's {level[0]:.3f}-{level[-1]:.3f} V")


def parameters(corner, peak=None):
    """Run the model's block simulations at this corner and read their parameters.

    The switch comes first, so that a tone outside its table fails before the rest is run.
    """
    simulate.run("benches/ron.sp", corner, outputs=[measure.TRACK_FILE])
    level, ron, c_in, c_s = measure.track_sweep(corner.folder / measure.TRACK_FILE)
    if peak is not None:
        check_span(peak, level)

    simulate.run("model/decks/ota_dc.sp", corner, outputs=["ota_dc.txt"])
    _, ota = measure.read_table(corner.folder / "ota_dc.txt", ["vout", "vin_ota"], least_rows=50)
    order = np.argsort(ota["vout"])
    if np.any(np.diff(ota["vout"][order]) <= 0):
        raise measure.MeasureError("ota_dc: output not rising with the target")

    hold_log = simulate.run("model/decks/hold.sp", corner, outputs=["hold_loop.txt", "hold_noise.txt"])
    if measure.printed_once(hold_log, "sat_margin_mv") <= 0:
        raise measure.MeasureError("hold: an OTA device is out of saturation")
    freq, loop = measure.read_table(corner.folder / "hold_loop.txt",
                                    ["loop_re", "loop_im", "ota_re", "ota_im"], least_rows=100)
    figures = measure.loop_figures(freq, loop["loop_re"] + 1j * loop["loop_im"],
                                   loop["ota_re"] + 1j * loop["ota_im"])
    noise_freq, noise = measure.read_table(corner.folder / "hold_noise.txt",
                                           ["onoise_spectrum"], least_rows=50)

    zero_log = simulate.run("model/decks/zero.sp", corner)
    if measure.printed_once(zero_log, "cm_drift_mv") >= 1:
        raise measure.MeasureError("zero: common mode still drifting after the warm-up")
    held_zero = [measure.printed_once(zero_log, f"held_uv[{k}]") for k in range(3)]

    c_same, c_cross = measure.sum_coupling(corner.netlist.read_text())

    return terms.Parameters(
        ota_vout=ota["vout"][order], ota_vin=ota["vin_ota"][order],
        beta=figures["beta"], c_s=float(np.mean(c_s)), c_track=c_in,
        c_same=c_same, c_cross=c_cross,
        ron_level=level, ron=ron,
        offset=1e-6 * float(np.mean(held_zero)),
        f_cross=figures["f_cross"], pm_deg=figures["pm_deg"],
        noise_freq=noise_freq, noise_density=noise["onoise_spectrum"],
        temp_c=corner.temp), figures


def show_parameters(params, figures):
    ron_band = (params.ron_level >= 0.6 - 1e-9) & (params.ron_level <= 1.2 + 1e-9)
    ron = params.ron[ron_band]
    lines = [
        ("beta", f"{params.beta:.5f}"),
        ("a0_db", f"{20 * np.log10(terms.dc_gain(params)):.2f}"),
        ("cs_pf", f"{1e12 * params.c_s:.4f}"),
        ("cp_pf", f"{1e12 * params.c_s * (1 / params.beta - 1):.4f}"),
        ("cbp_ff", f"{1e15 * (np.mean(params.c_track) - params.c_s):.2f}"),
        ("c_same_ff", f"{1e15 * params.c_same:.4f}"),
        ("c_cross_ff", f"{1e15 * params.c_cross:.4f}"),
        ("coupling_gain_pct", f"{100 * (terms.coupling_gain(params) - 1):.5f}"),
        ("ron_mean_ohm", f"{np.mean(ron):.1f}"),
        ("ron_var_ohm", f"{np.max(ron) - np.min(ron):.1f}"),
        ("offset_uv", f"{1e6 * params.offset:.3f}"),
        ("f_cross_mhz", f"{1e-6 * params.f_cross:.4f}"),
        ("pm_deg", f"{params.pm_deg:.2f}"),
        ("settle_ppm", f"{1e6 * terms.settling_factor(params):.3g}"),
    ]
    for name, value in lines:
        print(f"{name} = {value}")


def noise_figures(params):
    ktc = terms.ktc_noise(params)
    ota = terms.ota_noise(params, F_START)
    total = terms.total_noise(params, F_START)
    lower = terms.total_noise(params, F_START / 10)
    print("noise: an estimate from .noise of the hold configuration (no periodic noise analysis)")
    print(f"ktc_noise_uv = {1e6 * ktc:.2f}")
    print(f"ota_noise_uv = {1e6 * ota:.2f}")
    print(f"noise_start_decade_lower_uv = {1e6 * (lower - total):.2f}")
    return total


def tone(params, noise_rms, peak=AMPLITUDE):
    """The held record of the test tone, and its SNDR with and without noise."""
    n = np.arange(spectrum.SAMPLES)
    omega = 2 * np.pi * spectrum.tone_frequency()
    t = n / spectrum.SAMPLE_RATE
    x = peak * np.sin(omega * t + PHASE)
    dxdt = peak * omega * np.cos(omega * t + PHASE)
    held = terms.held_output(x, dxdt, params)
    distortion = spectrum.analyse(held, spectrum.CYCLES)
    noise = np.random.default_rng(NOISE_SEED).normal(0.0, noise_rms, held.size)
    total = spectrum.analyse(held + noise, spectrum.CYCLES)
    return distortion, total, np.column_stack([t, x, held, held + noise])


def run_model(corner):
    peak = amplitude()
    params, figures = parameters(corner, peak)
    show_parameters(params, figures)
    noise_rms = noise_figures(params)
    distortion, total, record = tone(params, noise_rms, peak)
    # the record for the datasheet's spectrum; nothing reads it back
    np.savetxt(corner.folder / "model_tone.txt", record, fmt="%.12e",
               header="time_s input_v held_v held_with_noise_v (model, this corner)")
    print(f"amplitude_v = {peak:g}")
    for order in (2, 3, 5):
        print(f"hd{order}_dbc = {distortion.harmonics_dbc[order]:.2f}")
    print(f"sndr_distortion_db = {distortion.sndr_db:.2f}")
    print(f"noise_uv = {1e6 * noise_rms:.2f}")
    print(f"sndr_db = {total.sndr_db:.2f}")


def run_agree(corner):
    simulate.run("benches/dc.sp", corner, outputs=[fit.PAIRS_FILE])
    levels, held = fit.read_pairs(corner.folder / fit.PAIRS_FILE)
    params, figures = parameters(corner)
    show_parameters(params, figures)

    levels = np.array(levels)
    transistors = np.array(held)
    # the dc bench holds each level for a whole period, so the input is still when sampled
    model = terms.held_output(levels, np.zeros_like(levels), params)
    split_t = fit.split(levels, transistors)
    split_m = fit.split(levels, model)
    for level, out_t, out_m in zip(levels, transistors, model):
        print(f"level {level:+.6f} V: held error transistors {1e6 * (out_t - level):+9.2f} uV,"
              f" model {1e6 * (out_m - level):+9.2f} uV")
    for name, split in (("transistors", split_t), ("model", split_m)):
        print(f"{name}_offset_uv = {1e6 * split.offset:.3f}")
        print(f"{name}_gain_error_pct = {split.gain_error_pct:.5f}")
        print(f"{name}_residual_uv = {1e6 * split.worst:.3f}")
    print(f"err_uv = {1e6 * np.max(np.abs(model - transistors)):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=["model", "agree"],
                        help="model: SNDR of the test tone and the sampled noise (rows sndr, noise), "
                             "at the peak SIGNOFF_AMPLITUDE (0.6 V if unset); agree: the model "
                             "against the 17-level transistor deck (row model_agreement)")
    args = parser.parse_args(argv)
    try:
        corner = simulate.Corner()
        (run_model if args.bench == "model" else run_agree)(corner)
    except (simulate.SimulationError, measure.MeasureError, fit.FitError,
            spectrum.SpectrumError, ValueError) as error:
        print(f"model: {error}; no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
