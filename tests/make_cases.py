#!/usr/bin/env python3
"""Type out the pairs files in tests/cases/ that tests/test_fit.py feeds to model/fit.py."""

from pathlib import Path

CASES = Path(__file__).parent / "cases"
LEVELS = [-0.6 + 0.075 * k for k in range(17)]

# line plus cubic: 0.5 mV offset, gain 0.9995, 2 mV/V^3 of cubic (432 uV at the ends)
OFFSET, GAIN, CUBIC = 0.5e-3, 0.9995, 2e-3


def write(name, rows):
    lines = [" ".join(f"{value: .12e}" for value in row) for row in rows]
    (CASES / name).write_text("\n".join(lines) + "\n")


def main():
    CASES.mkdir(exist_ok=True)
    cubic = [(x, OFFSET + GAIN * x + CUBIC * x**3) for x in LEVELS]
    write("line_cubic.txt", cubic)
    write("wrong_sign.txt", [(x, -x) for x in LEVELS])
    write("short.txt", cubic[:16])
    write("repeated.txt", cubic[:8] + [cubic[7]] + cubic[9:])

    # a held value with a letter in it, and a line where two numbers ran together
    rows = [" ".join(f"{value: .12e}" for value in row) for row in cubic]
    nonnumeric = rows.copy()
    nonnumeric[5] = nonnumeric[5].replace("e-01", "x-01", 1)
    (CASES / "nonnumeric.txt").write_text("\n".join(nonnumeric) + "\n")
    garbled = rows.copy()
    garbled[3] = garbled[3] + " " + rows[4].split()[0]
    (CASES / "garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
