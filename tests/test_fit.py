# ----------------------------------------------------------------------------
# test_fit.py  Model fit from block measurements with known answers
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from frisk import characterise, deck, fit, model, sideband, spectrum

DEFAULTS = model.parameters()


def shunt_gain(conductances, code, loss=1.0):
    """Gain of an attenuator node whose bits shunt the given conductances."""
    return loss / (1 + sum(c * b for c, b in zip(conductances, fit.bits(code))))


# ============================================================================
# Gain law
# ============================================================================

def test_conductances_come_back_from_a_shunt_law():
    known = [0.02, 0.045, 0.09, 0.2]
    gain = {code: complex(shunt_gain(known, code), 0) for code in range(16)}
    assert fit.ac_conductances(gain) == pytest.approx(known, rel=1e-9)


def test_bits_in_both_orders_give_their_own_weights():
    # a swapped pair of bits must come back swapped, not sorted
    known = [0.02, 0.09, 0.045, 0.2]
    gain = {code: complex(shunt_gain(known, code), 0) for code in range(16)}
    found = fit.ac_conductances(gain)
    assert found[1] > found[2]


def test_gain_law_takes_the_compression_of_the_transient():
    known = [0.02, 0.04, 0.08, 0.16]
    gain = {code: complex(shunt_gain(known, code), 0) for code in range(16)}
    small = {code: 20 * math.log10(shunt_gain(known, code) / shunt_gain(known, 8)) for code in (0, 8, 15)}
    # the transient shrinks every small-signal dB to 0.8 of itself
    i_alone = {code: 10 ** (0.8 * small[code] / 20) * cmath.exp(0.01j * code) for code in (0, 8, 15)}
    params = dict(DEFAULTS)
    fit.gain_law(params, gain, i_alone)
    assert params["gexp"] == pytest.approx(0.8, abs=1e-9)
    assert params["gcurve"] == pytest.approx(0.0, abs=1e-9)
    assert [params[f"wg{bit}"] for bit in range(4)] == pytest.approx(known)


def test_a_gain_law_that_moves_nothing_fails():
    gain = {code: complex(1, 0) for code in range(16)}
    with pytest.raises(fit.FitError):
        fit.gain_law(dict(DEFAULTS), gain, {0: 1, 8: 1, 15: 1})


# ============================================================================
# Phase law
# ============================================================================

def small_phase_law(known):
    """An .ac law at the trim node whose phase is the known all-pass's, halved."""
    return {freq: {code: cmath.exp(0.5j * math.radians(fit.trim_phase(known, code, freq))) for code in range(16)}
            for freq in characterise.PHASE_FREQS}


def phase_steps(known, scale=2.0, gain_db=(0.0, 0.0)):
    """Q at codes 0, 8 and 15 at full drive, scale times the .ac law's phase."""
    flo = deck.TRIM_POINT["flo"]
    moved = {code: fit.trim_phase(known, code, flo) - fit.trim_phase(known, 8, flo) for code in (0, 8, 15)}
    level = {0: gain_db[0], 8: 0.0, 15: gain_db[1]}
    return {code: 10 ** (level[code] / 20) * cmath.exp(1j * math.radians(0.5 * scale * moved[code] + 3.0))
            for code in (0, 8, 15)}


def test_phase_law_comes_back_from_the_ac_law_at_full_drive():
    known = dict(DEFAULTS, tau_t=15e-12, wp0=0.2e-12, wp1=0.41e-12, wp2=0.79e-12, wp3=1.6e-12)
    params = dict(DEFAULTS)
    found = fit.phase_law(params, small_phase_law(known), phase_steps(known))
    assert found["phase_scale"] == pytest.approx(2.0, rel=1e-3)
    assert found["fit_phase_law_miss_deg"] < 0.05
    for name in ("tau_t", "wp0", "wp1", "wp2", "wp3"):
        assert params[name] == pytest.approx(known[name], rel=0.02), name


def test_phase_law_spreads_the_q_gain_of_the_end_codes_over_the_bits():
    known = dict(DEFAULTS, tau_t=15e-12, wp0=0.2e-12, wp1=0.41e-12, wp2=0.79e-12, wp3=1.6e-12)
    params = dict(DEFAULTS)
    fit.phase_law(params, small_phase_law(known), phase_steps(known, gain_db=(0.07, -0.14)))
    assert params["xp3"] == pytest.approx(-0.07, abs=1e-9)
    assert params["xp0"] + params["xp1"] + params["xp2"] == pytest.approx(-0.14, abs=1e-9)
    assert params["xp2"] == pytest.approx(4 * params["xp0"], rel=1e-9)


def test_a_phase_law_that_moves_nothing_fails():
    flat = {freq: {code: 1 + 0j for code in range(16)} for freq in characterise.PHASE_FREQS}
    with pytest.raises(fit.FitError):
        fit.phase_law(dict(DEFAULTS), flat, {0: 1, 8: 1, 15: 1})


def test_phase_steps_shrink_as_the_trim_delay_grows():
    params = dict(DEFAULTS, tau_t=15e-12, wp0=0.2e-12, wp1=0.4e-12, wp2=0.8e-12, wp3=1.6e-12)
    first = fit.trim_phase(params, 0) - fit.trim_phase(params, 1)
    last = fit.trim_phase(params, 14) - fit.trim_phase(params, 15)
    assert first > last > 0


# ============================================================================
# Frequency shapes
# ============================================================================

def test_if_shape_comes_back_from_a_known_ratio():
    known = dict(DEFAULTS, tau_p_q=36e-12, tau_a_q=14e-12)
    paths = {"i": [1.0 + 0j for _ in characterise.AC_FREQS],
             "q": [fit.if_ratio(known, freq) * 1.05 for freq in characterise.AC_FREQS]}
    params = dict(DEFAULTS)
    fit.if_shape(params, paths)
    assert params["tau_p_q"] == pytest.approx(36e-12, rel=0.02)
    assert params["tau_a_q"] == pytest.approx(14e-12, rel=0.02)


@pytest.mark.parametrize("tau", [3e-12, 9e-12])
def test_lo_shape_comes_back_from_gate_phases(tau):
    known = dict(DEFAULTS, tau_l_q=tau)
    advance = {freq: fit.gate_advance(cmath.exp(1j * math.radians(fit.lo_advance(known, freq) - 90 + 0.3)))
               for freq in characterise.LO_FREQS}
    params = dict(DEFAULTS)
    fit.lo_shape(params, advance)
    assert params["tau_l_q"] == pytest.approx(tau, rel=1e-4)


def test_a_quadrature_slope_beyond_the_all_pass_fails():
    with pytest.raises(fit.FitError):
        fit.lo_shape(dict(DEFAULTS), {8.5e9: 0.0, 11e9: 30.0})


@pytest.mark.parametrize("pcode", [8, 11])
def test_lo_at_corner_moves_the_quadrature_by_the_gates(pcode):
    params = dict(DEFAULTS, tau_t=15e-12, wp0=0.2e-12, wp1=0.4e-12, wp2=0.8e-12, wp3=1.6e-12, theta_q=0.5)
    corner = dict(params, tau_l_q=8e-12)
    shift = 0.4

    def gates(freq, code):
        trim = fit.trim_phase(params, code, freq) - fit.trim_phase(params, 8, freq)
        return cmath.exp(1j * math.radians(fit.lo_advance(corner, freq) - 90 + trim + shift))

    reference = cmath.exp(1j * math.radians(fit.lo_advance(params, deck.TRIM_POINT["flo"]) - 90))
    moved = dict(params)
    found = fit.lo_at_corner(params, moved, {freq: gates(freq, pcode) for freq in characterise.LO_FREQS},
                             pcode, reference)
    assert moved["tau_l_q"] == pytest.approx(8e-12, rel=1e-4)
    flo = deck.TRIM_POINT["flo"]
    # the model's quadrature at the trim point's LO moves by the gates' change there
    change = (moved["theta_q"] + fit.lo_advance(moved, flo)) - (params["theta_q"] + fit.lo_advance(params, flo))
    assert change == pytest.approx(fit.lo_advance(corner, flo) - fit.lo_advance(params, flo) + shift, abs=1e-6)
    assert found["lo_shape_ps"] == pytest.approx(8.0, rel=1e-4)


# ============================================================================
# Figures of the model and the bench
# ============================================================================

def test_dnl_of_a_straight_law_is_zero_and_of_a_swapped_step_is_two():
    straight = [0.2 * code for code in range(16)]
    assert fit.dnl(straight) == pytest.approx(0, abs=1e-12)
    swapped = list(straight)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    assert fit.dnl(swapped) == pytest.approx(2, abs=1e-9)


def test_dnl_of_a_flat_law_fails():
    with pytest.raises(spectrum.MeasurementError):
        fit.dnl([0.0] * 16)


def test_window_rejections_read_known_tones():
    point = deck.TRIM_POINT
    record = 1 / point["fif"]
    time = np.arange(0, 3 * record, 0.5e-12)
    wanted, unwanted = point["flo"] - point["fif"], point["flo"] + point["fif"]
    output = np.sin(2 * np.pi * wanted * time) + 10 ** (-25 / 20) * np.sin(2 * np.pi * unwanted * time + 1)
    (first, first_tone), (second, _) = fit.window_rejections(time, output, [0, record], record, point)
    assert first == pytest.approx(25, abs=0.01) and second == pytest.approx(25, abs=0.01)
    assert first_tone == pytest.approx(10 ** (-25 / 20), rel=1e-3)


def test_window_without_an_unwanted_tone_fails():
    point = deck.TRIM_POINT
    record = 1 / point["fif"]
    time = np.arange(0, 2 * record, 0.5e-12)
    output = np.sin(2 * np.pi * (point["flo"] - point["fif"]) * time)
    with pytest.raises(spectrum.MeasurementError):
        fit.window_rejections(time, output * 0, [0], record, point)


def test_agreement_needs_three_runs_in_the_window():
    sideband.check_agreement([16.0, 22.0, 29.5])
    with pytest.raises(spectrum.MeasurementError):
        sideband.check_agreement([14.0, 22.0, 29.5])
    with pytest.raises(spectrum.MeasurementError):
        sideband.check_agreement([16.0, 22.0, 31.0])


# ============================================================================
# Agreement of the model's output with the transistors'
# ============================================================================

def test_an_image_too_large_at_every_code_is_not_fitted_away():
    # the judged model is the one the procedure ran on, so an image 1.6 dB too large at
    # the sum reads as 1.6 dB at the output
    transistor = [18.0, 22.0, 26.0]
    modelled = [(value - 1.6, value - 6.0) for value in transistor]
    assert sideband.judge_agreement(modelled, transistor) == pytest.approx(1.6)


def test_an_image_beyond_the_row_fails_it():
    transistor = [18.0, 22.0, 26.0]
    modelled = [(value - 2.5, value - 6.0) for value in transistor]
    assert sideband.judge_agreement(modelled, transistor) > 2.0


@pytest.mark.parametrize("errors", [[0.3, -1.2, 0.1], [0.1, -1.2, 0.3], [-1.2, 0.3, 0.1]])
def test_agreement_takes_the_worst_code_in_any_order(errors):
    transistor = [18.0, 22.0, 26.0]
    modelled = [(value + error, value - 5.0) for value, error in zip(transistor, errors)]
    assert sideband.judge_agreement(modelled, transistor) == pytest.approx(1.2)


@pytest.mark.parametrize("slope", [0.88, 0.95])
def test_drive_compression_gives_the_slope_at_the_rated_drive(slope):
    amplitude = 0.1
    k = fit.drive_compression(slope, amplitude)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def fundamental(level):
        x = level * np.sin(phase)
        return 2 * np.mean(x * (1 - k * x * x) * np.sin(phase))

    step = 1.001
    found = math.log(fundamental(amplitude * step) / fundamental(amplitude)) / math.log(step)
    assert found == pytest.approx(slope, abs=2e-3)


def test_drive_compression_needs_a_compressing_slope():
    with pytest.raises(fit.FitError):
        fit.drive_compression(1.2, 0.1)


@pytest.mark.parametrize("tau", [10e-12, 20e-12])
def test_sum_pole_reads_back_the_tilt_of_a_known_pole(tau):
    point = deck.TRIM_POINT
    wanted, image = (2 * math.pi * (point["flo"] + sign * point["fif"]) for sign in (-1, 1))
    tilt = 10 * math.log10((1 + (image * tau) ** 2) / (1 + (wanted * tau) ** 2))
    assert fit.sum_pole(tilt) == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("tilt", [0.0, -0.5])
def test_a_tilt_towards_the_image_fits_no_pole(tilt):
    with pytest.raises(fit.FitError):
        fit.sum_pole(tilt)


def two_pole_readings(first, second, switching_db=-10.0):
    point = deck.TRIM_POINT
    wanted, image, third = (point["flo"] - point["fif"], point["flo"] + point["fif"],
                            3 * point["flo"] + point["fif"])
    tilt = sum(fit.pole_db(image, tau) - fit.pole_db(wanted, tau) for tau in (first, second))
    kept = switching_db - sum(fit.pole_db(third, tau) - fit.pole_db(wanted, tau) for tau in (first, second))
    return tilt, kept


@pytest.mark.parametrize("first, second", [(16e-12, 5e-12), (12e-12, 0.5e-12)])
def test_sum_poles_read_back_two_known_poles(first, second):
    tilt, kept = two_pole_readings(first, second)
    found_first, found_second, miss = fit.sum_poles(tilt, kept, -10.0)
    assert found_first == pytest.approx(first, rel=1e-6)
    assert found_second == pytest.approx(second, rel=1e-5)
    assert miss == pytest.approx(0.0, abs=1e-4)


def test_a_third_band_beyond_two_equal_poles_makes_them_equal():
    tilt, kept = two_pole_readings(11e-12, 11e-12)
    first, second, miss = fit.sum_poles(tilt, kept - 1.0, -10.0)
    assert first == pytest.approx(11e-12, rel=1e-6) and second == pytest.approx(11e-12, rel=1e-6)
    assert miss == pytest.approx(1.0, abs=1e-4)


def limiter_reading(vlim, tau_in, tau_out, gain=60.0, amplitude=0.1):
    """The limiter deck's readings of a model limiter with swing gain vlim."""
    swing = gain * vlim
    phase = np.linspace(0, 2 * np.pi, 8192, endpoint=False)
    limited = 2 * np.mean(swing * np.tanh(amplitude * np.sin(phase) / vlim) * np.sin(phase))
    images, thirds = [], []
    for level in characterise.LIMITER_IMAGES_DB:
        into = (complex(amplitude), amplitude * 10 ** (-level / 20) * cmath.exp(0.7j))
        images.append((into, fit.limiter_compression(vlim, tau_in, tau_out, *into)))
    for level in characterise.LIMITER_THIRDS_DB:
        into = (complex(amplitude), amplitude * 10 ** (-level / 20) * cmath.exp(-0.4j))
        thirds.append((into, fit.limiter_conversion(vlim, tau_in, tau_out, *into)))
    return {"gain": gain, "limited": limited, "images": images, "thirds": thirds}


def test_limiter_width_and_poles_come_back_from_the_limiter_alone():
    params = dict(DEFAULTS)
    found = fit.limiter(params, limiter_reading(5e-3, 6e-12, 4e-12))
    # full drive is not quite hard at 20 widths, so the width reads a little low
    assert params["vlim"] == pytest.approx(5e-3, rel=0.05)
    assert params["tau_li"] == pytest.approx(6e-12, rel=0.05)
    assert params["tau_o"] == pytest.approx(4e-12, rel=0.05)
    assert found["limiter_miss_db"] < 0.02


def test_a_hard_limiter_gains_about_6_db_of_rejection():
    assert fit.limiter_compression(1e-4, 0.0, 0.0, 0.1 + 0j, 0.01 + 0j) == pytest.approx(6.0, abs=0.1)


def test_a_hard_limiter_turns_a_third_band_tone_into_image():
    # a hard limiter's gain pulses at each zero crossing, so its harmonics at twice the
    # wanted tone are as strong as its mean, and 3 f_LO - f_IF lands on f_LO + f_IF as
    # strongly as the image itself passes
    assert fit.limiter_conversion(1e-4, 0.0, 0.0, 0.1 + 0j, 0.01 + 0j) == pytest.approx(6.0, abs=0.1)


def write_alone(folder, image_db):
    point = deck.TRIM_POINT
    time = np.arange(0, deck.WINDOW_START + characterise.RECORD + 1e-11, 1e-12)
    wave = (np.sin(2 * np.pi * (point["flo"] - point["fif"]) * time)
            + 10 ** (-image_db / 20) * np.sin(2 * np.pi * (point["flo"] + point["fif"]) * time + 0.7))
    np.savetxt(folder / "alone_i.txt", np.column_stack([time, wave]))


def test_alone_reads_the_wanted_over_the_image(tmp_path):
    write_alone(tmp_path, 1.2)
    wanted, image = characterise.read_alone(tmp_path)
    assert spectrum.db(abs(wanted) / abs(image)) == pytest.approx(1.2, abs=0.01)
    # a sine of phase 0.7 rad is a phasor at 0.7 - 90 degrees
    assert math.degrees(cmath.phase(image / wanted)) == pytest.approx(math.degrees(0.7), abs=0.05)


def test_alone_without_its_record_fails(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        characterise.read_alone(tmp_path)
