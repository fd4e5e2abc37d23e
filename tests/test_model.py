"""Tests of the error model (model/terms.py) and its readers: known answers, and output it must refuse."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402
import terms  # noqa: E402

LEVELS = np.array([-0.6 + 0.075 * k for k in range(17)])
A0, BETA = 5000.0, 0.9
CS = 3e-12
C_TRACK = 3.2e-12
R0, R2 = 300.0, 2000.0          # Ron(v) = R0 + R2 (v - VCM)^2

# the decks' grids: ota_dc.sp, track.sp, hold.sp's noise
OTA_VOUT = np.linspace(-0.72, 0.72, 289)
RON_LEVEL = np.linspace(0.5, 1.3, 33)
NOISE_FREQ = 19.53125 * 10 ** (np.arange(155) / 20)


def ron_curve(level):
    return R0 + R2 * (level - terms.VCM) ** 2


def parameters(**changes):
    """Linear OTA, quadratic Ron, no coupling or offset, settled hold, flat noise."""
    base = terms.Parameters(
        ota_vout=OTA_VOUT, ota_vin=OTA_VOUT / A0, beta=BETA,
        c_s=CS, c_track=np.full(RON_LEVEL.size, C_TRACK), c_same=0.0, c_cross=0.0,
        ron_level=RON_LEVEL, ron=ron_curve(RON_LEVEL),
        offset=0.0, f_cross=5e6, pm_deg=70.0,
        noise_freq=NOISE_FREQ, noise_density=np.full(NOISE_FREQ.size, 20e-9),
        temp_c=27.0)
    return dataclasses.replace(base, **changes)


# kT/C

def test_ktc_noise():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 3e-12)
    assert terms.ktc_noise(parameters(beta=1.0)) == pytest.approx(expected, rel=1e-12, abs=0)
    assert expected == pytest.approx(52.5e-6, abs=0.1e-6)
    assert terms.ktc_noise(parameters(beta=0.5)) == pytest.approx(math.sqrt(2) * expected, rel=1e-12, abs=0)


# tracking

@pytest.mark.parametrize("level", [0.6, 0.9, 1.0, 1.2])
def test_tracking_error_of_a_rising_input(level):
    slope = 2e5
    lag = terms.tracking_error(level, slope, parameters())
    assert lag < 0
    assert lag == pytest.approx(-(1000 + ron_curve(level)) * C_TRACK * slope, rel=1e-12, abs=0)
    assert terms.tracking_error(level, -slope, parameters()) == pytest.approx(-lag, rel=1e-12, abs=0)


def test_tracking_level_outside_the_sweep():
    with pytest.raises(ValueError, match="outside the S1 sweep"):
        terms.tracking_error(1.35, 1e5, parameters())


def test_sampled_input_lag_and_cubic():
    """Both sides: x - C dx/dt (R_source + R0 + R2 x^2 / 4)."""
    x = np.arange(-12, 13) * 0.05
    dxdt = np.full(x.size, 3e5)
    sampled = terms.sampled_input(x, dxdt, parameters())
    expected = x - C_TRACK * dxdt * (1000 + R0 + R2 * x ** 2 / 4)
    assert list(sampled) == pytest.approx(list(expected), rel=1e-9, abs=1e-15)
    # at the ends the cubic part is 0.09 / 1.3 of the linear lag
    assert sampled[-1] - x[-1] == pytest.approx(-C_TRACK * 3e5 * 1480, rel=1e-9, abs=0)


@pytest.mark.parametrize("slope", [+500.0, -500.0])
def test_sampled_input_cancels_a_sloped_ron(slope):
    ron = R0 + slope * (RON_LEVEL - terms.VCM)
    x = np.arange(-12, 13) * 0.05
    sampled = terms.sampled_input(x, np.full(x.size, 3e5), parameters(ron=ron))
    assert list(sampled) == pytest.approx(list(x - C_TRACK * 3e5 * (1000 + R0)), rel=1e-9, abs=0)


def test_sampled_input_with_a_level_dependent_capacitance():
    """Constant Ron, C(v) = C0 + C2 (v - VCM)^2: the cubic term is C2 x^2 / 4 of the lag."""
    c2 = 1e-13
    x = np.arange(-12, 13) * 0.05
    dxdt = np.full(x.size, 3e5)
    params = parameters(ron=np.full(RON_LEVEL.size, R0), c_track=C_TRACK + c2 * (RON_LEVEL - terms.VCM) ** 2)
    expected = x - dxdt * (1000 + R0) * (C_TRACK + c2 * x ** 2 / 4)
    assert list(terms.sampled_input(x, dxdt, params)) == pytest.approx(list(expected), rel=1e-6, abs=1e-15)


def test_still_input_is_sampled_as_is():
    assert list(terms.sampled_input(LEVELS, np.zeros(17), parameters())) == list(LEVELS)


# SNDR

N, BIN = spectrum.SAMPLES, spectrum.CYCLES


def tone(amplitude, order=1, count=N, bin_=BIN, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * order * bin_ * n / count + phase)


def test_folded_bins():
    assert spectrum.folded_bin(2, BIN, N) == 50
    assert spectrum.folded_bin(3, BIN, N) == 437
    assert spectrum.folded_bin(3, 101, N) == 303


def test_bin_power_sums_to_the_mean_square():
    record = tone(0.6) + tone(0.01, 2) + 0.1 + 0.02 * (-1.0) ** np.arange(N)
    assert np.sum(spectrum.bin_power(record)) == pytest.approx(np.mean(record ** 2), rel=1e-12, abs=0)


def test_sndr_of_a_third_harmonic():
    result = spectrum.analyse(tone(0.6) + tone(0.6e-3, 3, phase=1.1), BIN)
    assert result.sndr_db == pytest.approx(20 * math.log10(0.6 / 0.6e-3), abs=0.01)
    assert result.harmonics_dbc[3] == pytest.approx(-60.0, abs=0.01)
    assert result.signal_rms == pytest.approx(0.6 / math.sqrt(2), rel=1e-9, abs=0)


def test_second_harmonic_folds_past_nyquist():
    record = tone(0.6) + tone(1.2e-3, 2)
    power = spectrum.bin_power(record)
    assert power[50] == pytest.approx((1.2e-3) ** 2 / 2, rel=1e-9, abs=0)
    assert power[2 * BIN - N // 2] < 1e-25
    result = spectrum.analyse(record, BIN)
    assert result.harmonics_dbc[2] == pytest.approx(20 * math.log10(1.2e-3 / 0.6), abs=0.01)
    assert result.sndr_db == pytest.approx(-result.harmonics_dbc[2], abs=0.01)


def test_dc_is_not_counted():
    record = tone(0.6) + tone(0.6e-3, 3)
    assert spectrum.analyse(record + 0.1, BIN).sndr_db == pytest.approx(
        spectrum.analyse(record, BIN).sndr_db, abs=1e-9)


def test_white_noise():
    count, bin_, sigma = 8192, 4001, 1e-3
    noise = np.random.default_rng(20261224).normal(0.0, sigma, count)
    result = spectrum.analyse(tone(0.6, count=count, bin_=bin_) + noise, bin_)
    assert result.sndr_db == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / sigma), abs=0.3)


@pytest.mark.parametrize("record, bin_, message", [
    (tone(0.6), 488, "not coherent"),
    (tone(0.6)[:15], 7, "too few"),
    (np.where(np.arange(N) == 100, np.nan, tone(0.6)), BIN, "not a finite number"),
    (tone(0.6), 0, "outside"),
    (tone(0.6), 512, "outside"),
])
def test_spectrum_refuses(record, bin_, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.analyse(record, bin_)


def test_tone_frequency():
    assert spectrum.tone_frequency() == pytest.approx(487 / 1024 * 200e3, rel=1e-15, abs=0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_frequency(1024, 488)


# OTA noise

def test_flat_noise():
    f_max = NOISE_FREQ[-1]
    for f_start in (NOISE_FREQ[0], 195.3125, 1e3 / 1.5):
        assert terms.ota_noise(parameters(), f_start) == pytest.approx(
            20e-9 * math.sqrt(f_max - f_start), rel=1e-3, abs=0)


def test_flicker_noise():
    """S^2 = K / f integrates to K ln(f_max / f_start)."""
    k = 1e-12
    flicker = parameters(noise_density=np.sqrt(k / NOISE_FREQ))
    f_max = NOISE_FREQ[-1]
    for f_start in (NOISE_FREQ[0], 195.3125, 1e3 / 1.5):
        assert terms.ota_noise(flicker, f_start) == pytest.approx(
            math.sqrt(k * math.log(f_max / f_start)), rel=1e-9, abs=0)
    decade = terms.ota_noise(flicker, 19.53125) ** 2 - terms.ota_noise(flicker, 195.3125) ** 2
    assert decade == pytest.approx(k * math.log(10), rel=1e-9, abs=0)


def test_flat_noise_start_a_decade_lower():
    lower = terms.ota_noise(parameters(), 19.53125) ** 2 - terms.ota_noise(parameters(), 195.3125) ** 2
    assert lower == pytest.approx((20e-9) ** 2 * (195.3125 - 19.53125), rel=2e-3, abs=0)


def test_noise_start_outside_the_run():
    with pytest.raises(ValueError, match="outside the noise run"):
        terms.ota_noise(parameters(), 10.0)


def test_total_noise():
    params = parameters()
    assert terms.total_noise(params, 195.3125) == pytest.approx(
        math.hypot(terms.ktc_noise(params), terms.ota_noise(params, 195.3125)), rel=1e-12, abs=0)


# the hold loop

LOOP_FREQ = 10 * 10 ** (np.arange(401) / 50)


def two_pole(t0, f1, f2):
    return t0 / ((1 + 1j * LOOP_FREQ / f1) * (1 + 1j * LOOP_FREQ / f2))


def crossover(t0, f1, f2):
    """|T| = 1: u^2 / (f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - T0^2 = 0 in u = f^2."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - t0 ** 2
    f_cross = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f_cross, 180 - math.degrees(math.atan(f_cross / f1) + math.atan(f_cross / f2))


@pytest.mark.parametrize("t0, f1, f2", [
    (5000, 1e3, 8e6), (5000, 8e6, 1e3), (3000, 2e3, 3e6), (3000, 3e6, 2e3)])
def test_loop_figures(t0, f1, f2):
    loop = two_pole(t0, f1, f2)
    figures = measure.loop_figures(LOOP_FREQ, loop, loop / 0.8)
    f_cross, pm = crossover(t0, f1, f2)
    assert figures["f_cross"] == pytest.approx(f_cross, rel=1e-4, abs=0)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert figures["beta"] == pytest.approx(0.8, rel=1e-12, abs=0)
    assert figures["a0"] == pytest.approx(abs(loop[0]) / 0.8, rel=1e-12, abs=0)


def test_loop_with_positive_feedback():
    loop = two_pole(-5000, 1e3, 8e6)
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.loop_figures(LOOP_FREQ, loop, loop / 0.8)


def test_loop_that_never_crosses_one():
    loop = two_pole(5000, 1e3, 1e12) * (1 + 1j * LOOP_FREQ / 1e4)
    with pytest.raises(measure.MeasureError, match="does not cross one"):
        measure.loop_figures(LOOP_FREQ, loop, loop / 0.8)


# settling

def settling(pm_deg, wc_t):
    params = parameters(f_cross=5e6, pm_deg=pm_deg)
    return terms.settling_factor(params, wc_t / (2 * math.pi * 5e6))


@pytest.mark.parametrize("wc_t", [0.1, 1.0, 3.0, 5.0])
def test_single_pole_settling(wc_t):
    assert settling(90.0, wc_t) == pytest.approx(math.exp(-wc_t), rel=1e-6, abs=0)


@pytest.mark.parametrize("wc_t", [0.1, 1.0, 3.0, 5.0])
def test_nearly_single_pole_settling(wc_t):
    assert settling(89.99, wc_t) == pytest.approx(math.exp(-wc_t), rel=1e-3, abs=0)


@pytest.mark.parametrize("wc_t", [0.1, 0.5, 1.0])
def test_lower_margin_settles_later(wc_t):
    errors = [settling(pm, wc_t) for pm in (89.99, 76.0, 60.0, 45.0)]
    assert errors == sorted(errors)
    assert errors[0] < errors[-1]


@pytest.mark.parametrize("pm_deg, wn2, two_zeta_wn", [
    (45.0, math.sqrt(2), 1.0), (60.0, 2.0, math.sqrt(3))])
def test_two_pole_settling(pm_deg, wn2, two_zeta_wn):
    """Closed loop s^2 + 2 zeta wn s + wn^2, in units of wc, from |T(j wc)| = 1 and the PM."""
    wn = math.sqrt(wn2)
    zeta = two_zeta_wn / (2 * wn)
    wd = wn * math.sqrt(1 - zeta ** 2)
    for wc_t in (0.5, 1.0, 2.0, 4.0):
        expected = math.exp(-zeta * wn * wc_t) * (math.cos(wd * wc_t)
                                                  + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * wc_t))
        assert settling(pm_deg, wc_t) == pytest.approx(expected, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("pm_deg", [89.99, 70.0, 45.0])
def test_settling_starts_at_one(pm_deg):
    assert settling(pm_deg, 0.0) == pytest.approx(1.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("pm_deg", [91.0, 95.0])
def test_settling_above_90_deg_does_not_grow(pm_deg):
    try:
        errors = [settling(pm_deg, wc_t) for wc_t in (0.1, 1.0, 5.0)]
    except ValueError:
        return
    assert all(abs(error) <= 1 for error in errors)


# hold transfer

def test_hold_with_a_linear_ota():
    params = parameters()
    assert terms.settling_factor(params) < 1e-20
    held = terms.held_output(LEVELS, np.zeros(17), params)
    assert list(held) == pytest.approx(list(LEVELS / (1 + 1 / (A0 * BETA))), rel=1e-12, abs=1e-15)


def test_hold_that_has_not_settled():
    """wc T_HOLD = 5 with a nearly single-pole loop: e^-5 of the held value is still to come."""
    params = parameters(f_cross=5 / (2 * math.pi * terms.T_HOLD), pm_deg=89.99)
    assert terms.settling_factor(params) == pytest.approx(math.exp(-5), rel=1e-3, abs=0)
    held = terms.held_output(LEVELS, np.zeros(17), params)
    expected = LEVELS / (1 + 1 / (A0 * BETA)) * (1 - terms.settling_factor(params))
    assert list(held) == pytest.approx(list(expected), rel=1e-12, abs=1e-15)


def test_ota_offset_belongs_to_the_zero_run():
    shifted = parameters(ota_vin=OTA_VOUT / A0 + 2e-3)
    assert list(terms.held_output(LEVELS, np.zeros(17), shifted)) == pytest.approx(
        list(terms.held_output(LEVELS, np.zeros(17), parameters())), rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("c_same, c_cross", [(1e-15, 0.0), (0.0, 1e-15), (2e-15, 0.5e-15), (0.5e-15, 2e-15)])
def test_coupling_gain(c_same, c_cross):
    plain = terms.held_output(LEVELS, np.zeros(17), parameters())
    coupled = terms.held_output(LEVELS, np.zeros(17), parameters(c_same=c_same, c_cross=c_cross))
    gain = CS / (CS + c_same - c_cross)
    assert list(coupled) == pytest.approx(list(gain * plain), rel=1e-12, abs=1e-15)
    assert (gain - 1) * (c_cross - c_same) > 0


def test_one_femtofarad_same_side():
    held = terms.held_output(0.6, 0.0, parameters(c_same=1e-15))
    plain = terms.held_output(0.6, 0.0, parameters())
    assert 100 * (held / plain - 1) == pytest.approx(-0.0333, abs=0.0001)


@pytest.mark.parametrize("offset", [150e-6, -150e-6])
def test_offset_adds(offset):
    plain = terms.held_output(LEVELS, np.zeros(17), parameters())
    shifted = terms.held_output(LEVELS, np.zeros(17), parameters(offset=offset))
    assert list(shifted - plain) == pytest.approx([offset] * 17, rel=1e-3, abs=0)


@pytest.mark.parametrize("offset", [150e-6, -150e-6])
def test_zero_input_gives_the_measured_offset(offset):
    """zero.sp measures the held output at zero input; the model must give it back."""
    assert terms.held_output(0.0, 0.0, parameters(offset=offset)) == pytest.approx(offset, rel=1e-9, abs=0)


def test_ota_curve_with_a_cubic():
    """G(v) = v/A0 + k v^3 with k/beta = 2 mV/V^3: the residual of fit.split, as in test_fit.py."""
    k = 2e-3 * BETA
    vout = np.linspace(-0.72, 0.72, 14401)
    params = parameters(ota_vout=vout, ota_vin=vout / A0 + k * vout ** 3)
    held = terms.held_output(LEVELS, np.zeros(17), params)

    # exact: (k/beta) y^3 + (1 + 1/(A0 beta)) y - x = 0, one real root
    eps = 1 / (A0 * BETA)
    exact = [min(np.roots([k / BETA, 0, 1 + eps, -x]), key=lambda r: abs(r.imag)).real for x in LEVELS]
    assert list(held) == pytest.approx(exact, rel=1e-8, abs=1e-12)

    # first order: the line takes c S4/S2 of the cubic c x^3, c = -(k/beta) / (1 + eps)^4
    c = -(k / BETA) / (1 + eps) ** 4
    s2, s4 = np.sum(LEVELS ** 2), np.sum(LEVELS ** 4)
    residual = c * (LEVELS ** 3 - LEVELS * s4 / s2)
    split = fit.split(LEVELS, held)
    assert list(split.residual) == pytest.approx(list(residual), abs=2e-6)
    assert split.worst == pytest.approx(141.75e-6, rel=2e-2, abs=0)
    assert split.residual[-1] < 0 < split.residual[0]


def test_output_outside_the_ota_sweep():
    with pytest.raises(ValueError, match="outside the OTA sweep"):
        terms.held_output(0.75, 0.0, parameters())


# readers

def write(path, text):
    path.write_text(text)
    return path


TABLE = (" frequency           loop_re             loop_im            \n"
         " 1.000000000000e+01  5.1e+03            -3.1e+01            \n"
         " 2.000000000000e+01  5.0e+03            -6.2e+01            \n"
         " 4.000000000000e+01  4.8e+03            -1.2e+02            \n")


def test_read_table(tmp_path):
    scale, columns = measure.read_table(write(tmp_path / "t.txt", TABLE), ["loop_im", "loop_re"])
    assert list(scale) == [10.0, 20.0, 40.0]
    assert list(columns["loop_re"]) == [5.1e3, 5.0e3, 4.8e3]
    assert list(columns["loop_im"]) == [-31.0, -62.0, -120.0]


@pytest.mark.parametrize("text, names, least_rows, message", [
    (TABLE, ["loop_re", "ota_re"], 2, "no column ota_re"),
    (TABLE.replace("5.0e+03", "5.0e+0x"), ["loop_re"], 2, "not a number"),
    (TABLE.replace("5.0e+03", "nan"), ["loop_re"], 2, "not a finite number"),
    (TABLE.replace("-6.2e+01", ""), ["loop_re"], 2, "2 fields, expected 3"),
    (TABLE.replace("-6.2e+01", "-6.2e+01 4.8e+03"), ["loop_re"], 2, "4 fields, expected 3"),
    (TABLE, ["loop_re"], 4, "3 rows, expected at least 4"),
    ("", ["loop_re"], 2, "empty"),
])
def test_read_table_refuses(tmp_path, text, names, least_rows, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(write(tmp_path / "t.txt", text), names, least_rows)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such output"):
        measure.read_table(tmp_path / "absent.txt", ["loop_re"])


# the ron bench's track table: a pi network of known parts at each level

TONE_HZ, TONE_V = 10e6, 20e-3
CYCLES, POINTS = 5, 50
C_EDGE = 60e-15                 # switch capacitance at each end
R_S3 = 5e3


def track_window(level, ron, c_s, start):
    """One window of the table: INP = level + tone, Ron to BPP, C_EDGE at both ends, Cs and S3 to VCMI."""
    omega = 2 * math.pi * TONE_HZ
    time = start + np.arange(CYCLES * POINTS) / (TONE_HZ * POINTS)
    y_s = 1 / (R_S3 + 1 / (1j * omega * c_s))
    v_in = TONE_V + 0j
    v_bp = v_in / (1 + ron * (1j * omega * C_EDGE + y_s))
    i_s3 = v_bp * y_s
    i_in = (v_in - v_bp) / ron + 1j * omega * C_EDGE * v_in
    wave = {name: (phasor * np.exp(1j * omega * time)).real
            for name, phasor in (("v_in", v_in), ("v_bp", v_bp), ("v_sum", i_s3 * R_S3),
                                 ("i_in", i_in), ("i_s3", i_s3))}
    wave["v_in"] += level
    wave["v_bp"] += level
    wave["v_sum"] += 0.45
    return time, wave


TRACK_NAMES = ["level", "tone_hz", "v_in", "v_bp", "v_sum", "i_in", "i_s3"]
TRACK_LEVELS = np.round(0.45 + 0.025 * np.arange(37), 6)


def track_ron(level):
    return 60 + 400 * (level - 0.9) ** 2


def track_cs(level):
    return 3.4e-12 + 0.1e-12 * (level - 0.9)


def track_table(path, levels=TRACK_LEVELS, change=None):
    """The table as wrdata writes it; change(column name, level index, values) may spoil it."""
    rows = []
    for k, level in enumerate(levels):
        time, wave = track_window(level, track_ron(level), track_cs(level), (k + 2) * 2e-6 - 0.51e-6)
        columns = {"level": np.full(time.size, level), "tone_hz": np.full(time.size, TONE_HZ), **wave}
        if change:
            for name in TRACK_NAMES:
                columns[name] = change(name, k, columns[name])
        rows.append(np.column_stack([time] + [columns[name] for name in TRACK_NAMES]))
    table = np.vstack(rows)
    lines = [" time " + " ".join(TRACK_NAMES)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_track_sweep_of_a_known_network(tmp_path):
    level, ron, c_track, c_s = measure.track_sweep(track_table(tmp_path / "ron_track.txt"))
    assert list(level) == pytest.approx(list(TRACK_LEVELS), abs=1e-12)
    assert list(ron) == pytest.approx(list(track_ron(level)), rel=1e-4, abs=0)
    assert list(c_s) == pytest.approx(list(track_cs(level)), rel=1e-6, abs=0)
    # the end at BPP charges up to 1.5 % less than its own value, behind Ron
    assert list(c_track) == pytest.approx(list(track_cs(level) + 2 * C_EDGE), rel=5e-4, abs=0)


def test_track_sweep_sees_a_factor_of_two(tmp_path):
    """Currents read at half their value: every figure moves far beyond the tolerance above."""
    half = track_table(tmp_path / "ron_track.txt",
                       change=lambda name, k, values: values / 2 if name.startswith("i_") else values)
    level, ron, c_track, c_s = measure.track_sweep(half)
    assert list(ron) == pytest.approx(list(2 * track_ron(level)), rel=1e-4, abs=0)
    assert list(c_s) == pytest.approx(list(track_cs(level) / 2), rel=1e-6, abs=0)


@pytest.mark.parametrize("column", ["i_s3", "i_in", "v_bp"])
def test_track_sweep_refuses_a_swapped_sign(tmp_path, column):
    def swap(name, k, values):
        if name != column:
            return values
        dc = 0.0 if name.startswith("i_") else TRACK_LEVELS[k]
        return 2 * dc - values
    with pytest.raises(measure.MeasureError, match="not positive|below Cs"):
        measure.track_sweep(track_table(tmp_path / "ron_track.txt", change=swap))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" i_s3", " i_s4"), "no column i_s3"),
    (lambda text: text.replace(text.splitlines()[300].split()[3], "0.9x", 1), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:-90]) + "\n", "tone cycles"),
    (lambda text: "\n".join(text.splitlines()[:1 + 4 * 250]) + "\n", "4 levels, expected at least 30"),
    (lambda text: "", "empty"),
])
def test_track_sweep_refuses_a_garbled_table(tmp_path, edit, message):
    path = track_table(tmp_path / "ron_track.txt")
    path.write_text(edit(path.read_text()))
    with pytest.raises(measure.MeasureError, match=message):
        measure.track_sweep(path, least_levels=30)


@pytest.mark.parametrize("change, message", [
    (lambda name, k, values: values + (1e-3 * np.arange(values.size) / values.size
                                       if name == "level" and k == 5 else 0), "level moves"),
    (lambda name, k, values: (TRACK_LEVELS[36 - k] + 0 * values) if name == "level" else values,
     "not rising"),
    (lambda name, k, values: values * 1.1 if name == "tone_hz" else values, "tone cycles"),
    (lambda name, k, values: 0 * values + (TRACK_LEVELS[k] if name in ("level", "v_in", "v_bp") else 0)
     if name != "tone_hz" and name != "v_sum" else values, "no tone"),
])
def test_track_sweep_refuses_a_wrong_window(tmp_path, change, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.track_sweep(track_table(tmp_path / "ron_track.txt", change=change))


def test_track_sweep_missing_table(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such output"):
        measure.track_sweep(tmp_path / "ron_track.txt")


# the ron bench's post script

AC_TABLE = (" s2_level ron_s2 ron_s4\n"
            + "".join(f" {0.6 + 0.05 * k:.12e} {1500 + 100 * k:.12e} {22000:.12e}\n" for k in range(13)))


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "model" / "ron.py"), str(folder)],
                          capture_output=True, text=True)


def test_ron_post(tmp_path):
    track_table(tmp_path / "ron_track.txt")
    write(tmp_path / "ron_ac.txt", AC_TABLE)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    band = TRACK_LEVELS[(TRACK_LEVELS >= 0.6) & (TRACK_LEVELS <= 1.2)]
    assert int(figures["ron_points"]) == 25
    assert float(figures["ron_mean_ohm"]) == pytest.approx(np.mean(track_ron(band)), rel=1e-4)
    assert float(figures["ron_max_ohm"]) == pytest.approx(60 + 400 * 0.09, rel=1e-4)
    assert float(figures["ron_var_ohm"]) == pytest.approx(400 * 0.09, rel=1e-3)
    assert float(figures["ron_s2_ohm"]) == pytest.approx(1500 + 600, rel=1e-6)
    assert float(figures["ron_s2_max_ohm"]) == pytest.approx(1500 + 1200, rel=1e-6)
    assert float(figures["ron_s4_ohm"]) == pytest.approx(22000, rel=1e-6)
    assert "level 0.450 V: Ron" in done.stdout


@pytest.mark.parametrize("missing", ["ron_track.txt", "ron_ac.txt"])
def test_ron_post_without_a_table(tmp_path, missing):
    track_table(tmp_path / "ron_track.txt")
    write(tmp_path / "ron_ac.txt", AC_TABLE)
    (tmp_path / missing).unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert not re.search(r"^\s*\w+ = \S+\s*$", done.stdout, re.MULTILINE)
    assert "no figure" in done.stderr


LOG = "vocm = 9.0550995996e-01\nsat_margin_mv = 7.4505717800e+01\nheld_uv[0] = -1.25e+01\n"


def test_printed_once():
    assert measure.printed_once(LOG, "sat_margin_mv") == pytest.approx(74.5057178, rel=1e-12, abs=0)
    assert measure.printed_once(LOG, "held_uv[0]") == -12.5


@pytest.mark.parametrize("log, name, message", [
    (LOG, "cm_drift_mv", "printed 0 times"),
    (LOG, "margin_mv", "printed 0 times"),
    (LOG + "sat_margin_mv = 7.4e+01\n", "sat_margin_mv", "printed 2 times"),
    (LOG.replace("7.4505717800e+01", "7.45057x17800e+01"), "sat_margin_mv", "printed as"),
    (LOG.replace("7.4505717800e+01", "nan"), "sat_margin_mv", "printed as"),
])
def test_printed_once_refuses(log, name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.printed_once(log, name)


def test_sum_coupling():
    same, cross = measure.sum_coupling((CASES / "sampler_coupling.spice").read_text())
    assert same == pytest.approx((80e-15 + 79.9e-15) / 2, rel=1e-12, abs=0)
    assert cross == pytest.approx((10e-15 + 30e-15) / 2, rel=1e-12, abs=0)


def test_sum_coupling_without_the_sampler():
    text = (CASES / "sampler_coupling.spice").read_text().replace("mosh_sampler", "mosh_other")
    with pytest.raises(measure.MeasureError, match="no subcircuit mosh_sampler"):
        measure.sum_coupling(text)


@pytest.mark.parametrize("text, value", [
    ("3.99e-14", 3.99e-14), ("40f", 40e-15), ("0.04p", 0.04e-12), ("40fF", 40e-15),
    ("1.5meg", 1.5e6), ("1.5M", 1.5e-3), ("-2k", -2e3), (".5u", 0.5e-6)])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f", "abc", "1.2.3", "--1", "nan", "inf", "1e999", "4 0f"])
def test_spice_number_refuses(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


# block simulations

ENV_NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]


def corner_env(tmp_path):
    write(tmp_path / "header.spice", "* header\n")
    write(tmp_path / "cells.spice", "* cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def test_corner(tmp_path):
    corner = simulate.Corner(corner_env(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 1.8, 27.0)
    assert corner.folder.is_dir()


@pytest.mark.parametrize("name", ENV_NAMES)
def test_corner_needs_every_variable(tmp_path, name):
    environ = corner_env(tmp_path)
    del environ[name]
    with pytest.raises(simulate.SimulationError, match=f"{name} is not set"):
        simulate.Corner(environ)


def test_corner_needs_its_files(tmp_path):
    environ = corner_env(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(simulate.SimulationError, match="missing"):
        simulate.Corner(environ)


def test_deck_text(tmp_path):
    corner = simulate.Corner(corner_env(tmp_path))
    deck = write(tmp_path / "deck.sp", "TITLE LINE\n* include\n.include benches/sar_load.spice\n"
                 "* absolute\n.include /abs/lib.spice\nR1 A 0 1k\n.end\n")
    lines = simulate.deck_text(deck, corner).splitlines()
    assert lines == ["TITLE LINE",
                     f".include {tmp_path / 'header.spice'}",
                     f".include {tmp_path / 'cells.spice'}",
                     "* include",
                     f".include {ROOT / 'benches' / 'sar_load.spice'}",
                     "* absolute",
                     ".include /abs/lib.spice",
                     "R1 A 0 1k",
                     ".end"]


def test_empty_deck(tmp_path):
    corner = simulate.Corner(corner_env(tmp_path))
    with pytest.raises(simulate.SimulationError, match="empty deck"):
        simulate.deck_text(write(tmp_path / "deck.sp", ""), corner)


def fake_run(tmp_path, monkeypatch, script, outputs=()):
    """simulate.run with a shell script as ngspice, first on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = write(tools / "ngspice", "#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    corner = simulate.Corner(corner_env(tmp_path))
    deck = write(tmp_path / "deck.sp", "TITLE\nR1 A 0 1k\n.end\n")
    return corner, lambda: simulate.run(deck, corner, outputs)


def test_run(tmp_path, monkeypatch):
    corner, run = fake_run(tmp_path, monkeypatch, "echo 'value = 1'\necho 1 > out.txt\n", ["out.txt"])
    assert "value = 1" in run()
    assert (corner.folder / "deck.sp").read_text().startswith("TITLE\n.include ")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt: mosh_x'\necho 1 > out.txt\n", "unknown subckt"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\necho 1 > out.txt\n", "Timestep too small"),
    ("echo 'value = 1'\n", "wrote no out.txt"),
    ("echo 1 > out.txt\nexit 3\n", "exited with 3"),
])
def test_run_fails(tmp_path, monkeypatch, script, message):
    _, run = fake_run(tmp_path, monkeypatch, script, ["out.txt"])
    with pytest.raises(simulate.SimulationError, match=message):
        run()


def test_run_ignores_a_stale_output(tmp_path, monkeypatch):
    corner, run = fake_run(tmp_path, monkeypatch, "echo 'value = 1'\n", ["out.txt"])
    write(corner.folder / "out.txt", "1\n")
    with pytest.raises(simulate.SimulationError, match="wrote no out.txt"):
        run()


def test_bench_without_signoff():
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "model"],
                          capture_output=True, text=True, env=environ)
    assert done.returncode != 0
    assert not re.search(r"^\s*\w+ = \S+\s*$", done.stdout, re.MULTILINE)
    assert "no figure" in done.stderr


# the tone's amplitude

@pytest.mark.parametrize("environ, value", [({}, 0.6), ({"SIGNOFF_AMPLITUDE": "0.7"}, 0.7)])
def test_amplitude(environ, value):
    assert bench.amplitude(environ) == value


@pytest.mark.parametrize("text", ["", "0.7V", "-0.6", "0", "nan", "inf"])
def test_amplitude_refuses(text):
    with pytest.raises(ValueError, match="amplitude"):
        bench.amplitude({"SIGNOFF_AMPLITUDE": text})


def test_amplitude_inside_the_ron_table():
    bench.check_span(0.9, TRACK_LEVELS)
    bench.check_span(0.6, TRACK_LEVELS)


@pytest.mark.parametrize("peak", [0.91, 1.0])
def test_amplitude_outside_the_ron_table(peak):
    with pytest.raises(ValueError, match="outside the Ron table"):
        bench.check_span(peak, TRACK_LEVELS)
