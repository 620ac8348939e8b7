# ----------------------------------------------------------------------------
# spectrum.py  Tone powers from simulated waveforms
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLE_STEP = 0.5e-12
SETTLE_LIMIT_DB = 1.0
# A decaying offset matters only where it could move the LO leakage verdict of -30 dBc.
# Below this floor in both halves, a 3 ns half window is limited by intermodulation
# products a few hundred MHz from the LO, so the halves are not compared.
SETTLE_FLOOR_DBC = -40.0
# Mixing products that may stand near the LO: m f_LO + n f_IF up to these orders.
LO_ORDER = 3
IF_ORDER = 14
NEAR_SPAN = 3.0e9


class MeasurementError(Exception):
    pass


class SettlingError(MeasurementError):
    pass


# ============================================================================
# Waveform files
# ============================================================================

def read_wave(path, vectors=1):
    """Read an ngspice wrdata file: per line, a time and value pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line") from None
        if len(fields) != 2 * vectors:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
        rows.append(fields)
    if len(rows) < 16:
        raise MeasurementError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], step > 0))
    return time[keep], data[keep][:, 1::2].T


# ============================================================================
# Known-tone fit
# ============================================================================

def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / (count - 1)
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def tones(time, value, start, length, freqs, window="rect", known=()):
    """Complex peak amplitudes of the known tones freqs over [start, start + length).

    A weighted least-squares fit with a constant term, so that tones closer than the window's
    main lobe are still separated when all of them are listed. Tones in known, as
    (frequency, complex amplitude) pairs, are subtracted first and held.
    """
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise MeasurementError(
            f"window {start:.4g}..{start + length:.4g} s outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    count = int(round(length / SAMPLE_STEP))
    grid = start + np.arange(count) * (length / count)
    # cubic, because linear interpolation of the wanted tone leaves products near -70 dBc
    samples = CubicSpline(time, value)(grid)
    for freq, amplitude in known:
        samples = samples - np.real(amplitude * np.exp(2j * np.pi * freq * grid))
    if window == "rect":
        weight = np.ones(count)
    elif window == "bh":
        weight = blackman_harris(count)
    else:
        raise ValueError(f"unknown window {window}")
    freqs = np.asarray(freqs, dtype=float)
    basis = [np.ones(count)]
    for freq in freqs:
        basis += [np.cos(2 * np.pi * freq * grid), np.sin(2 * np.pi * freq * grid)]
    basis = np.array(basis).T
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    return solution[1::2] - 1j * solution[2::2]


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def is_coherent(length, freqs, tolerance=1e-6):
    return all(abs(length * f - round(length * f)) < tolerance * max(1.0, length * f) for f in freqs)


# ============================================================================
# Sideband measurement
# ============================================================================

def near_tones(f_lo, f_if, span=NEAR_SPAN):
    """Mixing products within span of the LO, coincident ones once.

    The limiter's products stand as close as 150 MHz to the LO at the band points (for
    example 2 f_LO - 6 f_IF), inside any short window's main lobe, so they are fitted along
    with the three measured tones rather than left to leak into them.
    """
    found = {}
    for m in range(LO_ORDER + 1):
        for n in range(-IF_ORDER, IF_ORDER + 1):
            freq = m * f_lo + n * f_if
            if freq > 0 and abs(freq - f_lo) <= span:
                found.setdefault(round(freq, -3), freq)
    return sorted(found.values())


def sideband(time, value, f_lo, f_if, start, length, coherent):
    """Wanted, unwanted and LO tones at a limiter output, with the settling check."""
    family = near_tones(f_lo, f_if)
    window = "rect" if coherent else "bh"
    if coherent and not is_coherent(length / 2, family):
        raise MeasurementError("coherent record whose halves hold no whole number of periods")

    whole = dict(zip((round(f, -3) for f in family), tones(time, value, start, length, family, window)))

    def at(freq):
        return abs(whole[round(freq, -3)])

    wanted, unwanted, lo = at(f_lo - f_if), at(f_lo + f_if), at(f_lo)
    if wanted <= 0:
        raise MeasurementError("no wanted tone")

    # Each half refits the LO tone alone, with every other tone held at its whole-window
    # value, because products 150 MHz from the LO cannot be separated in half a window.
    held = [(f, whole[round(f, -3)]) for f in family if round(f, -3) != round(f_lo, -3)]
    first, second = (abs(tones(time, value, begin, length / 2, [f_lo], window, held)[0])
                     for begin in (start, start + length / 2))
    if first <= 0 or second <= 0:
        raise MeasurementError("no LO tone in one half of the window")
    settle = db(second / first)
    louder = max(first, second) / wanted
    if db(louder) > SETTLE_FLOOR_DBC and abs(settle) > SETTLE_LIMIT_DB:
        raise SettlingError(f"LO tone moves {settle:.2f} dB between the halves of the window")
    return {
        "wanted_mv": 1e3 * wanted,
        "unwanted_mv": 1e3 * unwanted,
        "lo_mv": 1e3 * lo,
        "rejection_db": db(wanted / unwanted),
        "lo_dbc": db(lo / wanted),
        "settle_db": settle,
    }


def worst(points):
    """Worst rejection (lowest) and worst LO leakage (highest) over several measurements."""
    if not points:
        raise MeasurementError("no measurement to take a worst of")
    return {
        "rejection_db": min(p["rejection_db"] for p in points),
        "lo_dbc": max(p["lo_dbc"] for p in points),
    }


# ============================================================================
# I/Q error from single-path phasors
# ============================================================================

def iq_error(i_phasor, q_phasor):
    """Gain (dB) and phase (degrees) of the I contribution relative to the Q one at the sum."""
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise MeasurementError("a path gave no wanted tone")
    ratio = i_phasor / q_phasor
    return db(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


def rejection_db(gain_db, phase_deg):
    """Image rejection of a quadrature pair with the given gain and phase error."""
    g = 10 ** (gain_db / 20)
    c = math.cos(math.radians(phase_deg))
    below = 1 - 2 * g * c + g * g
    return math.inf if below <= 0 else 10 * math.log10((1 + 2 * g * c + g * g) / below)
