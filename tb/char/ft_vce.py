#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ft_vce.py : fT knee voltage from ft_vce.dat
# ---------------------------------------------------------------------------

import sys

REFERENCE_VCE = 1.0
DROP = 0.9


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def interpolate(xs, ys, x):
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            t = (x - xs[i]) / (xs[i + 1] - xs[i])
            return ys[i] + t * (ys[i + 1] - ys[i])
    raise ValueError("%g V is outside the sweep" % x)


def knee(xs, ys, level):
    # Walk down from the reference so a second crossing deep in
    # saturation cannot be picked up.
    start = max(i for i, x in enumerate(xs) if x <= REFERENCE_VCE)
    for i in range(start, 0, -1):
        if ys[i - 1] < level <= ys[i]:
            t = (level - ys[i - 1]) / (ys[i] - ys[i - 1])
            return xs[i - 1] + t * (xs[i] - xs[i - 1])
    return None


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "ft_vce.dat"
    table = read_table(path)
    vce = table["vce_v"]

    print("%-10s %12s %12s %12s" % ("method", "fT(1.0 V)", "0.9 fT", "Vce knee"))
    for column, label in (("ft_10g", "f*h21 10G"), ("ft_unity", "|h21|=1")):
        reference = interpolate(vce, table[column], REFERENCE_VCE)
        level = DROP * reference
        crossing = knee(vce, table[column], level)
        where = "below sweep" if crossing is None else "%.3f V" % crossing
        print("%-10s %8.1f GHz %8.1f GHz %12s" % (label, reference / 1e9, level / 1e9, where))


if __name__ == "__main__":
    main()
