# ----------------------------------------------------------------------------
# tester_quadratic.py  Stand-in tester with a quadratic power bowl
# ----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--phase", type=float, required=True)
    parser.add_argument("codes")
    parser.add_argument("log")
    args = parser.parse_args()

    lines = ["# GTRIM PTRIM POWER_DBM"]
    for line in Path(args.codes).read_text().splitlines():
        gtrim, ptrim = (int(field) for field in line.split())
        distance = (gtrim - args.gain) ** 2 + (ptrim - args.phase) ** 2
        lines.append(f"{gtrim} {ptrim} {10 * math.log10(distance + 0.01) - 60:.3f}")
    Path(args.log).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
