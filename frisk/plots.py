# ----------------------------------------------------------------------------
# plots.py  Trim curves from a trim bench run folder
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import trim  # noqa: E402


def trim_curves(folder, target):
    phasors = trim.read_phasors(Path(folder), trim.ALL_CODES)
    default = trim.deck.DEFAULT_CODE
    gain = {code: trim.gain_error(phasors, code, default) for code in trim.ALL_CODES}
    phase = {code: trim.phase_error(phasors, default, code) for code in trim.ALL_CODES}
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=110)
    for axis, values, label in ((left, gain, "I/Q gain error (dB)"), (right, phase, "I/Q phase error (deg)")):
        axis.plot(list(values), list(values.values()), "o-", markersize=3)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_xlabel("code")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    left.set_title("GTRIM, read at net sum", fontsize=9)
    right.set_title("PTRIM, read at net sum", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m frisk.plots TRIM_RUN_FOLDER OUTPUT.png")
    trim_curves(sys.argv[1], sys.argv[2])
