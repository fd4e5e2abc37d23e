#!/usr/bin/env python3
"""SNDR of a coherently sampled sine, from its held samples."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the specification's test tone: 1024 coherent samples, 487 cycles, 200 kS/s
SAMPLES = 1024
CYCLES = 487
SAMPLE_RATE = 200e3


class SpectrumError(ValueError):
    """Samples that give no spectrum."""


@dataclass
class Spectrum:
    signal_bin: int
    signal_rms: float
    noise_distortion_rms: float  # every bin but DC and the signal
    sndr_db: float
    harmonics_dbc: dict          # order -> level of its folded bin, dBc
    thd_db: float                # harmonics 2 to 9, against the signal


def tone_frequency(samples=SAMPLES, cycles=CYCLES, sample_rate=SAMPLE_RATE):
    """Coherent tone: cycles/samples of the sample rate, cycles and samples coprime."""
    if math.gcd(samples, cycles) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples repeat a shorter record")
    return cycles / samples * sample_rate


def folded_bin(order, signal_bin, samples):
    """Bin that the harmonic of this order aliases to, in 0..samples/2."""
    bin_ = (order * signal_bin) % samples
    return min(bin_, samples - bin_)


def bin_power(samples):
    """Mean-square value carried by each bin 0..N/2 of a real record (sums to its mean square)."""
    values = np.asarray(samples, dtype=float)
    count = values.size
    spectrum = np.fft.rfft(values)
    power = np.abs(spectrum) ** 2 / count ** 2
    # the other half of a real record's spectrum mirrors bins 1..N/2-1
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def analyse(samples, signal_bin):
    """Split a coherent record into its tone, DC and the rest (noise and distortion)."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise SpectrumError(f"{values.size} samples: too few for a spectrum")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a sample is not a finite number")
    count = values.size
    if not 0 < signal_bin < count / 2:
        raise SpectrumError(f"signal bin {signal_bin} is outside 1..{count // 2 - 1}")
    if math.gcd(count, signal_bin) != 1:
        raise SpectrumError(f"bin {signal_bin} of {count} samples is not coherent")

    power = bin_power(values)
    signal = power[signal_bin]
    rest = np.sum(power[1:]) - signal
    if signal <= 0:
        raise SpectrumError("no tone in the signal bin")
    if rest <= 0:
        raise SpectrumError("nothing but the tone: the SNDR is not finite")

    harmonics = {}
    for order in range(2, 10):
        level = power[folded_bin(order, signal_bin, count)]
        harmonics[order] = 10 * math.log10(max(level, 1e-300) / signal)
    distortion = sum(power[folded_bin(order, signal_bin, count)] for order in range(2, 10))
    return Spectrum(signal_bin=signal_bin,
                    signal_rms=math.sqrt(signal),
                    noise_distortion_rms=math.sqrt(rest),
                    sndr_db=10 * math.log10(signal / rest),
                    harmonics_dbc=harmonics,
                    thd_db=10 * math.log10(max(distortion, 1e-300) / signal))


def read_samples(path, count=SAMPLES):
    """Held samples, one number a line ('#' lines are comments); exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no samples file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            value = float(fields[-1])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: not a finite number")
        values.append(value)
    if len(values) != count:
        raise SpectrumError(f"{path}: {len(values)} samples, expected {count}")
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="file of held samples, the last number of each line")
    parser.add_argument("--bin", type=int, default=CYCLES, help="signal bin (cycles in the record)")
    parser.add_argument("--count", type=int, default=SAMPLES)
    parser.add_argument("--name", default="sndr_db", help="name of the printed figure")
    args = parser.parse_args(argv)
    try:
        result = analyse(read_samples(args.samples, args.count), args.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}; no figure", file=sys.stderr)
        return 1
    for order, level in result.harmonics_dbc.items():
        print(f"hd{order}_dbc = {level:.2f}")
    print(f"thd_db = {result.thd_db:.2f}")
    print(f"{args.name} = {result.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
