# ----------------------------------------------------------------------------
# test_characterise.py  I/Q error from the image, and the block records
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from frisk import characterise, deck, sideband, spectrum, trim

DEFAULT = characterise.DEFAULT


def error(gain_db, phase_deg):
    return 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg))


def stepped_sums(errors, rotation):
    """Sum phasors of both paths per code set, each path with its own rotation.

    I over Q at each code set is errors[codes]; I's image over wanted is rotation and Q's
    the opposite, so the images cancel where I equals Q.
    """
    sums = {}
    for codes, ratio in errors.items():
        wanted_q = 0.05 * cmath.exp(0.3j)
        wanted_i = ratio * wanted_q
        sums[codes] = (wanted_i + wanted_q, rotation * (wanted_i - wanted_q), 0.001)
    return sums


KNOWN = {DEFAULT: error(0.12, -0.8), (0, 8): error(1.32, -0.5), (15, 8): error(-1.08, -1.1),
         (8, 0): error(0.15, 4.7), (8, 15): error(0.10, -6.1)}


# ============================================================================
# Split of the image
# ============================================================================

@pytest.mark.parametrize("angle", [72.0, -95.0])
def test_the_split_reads_back_gain_and_phase_steps(angle):
    rotation = 0.87 * cmath.exp(1j * math.radians(angle))
    found = characterise.iq_errors(stepped_sums(KNOWN, rotation), rotation)
    for codes, value in KNOWN.items():
        moved = found[codes] / found[DEFAULT]
        known = value / KNOWN[DEFAULT]
        assert spectrum.db(abs(moved)) == pytest.approx(spectrum.db(abs(known)), abs=1e-9), codes
        assert math.degrees(cmath.phase(moved)) == pytest.approx(math.degrees(cmath.phase(known)), abs=1e-9), codes
    assert spectrum.db(abs(found[DEFAULT])) == pytest.approx(0.12, abs=1e-9)
    assert math.degrees(cmath.phase(found[DEFAULT])) == pytest.approx(-0.8, abs=1e-9)


def i_phase_per_gain_code(errors):
    """The cross term as the trim bench reads it, over codes 0 to 8 and 8 to 15."""
    phase = {code: math.degrees(cmath.phase(errors[(code, 8)])) for code in (0, 8, 15)}
    return trim.largest_slope(phase)


@pytest.mark.parametrize("wrong", [5.0, -5.0])
def test_a_rotation_wrong_by_five_degrees_breaks_the_cross_term_budget(wrong):
    # gain steps with no phase at all, so the true cross term is zero
    errors = {DEFAULT: error(0.0, 0.0), (0, 8): error(1.3, 0.0), (15, 8): error(-1.2, 0.0)}
    rotation = 0.9 * cmath.exp(1j * math.radians(80))
    sums = stepped_sums(errors, rotation)
    right = characterise.iq_errors(sums, rotation)
    off = characterise.iq_errors(sums, rotation * cmath.exp(1j * math.radians(wrong)))
    assert i_phase_per_gain_code(right) < 1e-9
    assert i_phase_per_gain_code(off) > 0.04


@pytest.mark.parametrize("angle", [40.0, -120.0])
def test_the_gain_steps_give_the_rotation_of_i(angle):
    rotation = 0.8 * cmath.exp(1j * math.radians(angle))
    sums = stepped_sums({codes: KNOWN[codes] for codes in characterise.GAIN_STEPS}, rotation)
    found = characterise.rotation_from_gain_steps(sums)
    assert abs(found / rotation - 1) < 1e-9


def test_no_rotation_fails():
    with pytest.raises(spectrum.MeasurementError):
        characterise.image_error(0.1, 0)


# ============================================================================
# Agreement codes
# ============================================================================

def test_no_agreement_candidate_is_a_code_set_of_the_stepped_run():
    assert sideband.AGREEMENT_CANDIDATES
    assert not set(sideband.AGREEMENT_CANDIDATES) & set(characterise.STEPS)
    assert not set(sideband.AGREEMENT_CANDIDATES) & set(characterise.GAIN_STEPS)


# ============================================================================
# Records that must fail
# ============================================================================

def write_stepped(folder, gate_level=0.3, columns=4, third_band=True):
    point = deck.TRIM_POINT
    start, length = characterise.step_windows(len(characterise.STEPS))[-1]
    time = np.arange(0, start + length + 1e-11, 1e-12)
    wanted = np.sin(2 * np.pi * (point["flo"] - point["fif"]) * time)
    image = 0.01 * np.sin(2 * np.pi * (point["flo"] + point["fif"]) * time)
    third = 0.1 * np.sin(2 * np.pi * (3 * point["flo"] + point["fif"]) * time) if third_band else 0 * time
    gate_i = gate_level * np.sin(2 * np.pi * point["flo"] * time)
    gate_q = gate_level * np.sin(2 * np.pi * point["flo"] * time - math.pi / 2)
    waves = [wanted + image, 0.1 * (wanted + image + third), gate_i, gate_q][:columns]
    np.savetxt(folder / "stepped.txt", np.column_stack([value for wave in waves for value in (time, wave)]))


def test_a_stepped_record_reads_its_gates_in_quadrature(tmp_path):
    write_stepped(tmp_path)
    found = characterise.read_stepped(tmp_path)
    assert math.degrees(cmath.phase(found["gates"])) == pytest.approx(-90, abs=0.01)
    assert found["untrimmed"]["rejection_db"] == pytest.approx(40, abs=0.05)
    for rejection in found["outputs"].values():
        assert rejection == pytest.approx(40, abs=0.05)
    assert found["third_db"] == pytest.approx(-20, abs=0.01)


def test_a_stepped_record_without_the_third_harmonic_band_fails(tmp_path):
    write_stepped(tmp_path, third_band=False)
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_stepped(tmp_path)


def test_a_missing_stepped_record_fails(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_stepped(tmp_path)


def test_a_stepped_record_without_its_gates_fails(tmp_path):
    write_stepped(tmp_path, columns=2)
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_stepped(tmp_path)


def test_a_garbled_stepped_record_fails(tmp_path):
    write_stepped(tmp_path)
    path = tmp_path / "stepped.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_stepped(tmp_path)


def test_dead_gates_fail(tmp_path):
    write_stepped(tmp_path, gate_level=0.0)
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_stepped(tmp_path)


def ac_values(temp=27.0, vdd=2.5):
    values = {}
    for condition in characterise.conditions(temp, vdd):
        name = characterise.label(condition)
        for code in range(16):
            values[f"gain_{name}_{code}_re"], values[f"gain_{name}_{code}_im"] = 0.4 - 0.01 * code, -0.02
        for path in ("i", "q"):
            for index in range(len(characterise.AC_FREQS)):
                values[f"ac_{name}_{path}_{index}_re"], values[f"ac_{name}_{path}_{index}_im"] = 2.0, -1.0
    for code in range(16):
        for freq in characterise.PHASE_FREQS:
            key = f"phase_{code}_{freq / 1e9:g}".replace(".", "p")
            values[f"{key}_re"], values[f"{key}_im"] = 0.7, -0.3 - 0.01 * code
    return values


def test_a_whole_ac_record_reads_every_law():
    laws = characterise.read_ac(ac_values(-40.0, 2.375), -40.0, 2.375)
    assert set(laws) == {characterise.TRIM_CONDITION, (-40.0, 2.375)}
    assert len(laws[characterise.TRIM_CONDITION]["phase"][9.6e9]) == 16


@pytest.mark.parametrize("missing", ["gain_trim_11_im", "phase_7_9p6_re", "ac_trim_q_3_re"])
def test_an_ac_record_with_a_missing_reading_fails(missing):
    values = ac_values()
    del values[missing]
    with pytest.raises(deck.DeckError):
        characterise.read_ac(values, 27.0, 2.5)


@pytest.mark.parametrize("bad", [math.nan, 0.0])
def test_an_ac_record_with_a_dead_reading_fails(bad):
    values = ac_values()
    values["phase_3_11_re"], values["phase_3_11_im"] = bad, 0.0
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_ac(values, 27.0, 2.5)
