"""Readers of the model's block simulations: tables, printed values, the loop and the netlist."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Simulation output that is missing, garbled or out of range."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value: 3.99e-14, 40f, 1.5meg (a unit after the suffix is ignored)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value = float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def read_table(path, names, least_rows=2):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale (first column) and the named columns as arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a finite number")
        rows.append(row)
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    table = np.array(rows)
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def printed(log, name):
    """Every value that the log prints as 'name = number', in order."""
    values = []
    for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{name} printed as {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} printed as {match.group(1)!r}")
        values.append(value)
    return values


def printed_once(log, name):
    values = printed(log, name)
    if len(values) != 1:
        raise MeasureError(f"{name} printed {len(values)} times, expected once")
    return values[0]


TRACK_FILE = "ron_track.txt"
TRACK_COLUMNS = ["tone_hz", "v_in", "v_bp", "v_sum", "i_in", "i_s3"]

# a window must hold whole tone cycles to this fraction of a cycle
WHOLE_CYCLES = 1e-3


def phasor(time, values, freq):
    """Complex amplitude of the tone: (2/N) sum x e^(-j w t) over N uniform samples of whole cycles."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * freq * time))


def track_windows(time, columns, least_samples=8):
    """Split the track table at its time gaps: one window a level, checked for whole tone cycles."""
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError("track table: time not rising")
    step = np.median(steps)
    starts = np.concatenate(([0], np.nonzero(steps > 1.5 * step)[0] + 1, [time.size]))
    windows = []
    for first, end in zip(starts[:-1], starts[1:]):
        span = slice(first, end)
        count = end - first
        if count < least_samples:
            raise MeasureError(f"track table: a window of {count} samples")
        if np.ptp(np.diff(time[span])) > 1e-6 * step:
            raise MeasureError(f"track table: uneven samples in the window at {time[first]:.6g} s")
        level = columns["level"][span]
        if np.ptp(level) > 1e-9:
            raise MeasureError(f"track table: the level moves in the window at {time[first]:.6g} s")
        freq = columns["tone_hz"][first]
        cycles = count * step * freq
        if not freq > 0 or abs(cycles - round(cycles)) > WHOLE_CYCLES or round(cycles) < 1:
            raise MeasureError(f"track table: {cycles:.4f} tone cycles in the window at {time[first]:.6g} s")
        windows.append((level[0], freq, span))
    return windows


def track_sweep(path, least_levels=5):
    """Level a side, Ron of the input switch, the capacitance the source charges and Cs.

    From the tone in each track window (benches/ron.sp): Ron = Re(2 (V_in - V_bp) / (I_in + I_S3)),
    the switch's own capacitance taking the difference of the two currents, half at each end;
    Cs = Im(I_S3 / (V_bp - V_sum)) / w; C_track = Cs + Im((I_in - I_S3) / V_in) / w, what the
    source charges with SUMx held, as it is by S3 at the signal's frequencies.
    """
    time, columns = read_table(path, ["level", *TRACK_COLUMNS], least_rows=least_levels * 8)
    rows = []
    for level, freq, span in track_windows(time, columns):
        t = time[span]
        v_in, v_bp, v_sum, i_in, i_s3 = (phasor(t, columns[name][span], freq)
                                         for name in TRACK_COLUMNS[1:])
        omega = 2 * np.pi * freq
        if not abs(v_in) > 0 or not abs(v_bp - v_sum) > 0 or not abs(i_in + i_s3) > 0:
            raise MeasureError(f"track table: no tone at {level:.4g} V")
        c_s = (i_s3 / (v_bp - v_sum)).imag / omega
        c_track = c_s + ((i_in - i_s3) / v_in).imag / omega
        ron = (2 * (v_in - v_bp) / (i_in + i_s3)).real
        rows.append([level, ron, c_track, c_s])
    if len(rows) < least_levels:
        raise MeasureError(f"track table: {len(rows)} levels, expected at least {least_levels}")
    level, ron, c_track, c_s = np.array(rows).T
    if np.any(np.diff(level) <= 0):
        raise MeasureError("track table: levels not rising")
    if np.any(ron <= 0) or np.any(c_s <= 0) or np.any(c_track < c_s):
        raise MeasureError("track table: Ron or Cs not positive, or C_track below Cs")
    return level, ron, c_track, c_s


def loop_figures(freq, loop, ota):
    """Crossover, phase margin, beta and A0 of the hold loop from T(f) and A(f).

    T > 1 at the lowest frequency is negative feedback; PM = 180 deg + phase of T where
    |T| falls through one (interpolated in log f); beta = |T| / |A| at the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    ota = np.asarray(ota, dtype=complex)
    if not loop.real[0] > 1:
        raise MeasureError(f"hold loop not negative at {freq[0]:g} Hz (T = {loop[0]:.4g})")
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("hold loop gain does not cross one inside the sweep")
    k = below[0]
    log_f = np.log(freq[k - 1:k + 1])
    log_m = np.log(magnitude[k - 1:k + 1])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    f_cross = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_cross = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return {"f_cross": f_cross,
            "pm_deg": 180 + phase_cross,
            "beta": magnitude[0] / abs(ota[0]),
            "a0": abs(ota[0])}


def subcircuit(text, name):
    """Lines of one .subckt in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, body = False, []
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise MeasureError(f"no subcircuit {name} in the netlist")


def capacitance_between(lines, first, second):
    """Sum of the plain capacitors (C lines) between two nets, either way round."""
    total = 0.0
    pair = {first.lower(), second.lower()}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        if {fields[1].lower(), fields[2].lower()} == pair:
            total += spice_number(fields[3])
    return total


def sum_coupling(netlist_text, cell="mosh_sampler"):
    """SUMx-to-OUTx capacitances of the simulated sampler: same side and cross, each the mean of P and N."""
    lines = subcircuit(netlist_text, cell)
    same = [capacitance_between(lines, "SUMP", "OUTP"), capacitance_between(lines, "SUMN", "OUTN")]
    cross = [capacitance_between(lines, "SUMP", "OUTN"), capacitance_between(lines, "SUMN", "OUTP")]
    return sum(same) / 2, sum(cross) / 2
