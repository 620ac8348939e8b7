# ----------------------------------------------------------------------------
# fit.py  Model parameters of one sample, and the model bench
# ----------------------------------------------------------------------------
import cmath
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import characterise, deck, model, spectrum, trim

POINT = deck.TRIM_POINT
WANTED = POINT["flo"] - POINT["fif"]
TRIM_CONDITION = characterise.TRIM_CONDITION
# relative weight of a degree against a dB in the shape fits, as in the image ratio
DEGREES_PER_DB = 6.6
# verification tolerances of the fitted model against the transistors, the laws to a
# sixth of a step
GAIN_TOLERANCE_DB = 0.01
PHASE_TOLERANCE_DEG = 0.05
LAW_SHARE = 0.03
LAW_FLOOR_DB = 0.03
LAW_FLOOR_DEG = 0.1
LEAK_TEST = 0.01


class FitError(Exception):
    pass


# ============================================================================
# Model equations at one frequency
# ============================================================================

def lowpass(freq, tau):
    return 1 / (1 + 2j * math.pi * freq * tau)


def allpass(freq, tau):
    return (1 - 2j * math.pi * freq * tau) / (1 + 2j * math.pi * freq * tau)


def allpass_slope(freq, tau):
    """Phase change of an all-pass per second of its time constant, in radians."""
    omega = 2 * math.pi * freq
    return -2 * omega / (1 + (omega * tau) ** 2)


def if_ratio(params, freq):
    """Q over I IF path of the model, trim terms at code 8 and gains left out."""
    return (lowpass(freq, params["tau_p_q"]) * allpass(freq, params["tau_a_q"])
            / (lowpass(freq, params["tau_p_i"]) * allpass(freq, params["tau_a_i"])))


def lo_advance(params, freq):
    """Phase of the model's Q LO over its I LO less the ideal 90 degrees, code 8 and no advance."""
    return math.degrees(cmath.phase(allpass(freq, params["tau_l_q"]) / allpass(freq, params["tau_l_i"])))


def offsets(code):
    """Bits 0 to 3 of a code against code 8."""
    return [((code >> bit) & 1) - ((deck.DEFAULT_CODE >> bit) & 1) for bit in range(4)]


def angle(value):
    return math.degrees(cmath.phase(value))


def relative(phasors, code):
    """dB and degrees of one code's phasor against code 8's."""
    ratio = phasors[code] / phasors[deck.DEFAULT_CODE]
    return spectrum.db(abs(ratio)), angle(ratio)


# ============================================================================
# Laws and shapes from the block measurements
# ============================================================================

def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def ac_conductances(gain):
    """Shunt conductance of each gain bit over the rest of the node, by .ac over all 16 codes.

    The array shunts the attenuator node, so the loss at a code is 1 plus the conductances
    switched in, and |H(8)/H(code)| is linear in the bits.
    """
    rows = np.array([[1.0] + bits(code) for code in range(16)])
    target = np.array([abs(gain[deck.DEFAULT_CODE] / gain[code]) for code in range(16)])
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    if solution[0] <= 0:
        raise FitError("the .ac gain law has no loss at code 0")
    return [float(value / solution[0]) for value in solution[1:]]


def gain_law(params, gain, i_alone):
    """Gain bits from .ac, with the amplifier's compression from the transient at codes 0 and 15.

    Full drive shrinks the small-signal law, more where the gain is higher, so the
    conductances keep their .ac values and the law in dB takes a slope and a bend. The
    I phase per code is spread over the bits by binary weight.
    """
    pattern = ac_conductances(gain)
    params.update({f"wg{bit}": pattern[bit] for bit in range(4)})
    small = [20 * math.log10((1 + pattern[3]) / (1 + sum(c * b for c, b in zip(pattern, bits(code)))))
             for code in (0, 15)]
    large = [relative(i_alone, code)[0] for code in (0, 15)]
    if min(abs(value) for value in small) < 1e-3 or abs(small[0] - small[1]) < 1e-3:
        raise FitError("the gain bits move nothing by .ac")
    # large = gexp small + gcurve small^2, through codes 0 and 15
    rows = np.array([[value, value ** 2] for value in small])
    params["gexp"], params["gcurve"] = (float(v) for v in np.linalg.solve(rows, large))

    _, low_phase = relative(i_alone, 15)
    _, high_phase = relative(i_alone, 0)
    slope = allpass_slope(POINT["fif"], params["tau_a_i"])
    # the IF phase enters the wanted tone f_LO - f_IF with its sign turned
    delays = [-math.radians(low_phase) / slope * 2 ** bit / 7 for bit in range(3)]
    delays += [math.radians(high_phase) / slope]
    params.update({f"xg{bit}": delays[bit] for bit in range(4)})


def sum_pole(tilt_db, point=POINT):
    """Time constant of a pole that passes the wanted sideband tilt_db above the image."""
    ratio = 10 ** (-tilt_db / 20)
    wanted, image = (2 * math.pi * (point["flo"] + sign * point["fif"]) for sign in (-1, 1))
    spread = ratio ** 2 * image ** 2 - wanted ** 2
    if not 0 < ratio < 1 or spread <= 0:
        raise FitError(f"a sideband tilt of {tilt_db:.3f} dB fits no pole at the sum")
    return math.sqrt((1 - ratio ** 2) / spread)


def drive_compression(slope, amplitude):
    """Cubic coefficient whose fundamental grows as amplitude^slope at the rated drive.

    The IF path compresses a change of its drive as it compresses a gain code's change of
    the attenuator node, so the slope is the gain law's. For y = x (1 - k x^2) the
    fundamental is A (1 - 0.75 k A^2), whose log slope is 1 - 1.5 u / (1 - 0.75 u) with
    u = k A^2.
    """
    if not 0 < slope <= 1:
        raise FitError(f"a drive slope of {slope:.3f} is no compression")
    short = 1 - slope
    return short / (1.5 + 0.75 * short) / amplitude ** 2


def trim_phase(params, code, freq=POINT["flo"]):
    """Phase of the model's phase-trim all-pass at a code, in degrees."""
    tau = params["tau_t"] + sum(params[f"wp{bit}"] * level for bit, level in enumerate(bits(code)))
    return math.degrees(cmath.phase(allpass(freq, tau)))


def phase_law(params, q_alone):
    """Phase bits and the trim all-pass's base, from Q alone against code 8.

    Five codes give the four bits and the base, whose bend reproduces the steps' shrink
    across the codes. The Q gain per bit is a straight fit in dB.
    """
    codes = [code for code in characterise.CODES["q"] if code != deck.DEFAULT_CODE]
    moved = {code: relative(q_alone, code) for code in codes}

    def residual(values):
        trial = dict(params, tau_t=values[0] * 1e-12, **{f"wp{bit}": values[bit + 1] * 1e-12 for bit in range(4)})
        return [trim_phase(trial, code) - trim_phase(trial, deck.DEFAULT_CODE) - moved[code][1] for code in codes]

    start = [params["tau_t"] * 1e12] + [params[f"wp{bit}"] * 1e12 for bit in range(4)]
    found = least_squares(residual, start, bounds=([0.1] + [-20.0] * 4, [100.0] + [20.0] * 4))
    params["tau_t"] = found.x[0] * 1e-12
    params.update({f"wp{bit}": found.x[bit + 1] * 1e-12 for bit in range(4)})
    smallest = min(params["tau_t"] + sum(params[f"wp{bit}"] * level for bit, level in enumerate(bits(code)))
                   for code in range(16))
    if smallest <= 0:
        raise FitError("the phase law needs a negative delay at some code")

    rows = np.array([offsets(code) for code in codes], dtype=float)
    target = np.array([moved[code][0] for code in codes])
    weights, *_ = np.linalg.lstsq(rows, target, rcond=None)
    params.update({f"xp{bit}": float(weights[bit]) for bit in range(4)})


def at_trim_if(freqs, values):
    """A measured ratio at the trim point's IF, from a quadratic through the band."""
    freqs = np.array(freqs) / 1e9
    magnitude = np.polyval(np.polyfit(freqs, [spectrum.db(abs(v)) for v in values], 2), POINT["fif"] / 1e9)
    phase = np.polyval(np.polyfit(freqs, np.unwrap([cmath.phase(v) for v in values]), 2), POINT["fif"] / 1e9)
    return float(magnitude), math.degrees(float(phase))


def if_shape(params, if_paths):
    """Q pole and all-pass that give the measured Q over I IF ratio across the band."""
    ratios = [q / i for i, q in zip(if_paths["i"], if_paths["q"])]
    centre_db, centre_deg = at_trim_if(characterise.AC_FREQS, ratios)

    def residual(taus):
        trial = dict(params, tau_p_q=taus[0] * 1e-12, tau_a_q=taus[1] * 1e-12)
        middle = if_ratio(trial, POINT["fif"])
        errors = []
        for freq, measured in zip(characterise.AC_FREQS, ratios):
            modelled = if_ratio(trial, freq) / middle
            errors.append(spectrum.db(abs(modelled)) - (spectrum.db(abs(measured)) - centre_db))
            errors.append((angle(modelled) - (angle(measured) - centre_deg)) / DEGREES_PER_DB)
        return errors

    start = [params["tau_p_i"] * 1e12, params["tau_a_i"] * 1e12]
    found = least_squares(residual, start, bounds=([0.1, 0.1], [300.0, 300.0]))
    params.update(tau_p_q=found.x[0] * 1e-12, tau_a_q=found.x[1] * 1e-12)
    return centre_db, centre_deg


def gate_advance(gates, freq):
    """Q gate fundamental's advance on the ideal quadrature, in degrees, between the LO points."""
    low, high = characterise.LO_FREQS
    advance = {f: angle(gates[f][0]) + 90 for f in (low, high)}
    return advance[low] + (advance[high] - advance[low]) * (freq - low) / (high - low)


def lo_shape(params, gates):
    """Q LO all-pass that gives the gates' change of quadrature from 8.5 to 11 GHz."""
    low, high = characterise.LO_FREQS
    target = gate_advance(gates, high) - gate_advance(gates, low)

    def miss(tau):
        trial = dict(params, tau_l_q=tau)
        return lo_advance(trial, high) - lo_advance(trial, low) - target

    # the change is monotonic in the time constant up to 1/sqrt(w_low w_high), about 16.5 ps
    lowest, highest = 0.05e-12, 1 / (2 * math.pi * math.sqrt(low * high))
    if miss(lowest) * miss(highest) > 0:
        raise FitError(f"the LO paths change quadrature by {target:.3f} degree from 8.5 to 11 GHz, "
                       "beyond the model's all-pass")
    params["tau_l_q"] = brentq(miss, lowest, highest, xtol=1e-17)


# ============================================================================
# Model runs that check the fit
# ============================================================================

def model_phasors(params, folder, name, path, code_sets):
    """Wanted-tone phasor at the model's sum for one path alone, per code set."""
    time, _, summed, starts, record = model.stepped(params, name, folder, code_sets, POINT,
                                                    ion=int(path != "q"), qon=int(path != "i"))
    return [spectrum.tones(time, summed, start, record, [WANTED])[0] for start in starts]


def model_single(params, folder, tag):
    i_codes, q_codes = characterise.CODES["i"], characterise.CODES["q"]
    i_alone = dict(zip(i_codes, model_phasors(params, folder, f"fit_i_{tag}", "i",
                                               [(code, deck.DEFAULT_CODE) for code in i_codes])))
    q_alone = dict(zip(q_codes, model_phasors(params, folder, f"fit_q_{tag}", "q",
                                               [(deck.DEFAULT_CODE, code) for code in q_codes])))
    return i_alone, q_alone


def model_both(params, folder, tag):
    """Wanted and LO tones at the model's sum with both paths at code 8."""
    time, _, summed, starts, record = model.stepped(params, f"fit_both_{tag}", folder,
                                                    [(deck.DEFAULT_CODE, deck.DEFAULT_CODE)], POINT)
    wanted, lo = spectrum.tones(time, summed, starts[0], record, [WANTED, POINT["flo"], POINT["flo"] + POINT["fif"]])[:2]
    return wanted, lo


def compare(measured, i_alone, q_alone):
    """Differences of the model from the transistors in every fitted figure."""
    code = deck.DEFAULT_CODE
    target = spectrum.iq_error(measured["i"][code], measured["q"][code])
    found = spectrum.iq_error(i_alone[code], q_alone[code])
    return {
        "gain": (target[0], found[0]),
        "phase": (target[1], found[1]),
        "i": {c: (relative(measured["i"], c), relative(i_alone, c)) for c in (0, 15)},
        "q": {c: (relative(measured["q"], c), relative(q_alone, c)) for c in characterise.CODES["q"][1:]},
    }


def correct(params, seen):
    """One step of the offsets at code 8 toward the transistors; the laws are exact."""
    params["gain_i"] *= 10 ** ((seen["gain"][0] - seen["gain"][1]) / 20)
    # the Q LO advance lowers the I-over-Q phase one for one
    params["theta_q"] += seen["phase"][1] - seen["phase"][0]


def misfit(seen):
    """Largest misses of the model at code 8, in dB and degrees, and of the laws in their allowance."""
    gain = abs(seen["gain"][0] - seen["gain"][1])
    phase = abs(seen["phase"][0] - seen["phase"][1])
    law = 0.0
    for group in ("i", "q"):
        for (target_db, target_deg), (found_db, found_deg) in seen[group].values():
            law = max(law, abs(found_db - target_db) / max(LAW_SHARE * abs(target_db), LAW_FLOOR_DB),
                      abs(found_deg - target_deg) / max(LAW_SHARE * abs(target_deg), LAW_FLOOR_DEG))
    return gain, phase, law


# ============================================================================
# Fit of one sample
# ============================================================================

def fit(measured, folder):
    """Model parameters at the trim point, checked by the model against the transistors."""
    defaults = model.parameters()
    params = dict(defaults)
    trim_data = measured["conditions"][TRIM_CONDITION]
    gain_law(params, trim_data["gain"], measured["i"])
    params["kdrive"] = drive_compression(params["gexp"], params["adrive"])
    phase_law(params, measured["q"])
    if_shape(params, trim_data["if"])
    lo_shape(params, trim_data["gates"])

    # offsets at code 8, from the equations of the model
    gain_db, phase_deg = spectrum.iq_error(measured["i"][deck.DEFAULT_CODE], measured["q"][deck.DEFAULT_CODE])
    params["gain_q"] = 1.0
    params["gain_i"] = 10 ** (gain_db / 20) * abs(if_ratio(params, POINT["fif"]))
    params["theta_q"] = angle(if_ratio(params, POINT["fif"])) - phase_deg - lo_advance(params, POINT["flo"])

    # sum pole from the tilt between the sidebands, then conversion gain and LO leak
    params["tau_s"] = sum_pole(measured["tilt_db"])
    params["leak_i"] = LEAK_TEST
    wanted, lo = model_both(params, folder, "scale")
    params["gmix"] *= abs(measured["sum_wanted"]) / abs(wanted)
    params["leak_i"] = LEAK_TEST * abs(measured["sum_lo"]) / abs(lo)

    for attempt in range(3):
        seen = compare(measured, *model_single(params, folder, str(attempt)))
        gain, phase, law = misfit(seen)
        if gain < GAIN_TOLERANCE_DB and phase < PHASE_TOLERANCE_DEG and law <= 1:
            return params, {"fit_gain_miss_db": gain, "fit_phase_miss_deg": phase, "fit_law_miss": law}
        correct(params, seen)
    raise FitError(f"the model misses the transistors by {gain:.4f} dB and {phase:.4f} degree at code 8, "
                   f"and a trim law by {law:.2f} of its allowance, after three corrections")


def at_corner(params, measured, temp, vdd):
    """The fitted model moved to the corner's temperature and supply by the block measurements."""
    corner = (float(temp), float(vdd))
    if corner == TRIM_CONDITION:
        return dict(params)
    trim_data, corner_data = measured["conditions"][TRIM_CONDITION], measured["conditions"][corner]
    moved = dict(params)

    # gain law: the corner's .ac conductances at the trim point's compression
    moved.update({f"wg{bit}": value for bit, value in enumerate(ac_conductances(corner_data["gain"]))})

    # IF shape, and the change of the IF ratio at the trim point's IF
    trim_db, trim_deg = at_trim_if(characterise.AC_FREQS, [q / i for i, q in zip(trim_data["if"]["i"], trim_data["if"]["q"])])
    corner_db, corner_deg = if_shape(moved, corner_data["if"])
    lo_shape(moved, corner_data["gates"])

    # I over Q gain falls as the Q over I ratio rises
    before = spectrum.db(abs(if_ratio(params, POINT["fif"])))
    after = spectrum.db(abs(if_ratio(moved, POINT["fif"])))
    moved["gain_i"] = params["gain_i"] * 10 ** ((after - before - (corner_db - trim_db)) / 20)

    modelled_if = angle(if_ratio(moved, POINT["fif"])) - angle(if_ratio(params, POINT["fif"]))
    modelled_lo = lo_advance(moved, POINT["flo"]) - lo_advance(params, POINT["flo"])
    measured_lo = gate_advance(corner_data["gates"], POINT["flo"]) - gate_advance(trim_data["gates"], POINT["flo"])
    moved["theta_q"] = (params["theta_q"] + modelled_if - (corner_deg - trim_deg)
                        - modelled_lo + measured_lo)
    return moved


# ============================================================================
# Figures of the model
# ============================================================================

def trim_figures(params, folder):
    """The model's trim figures at the sum, read as the trim bench reads the transistors."""
    codes = trim.ALL_CODES
    phasors = {}
    for path in ("i", "q"):
        sets = [(code, deck.DEFAULT_CODE) if path == "i" else (deck.DEFAULT_CODE, code) for code in codes]
        for code, value in zip(codes, model_phasors(params, folder, f"law_{path}", path, sets)):
            phasors[(path, code)] = value
    figures = trim.analyse(phasors, codes)
    gain = [trim.gain_error(phasors, code, deck.DEFAULT_CODE) for code in codes]
    phase = [trim.phase_error(phasors, deck.DEFAULT_CODE, code) for code in codes]
    figures["gain_dnl_lsb"] = dnl(gain)
    figures["phase_dnl_lsb"] = dnl(phase)
    rows = [f"{code},{g:.5f},{p:.5f}" for code, g, p in zip(codes, gain, phase)]
    (Path(folder) / "law.csv").write_text("code,gain_error_db,phase_error_deg\n" + "\n".join(rows) + "\n")
    return figures


def dnl(errors):
    """Largest departure of a step from the mean step, in mean steps."""
    lsb = (errors[-1] - errors[0]) / (len(errors) - 1)
    if abs(lsb) < 1e-9:
        raise spectrum.MeasurementError("a trim law with no slope")
    return max(abs((b - a) / lsb - 1) for a, b in zip(errors, errors[1:]))


def window_rejections(time, output, starts, record, point):
    """Rejection and unwanted tone per coherent window of an output record."""
    tones = [point["flo"] - point["fif"], point["flo"] + point["fif"]]
    family = spectrum.near_tones(point["flo"], point["fif"])
    results = []
    for start in starts:
        fitted = dict(zip((round(f, -3) for f in family), spectrum.tones(time, output, start, record, family)))
        wanted, unwanted = (abs(fitted[round(f, -3)]) for f in tones)
        if wanted <= 0 or unwanted <= 0:
            raise spectrum.MeasurementError(f"no wanted or unwanted tone in the window at {start:.4g} s")
        results.append((spectrum.db(wanted / unwanted), unwanted))
    return results


def output_rejection(params, folder, name, code_sets, point=POINT, temp=27.0, vdd=2.5, **sources):
    """Rejection and unwanted tone at the model's output, per code set, in coherent windows."""
    time, output, _, starts, record = model.stepped(params, name, folder, code_sets, point, temp, vdd, **sources)
    return window_rejections(time, output, starts, record, point)


def rejections(params, folder, name, code_sets, point=POINT, temp=27.0, vdd=2.5, record=None, **sources):
    """Rejection at the model's output and at its sum, per code set, in coherent windows."""
    time, output, summed, starts, record = model.stepped(params, name, folder, code_sets, point, temp, vdd,
                                                         record=record, **sources)
    at_output = window_rejections(time, output, starts, record, point)
    at_sum = window_rejections(time, summed, starts, record, point)
    return [(out, total) for (out, _), (total, _) in zip(at_output, at_sum)]


def body():
    header, netlist, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    measured = characterise.measure(folder, header, netlist, 27.0, 2.5)
    params, checks = fit(measured, folder)
    figures = {f"model_{name}": value for name, value in trim_figures(params, folder).items()}
    (rejection, _), = output_rejection(params, folder, "model_default", [(deck.DEFAULT_CODE,) * 2])
    figures["model_rejection_db"] = rejection
    figures["untrimmed_db"] = measured["untrimmed"]["rejection_db"]
    figures.update(checks)
    return figures


if __name__ == "__main__":
    deck.main(body)
