#!/usr/bin/env python3
"""Type out the input source of benches/dc.sp: 12 warm-up periods, then 17 DC levels."""

PERIOD_US = 5
WARMUP = [-0.6, 0, 0.6] * 4
LEVELS = [round(-0.6 + 0.075 * j, 4) for j in range(17)]


def main():
    levels = WARMUP + LEVELS
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        points.append(f"{PERIOD_US * k}u {levels[k - 1]}")
        points.append(f"{PERIOD_US * k}.01u {levels[k]}")
    lines, line = [], "Vdiff VD 0 pwl("
    for point in points:
        if len(line) + len(point) > 95:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
