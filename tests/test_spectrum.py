# ----------------------------------------------------------------------------
# test_spectrum.py  Known-answer tests of the tone measurement
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from frisk import spectrum

TRIM = dict(f_lo=9.6e9, f_if=1.2e9, start=4e-9, length=2 / 1.2e9, coherent=True)
LOW_BAND = dict(f_lo=8.5e9, f_if=1.45e9, start=4e-9, length=6e-9, coherent=False)
HIGH_BAND = dict(f_lo=11e9, f_if=0.95e9, start=4e-9, length=6e-9, coherent=False)


def uneven_time(stop, seed=1):
    # ngspice steps unevenly, so the fit must not assume a grid
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.0e-12, int(stop / 0.6e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def signal(point, wanted=0.3, unwanted=0.003, lo=0.001, lo_decay=None, stop=None):
    f_lo, f_if = point["f_lo"], point["f_if"]
    time = uneven_time(stop or point["start"] + point["length"] + 0.2e-9)
    lo_envelope = lo if lo_decay is None else lo * np.exp(-time / lo_decay)
    value = (wanted * np.cos(2 * np.pi * (f_lo - f_if) * time + 0.3)
             + unwanted * np.cos(2 * np.pi * (f_lo + f_if) * time - 1.1)
             + lo_envelope * np.cos(2 * np.pi * f_lo * time + 2.0)
             + 0.1 * wanted * np.cos(2 * np.pi * 3 * (f_lo - f_if) * time)
             + 0.02 * np.cos(2 * np.pi * (f_lo - 2 * f_if) * time)
             + 0.003 * np.cos(2 * np.pi * (2 * f_lo - 6 * f_if) * time + 0.7)
             + 0.05)
    return time, value


def measure(point, **kwargs):
    time, value = signal(point, **kwargs)
    return spectrum.sideband(time, value, **point)


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("point", [TRIM, LOW_BAND, HIGH_BAND])
def test_known_tones(point):
    result = measure(point)
    assert result["wanted_mv"] == pytest.approx(300, abs=0.5)
    assert result["rejection_db"] == pytest.approx(40.0, abs=0.05)
    assert result["lo_dbc"] == pytest.approx(20 * math.log10(0.001 / 0.3), abs=0.1)


@pytest.mark.parametrize("point", [TRIM, LOW_BAND])
def test_factor_of_two(point):
    base = measure(point)["rejection_db"]
    halved = measure(point, unwanted=0.006)["rejection_db"]
    assert base - halved == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("point", [TRIM, HIGH_BAND])
def test_swapped_sideband(point):
    swapped = measure(point, wanted=0.003, unwanted=0.3)
    assert swapped["rejection_db"] == pytest.approx(-40.0, abs=0.05)


def test_step_of_0p15_db():
    time, low = signal(TRIM)
    _, high = signal(TRIM, wanted=0.3 * 10 ** (0.15 / 20), unwanted=0.003 * 10 ** (0.15 / 20))
    window = dict(start=TRIM["start"], length=TRIM["length"], freqs=[8.4e9, 10.8e9, 9.6e9])
    first = spectrum.tones(time, low, **window)[0]
    second = spectrum.tones(time, high, **window)[0]
    gain, phase = spectrum.iq_error(second, first)
    assert gain == pytest.approx(0.15, abs=0.003)
    assert phase == pytest.approx(0.0, abs=0.01)


def test_phase_sign():
    time = uneven_time(6e-9)
    late = np.cos(2 * np.pi * 8.4e9 * time - math.radians(5))
    early = np.cos(2 * np.pi * 8.4e9 * time)
    window = dict(start=4e-9, length=TRIM["length"], freqs=[8.4e9])
    gain, phase = spectrum.iq_error(spectrum.tones(time, late, **window)[0],
                                    spectrum.tones(time, early, **window)[0])
    assert phase == pytest.approx(-5.0, abs=0.01)


def test_rejection_formula():
    assert spectrum.rejection_db(0.0, 0.0) == math.inf
    assert spectrum.rejection_db(0.5, 0.0) == pytest.approx(30.8, abs=0.1)
    assert spectrum.rejection_db(0.0, 1.0) == pytest.approx(41.2, abs=0.1)


def test_near_tones_hold_the_close_products():
    tones = spectrum.near_tones(8.5e9, 1.45e9)
    for freq in (7.05e9, 8.3e9, 8.5e9, 9.95e9):
        assert min(abs(t - freq) for t in tones) < 1e3
    trim_point = spectrum.near_tones(9.6e9, 1.2e9)
    assert len(trim_point) == len(set(round(t, -3) for t in trim_point))


# ============================================================================
# Worst of the band points
# ============================================================================

def test_worst_in_both_orders():
    a = {"rejection_db": 35.0, "lo_dbc": -45.0}
    b = {"rejection_db": 31.0, "lo_dbc": -50.0}
    for points in ([a, b], [b, a]):
        result = spectrum.worst(points)
        assert result["rejection_db"] == 31.0
        assert result["lo_dbc"] == -45.0


def test_worst_of_nothing():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.worst([])


# ============================================================================
# Settling check
# ============================================================================

@pytest.mark.parametrize("point", [TRIM, LOW_BAND])
def test_decaying_offset_fails(point):
    # -30 dBc when the window opens, decaying with a 3 ns coupling time constant
    with pytest.raises(spectrum.SettlingError):
        measure(point, lo=0.036, lo_decay=3.0e-9)


def test_steady_lo_passes():
    assert abs(measure(LOW_BAND, lo=0.01)["settle_db"]) < 0.1


def test_decay_below_the_floor_is_not_judged():
    # -50 dBc at its start, too small to move the -30 dBc verdict
    result = measure(LOW_BAND, lo=0.3 * 10 ** (-50 / 20), lo_decay=1.0e-9)
    assert result["lo_dbc"] < -50


def test_incoherent_trim_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        measure(dict(TRIM, length=1.1e-9))


# ============================================================================
# Broken input
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wave(tmp_path / "none.txt")


def test_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    lines = [f"{k * 1e-12:.6e} {math.sin(k / 10):.6e}" for k in range(100)]
    lines[50] = "1.0e-11 garbage"
    path.write_text("\n".join(lines))
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wave(path)


def test_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(f"{k * 1e-12:.6e} 0.1 0.2" for k in range(100)))
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_wave(path)


def test_window_outside_record():
    time, value = signal(TRIM, stop=4.5e-9)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sideband(time, value, **TRIM)


def test_round_trip(tmp_path):
    time, value = signal(TRIM)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, value, time, -value]))
    read_time, vectors = spectrum.read_wave(path, vectors=2)
    assert len(read_time) == len(time)
    assert np.allclose(vectors[1], -value)
