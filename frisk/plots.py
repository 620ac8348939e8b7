# ----------------------------------------------------------------------------
# plots.py  Trim, band and spectrum figures from run folders
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

from . import deck, spectrum, trim  # noqa: E402

LIMITS = deck.ROOT / "signoff" / "frisk.limits.toml"
SIZE = (7.5, 3.0)
DPI = 110

POINT = deck.TRIM_POINT
WANTED = POINT["flo"] - POINT["fif"]
UNWANTED = POINT["flo"] + POINT["fif"]
SPECTRUM_WINDOW = 2 / POINT["fif"]
SPECTRUM_SPAN = 40e9
SPECTRUM_FLOOR_DBC = -100.0

CODE_TICKS = [0, 4, 8, 12, 15]
LAW_COLUMNS = ["code", "gain_error_db", "phase_error_deg"]
BAND_COLUMNS = ["flo_hz", "fif_hz", "rejection_db", "source"]
BAND_SOURCES = ("model", "transistors")
CORNER_COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
IF_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown")
LABEL_SIZE = 9
NOTE_SIZE = 7


class PlotError(Exception):
    pass


# ============================================================================
# Locked corners and rows
# ============================================================================

def limits(path=LIMITS):
    """Corner names, sample count and floor of the model_band row."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in table.get("corner", [])]
    rows = {row["name"]: row for row in table.get("spec", [])}
    if not corners or "model_band" not in rows:
        raise PlotError(f"{path}: no corners or no model_band row")
    row = rows["model_band"]
    return corners, int(row["samples"]), float(row["min"])


# ============================================================================
# Readers
# ============================================================================

def require(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def number(path, line, field):
    try:
        value = float(field)
    except ValueError:
        raise PlotError(f"{path}:{line}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: '{field}' is not finite")
    return value


def read_table(path, columns):
    """Rows of a CSV file whose header must be exactly columns."""
    path = require(path)
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [field.strip() for field in rows[0]] != columns:
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    body = []
    for line, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(columns):
            raise PlotError(f"{path}:{line}: {len(row)} fields, expected {len(columns)}")
        body.append((line, [field.strip() for field in row]))
    if not body:
        raise PlotError(f"{path}: no rows")
    return body


def read_law(path):
    """Codes 0 to 15 with the model's gain (dB) and phase (deg) error."""
    codes, gain, phase = [], [], []
    for line, (code, gain_db, phase_deg) in read_table(path, LAW_COLUMNS):
        if not code.isdigit():
            raise PlotError(f"{path}:{line}: code '{code}' is not a whole number")
        codes.append(int(code))
        gain.append(number(path, line, gain_db))
        phase.append(number(path, line, phase_deg))
    if codes != trim.ALL_CODES:
        raise PlotError(f"{path}: codes {codes}, expected 0 to 15 in order")
    return codes, gain, phase


def read_band(path):
    """Rows of band.csv as (LO Hz, IF Hz, rejection dB, source)."""
    rows = []
    for line, (flo, fif, rejection, source) in read_table(path, BAND_COLUMNS):
        if source not in BAND_SOURCES:
            raise PlotError(f"{path}:{line}: source '{source}' is neither model nor transistors")
        rows.append((number(path, line, flo), number(path, line, fif), number(path, line, rejection), source))
    if not any(row[3] == "transistors" for row in rows):
        raise PlotError(f"{path}: no transistors rows")
    return rows


def read_figures(path, names):
    """Figures printed as 'name = value' lines in a bench's command log."""
    path = require(path)
    found = {}
    for line in path.read_text().splitlines():
        match = deck.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


# ============================================================================
# Output spectrum
# ============================================================================

def output_spectrum(time, value, start=deck.WINDOW_START, length=SPECTRUM_WINDOW):
    """Peak amplitude per bin of a coherent rectangular window, resampled uniformly."""
    if not spectrum.is_coherent(length, [WANTED, UNWANTED, POINT["flo"]]):
        raise PlotError("the window holds no whole number of periods of the tones")
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise PlotError(f"window {start:.4g}..{start + length:.4g} s outside the record "
                        f"{time[0]:.4g}..{time[-1]:.4g} s")
    count = int(round(length / spectrum.SAMPLE_STEP))
    step = length / count
    samples = CubicSpline(time, value)(start + np.arange(count) * step)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count
    amplitude[0] /= 2
    return np.fft.rfftfreq(count, step), amplitude


def relative_db(freqs, amplitude, reference=WANTED):
    """Every bin in dB against the bin of the reference tone."""
    bin_width = freqs[1] - freqs[0]
    wanted = amplitude[int(round(reference / bin_width))]
    if wanted <= 0:
        raise PlotError("no wanted tone in the output")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / wanted)


def tone_dbc(freqs, levels, freq):
    return float(levels[int(round(freq / (freqs[1] - freqs[0])))])


# ============================================================================
# Figures
# ============================================================================

def finish(figure, target, run, source):
    footnote(figure, run, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def footnote(figure, run, source):
    figure.text(0.995, 0.01, f"{source}, run {run}", ha="right", va="bottom", fontsize=NOTE_SIZE,
                color="dimgrey")


def trim_curves(folder, target):
    phasors = trim.read_phasors(Path(folder), trim.ALL_CODES)
    default = deck.DEFAULT_CODE
    gain = {code: trim.gain_error(phasors, code, default) for code in trim.ALL_CODES}
    phase = {code: trim.phase_error(phasors, default, code) for code in trim.ALL_CODES}
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, values, label in ((left, gain, "I/Q gain error (dB)"), (right, phase, "I/Q phase error (deg)")):
        axis.plot(list(values), list(values.values()), "o-", markersize=3)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_xlabel("code")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    left.set_title("GTRIM, image tone at net sum", fontsize=LABEL_SIZE)
    right.set_title("PTRIM, image tone at net sum", fontsize=LABEL_SIZE)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def load_trim_corners(run_folder, corners):
    """Model law per corner, and the trim bench's code 8 figures where that bench ran."""
    laws, marks = {}, {}
    for corner in corners:
        laws[corner] = read_law(Path(run_folder) / "model" / corner / "law.csv")
        log = Path(run_folder) / "trim" / corner / "command.log"
        if log.exists():
            marks[corner] = read_figures(log, ["gain_at_default_db", "phase_at_default_deg"])
    return laws, marks


def draw_trim_corners(laws, marks, target, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, (codes, gain, phase) in laws.items():
        colour = CORNER_COLOURS.get(corner)
        left.plot(codes, gain, "-", color=colour, linewidth=1.2, label=corner)
        right.plot(codes, phase, "-", color=colour, linewidth=1.2)
        if corner in marks:
            for axis, value in zip((left, right), marks[corner]):
                axis.plot([deck.DEFAULT_CODE], [value], "o", color=colour, markersize=5, markerfacecolor="none")
    if marks:
        left.plot([], [], "o", color="black", markersize=5, markerfacecolor="none", label="extracted core")
    for axis, label, name in ((left, "I/Q gain error (dB)", "GTRIM"), (right, "I/Q phase error (deg)", "PTRIM")):
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_xlabel(f"{name} code")
        axis.set_xticks(CODE_TICKS)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    left.legend(fontsize=NOTE_SIZE, loc="upper right")
    figure.suptitle("Model fitted at the trim point per process corner, read at net sum", fontsize=LABEL_SIZE)
    finish(figure, target, run, "model lines, extracted-core markers at code 8")


def load_band(run_folder, corners, samples):
    """Per corner, the model rows of sample 1 and the transistor rows of every sample."""
    bands = {}
    for corner in corners:
        model_rows, transistor_rows = [], []
        for sample in range(1, samples + 1):
            path = Path(run_folder) / "sideband" / f"{corner}_sample_{sample}" / "band.csv"
            rows = read_band(path)
            if sample == 1:
                model_rows = [row for row in rows if row[3] == "model"]
                if not model_rows:
                    raise PlotError(f"{path}: no model rows")
            transistor_rows += [row for row in rows if row[3] == "transistors"]
        bands[corner] = (model_rows, transistor_rows)
    return bands


def draw_band(bands, floor, samples, target, run):
    figure, axes = plt.subplots(1, len(bands), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    if_freqs = sorted({row[1] for model_rows, _ in bands.values() for row in model_rows})
    colours = {fif: IF_COLOURS[index % len(IF_COLOURS)] for index, fif in enumerate(if_freqs)}
    for axis, (corner, (model_rows, transistor_rows)) in zip(axes[0], bands.items()):
        for fif in if_freqs:
            line = sorted((flo, rejection) for flo, f, rejection, _ in model_rows if f == fif)
            if line:
                axis.plot([flo / 1e9 for flo, _ in line], [value for _, value in line], "-", color=colours[fif],
                          linewidth=1.2, label=f"IF {fif / 1e9:g} GHz, model")
        for flo, fif, rejection, _ in transistor_rows:
            axis.plot(flo / 1e9, rejection, "x", color=colours.get(fif, "black"), markersize=5)
        axis.plot([], [], "x", color="black", markersize=5, label="extracted core")
        axis.axhline(floor, color="black", linestyle="--", linewidth=0.9, label=f"limit {floor:g} dB")
        axis.set_title(corner, fontsize=LABEL_SIZE)
        axis.set_xlabel("LO (GHz)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("rejection (dB)")
    axes[0][0].legend(fontsize=NOTE_SIZE - 1, loc="lower left")
    figure.suptitle(f"Rejection with the chosen code, model of sample 1, "
                    f"extracted core of samples 1 to {samples}", fontsize=LABEL_SIZE)
    finish(figure, target, run, "model lines, extracted-core crosses")


def load_spectrum(run_folder):
    try:
        time, (output,) = spectrum.read_wave(require(Path(run_folder) / "function" / "tt" / "output.txt"))
    except spectrum.MeasurementError as error:
        raise PlotError(str(error)) from None
    return time, output


def draw_spectrum(time, output, target, run):
    freqs, amplitude = output_spectrum(time, output)
    levels = relative_db(freqs, amplitude)
    shown = freqs <= SPECTRUM_SPAN
    clipped = np.maximum(levels[shown], SPECTRUM_FLOOR_DBC)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.vlines(freqs[shown] / 1e9, SPECTRUM_FLOOR_DBC, clipped, color="grey", linewidth=1.0)
    axis.plot(freqs[shown] / 1e9, clipped, ".", color="grey", markersize=3)
    for name, freq, colour in (("wanted", WANTED, "tab:green"), ("LO", POINT["flo"], "tab:orange"),
                               ("unwanted", UNWANTED, "tab:red")):
        level = tone_dbc(freqs, levels, freq)
        axis.plot(freq / 1e9, max(level, SPECTRUM_FLOOR_DBC), "o", color=colour, markersize=5,
                  label=f"{name}, {freq / 1e9:g} GHz, {level:.1f} dBc")
    axis.set_xlim(0, SPECTRUM_SPAN / 1e9)
    axis.set_ylim(SPECTRUM_FLOOR_DBC, 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBc")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=NOTE_SIZE, loc="upper right")
    axis.set_title(f"Limiter output at the trim point, code 8, tt, "
                   f"{SPECTRUM_WINDOW * 1e9:.3f} ns rectangular window", fontsize=LABEL_SIZE)
    finish(figure, target, run, "extracted core")


def all_figures(run_folder, doc_folder, run=None, limits_path=LIMITS):
    """Every figure of a run's spec folder into doc_folder; all inputs are read before any is drawn."""
    run_folder, doc_folder = Path(run_folder), Path(doc_folder)
    if not run_folder.is_dir():
        raise PlotError(f"{run_folder}: no run folder")
    if not doc_folder.is_dir():
        raise PlotError(f"{doc_folder}: no folder")
    run = run or str(run_folder)
    corners, samples, floor = limits(limits_path)

    laws, marks = load_trim_corners(run_folder, corners)
    bands = load_band(run_folder, corners, samples)
    time, output = load_spectrum(run_folder)

    targets = [doc_folder / name for name in ("trim_corners.png", "band_model.png", "spectrum_tt.png")]
    draw_trim_corners(laws, marks, targets[0], run)
    draw_band(bands, floor, samples, targets[1], run)
    draw_spectrum(time, output, targets[2], run)
    return targets


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frisk.plots", description="FRISK figures from run folders.")
    commands = parser.add_subparsers(dest="command", required=True)
    every = commands.add_parser("all", help="trim_corners.png, band_model.png and spectrum_tt.png")
    every.add_argument("run_folder", type=Path, metavar="RUN_FOLDER", help="a signoff run's spec folder")
    every.add_argument("doc_folder", type=Path, metavar="DOC_FOLDER")
    every.add_argument("--run", metavar="NAME", help="run named on each figure, the folder by default")
    single = commands.add_parser("trim", help="trim curves of one trim bench folder")
    single.add_argument("trim_folder", type=Path, metavar="TRIM_RUN_FOLDER")
    single.add_argument("target", type=Path, metavar="OUTPUT.png")
    args = parser.parse_args(argv)

    try:
        if args.command == "all":
            for target in all_figures(args.run_folder, args.doc_folder, args.run):
                print(target)
        else:
            trim_curves(args.trim_folder, args.target)
            print(args.target)
    except (PlotError, spectrum.MeasurementError) as error:
        print(f"frisk.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
