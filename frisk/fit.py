# ----------------------------------------------------------------------------
# fit.py  Model parameters of one sample, and the model bench
# ----------------------------------------------------------------------------
import cmath
import math
import os
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import characterise, deck, model, spectrum, trim

POINT = deck.TRIM_POINT
WANTED = POINT["flo"] - POINT["fif"]
IMAGE = POINT["flo"] + POINT["fif"]
THIRD_IMAGE = 3 * POINT["flo"] - POINT["fif"]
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
CORRECTIONS = 3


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


# ============================================================================
# The model's LO at the quads
# ============================================================================

# the stimulus's LO, 0.3 V a side of the differential pins with 20 ps 20-80 % edges, from
# 50 ohm (benches/stimulus.inc)
LO_AMPLITUDE = 0.3
LO_EDGE = 20e-12 / 0.6
LO_SOURCE = 50.0
LO_POLES = 4
# samples of one LO period, enough for switching edges of a few tenths of a picosecond
LO_SAMPLES = 4096


@lru_cache(maxsize=64)
def lo_before_trim(freq, vlo, tau_lo, clo):
    """Spectrum of one period of the model's LO after its input limiter and four poles, and
    the Laplace variable of each harmonic."""
    period = 1 / freq
    time = np.arange(LO_SAMPLES) * period / LO_SAMPLES
    knots = [0, LO_EDGE / 2, period / 2 - LO_EDGE / 2, period / 2 + LO_EDGE / 2, period - LO_EDGE / 2, period]
    levels = [0, LO_AMPLITUDE, LO_AMPLITUDE, -LO_AMPLITUDE, -LO_AMPLITUDE, 0]
    s = 2j * np.pi * np.fft.rfftfreq(LO_SAMPLES, period / LO_SAMPLES)
    # each pin charges clo through its 50 ohm
    pins = np.fft.irfft(np.fft.rfft(np.interp(time, knots, levels)) / (1 + s * LO_SOURCE * clo), LO_SAMPLES)
    return np.fft.rfft(np.tanh(pins / vlo)) / (1 + s * tau_lo) ** LO_POLES, s


def quad_switching(params, code, freq):
    """Spectra of one period of the I and Q quads' switching at a phase code, before the Q
    advance.

    The model's LO passes its trim all-pass and its shape all-pass and then switches the
    quads where it crosses zero, so the switching's phase is that of the crossings, not
    the all-passes' phase at the fundamental.
    """
    before, s = lo_before_trim(float(freq), params["vlo"], params["tau_lo"], params["clo"])

    def allpass_of(tau):
        return (1 - s * tau) / (1 + s * tau)

    tau_i = params["tau_t"] + params["wp3"]
    tau_q = params["tau_t"] + sum(params[f"wp{bit}"] * level for bit, level in enumerate(bits(code)))
    # the Q pins wait a quarter period
    lo_i = before * allpass_of(tau_i) * allpass_of(params["tau_l_i"])
    lo_q = before * np.exp(-s / (4 * freq)) * allpass_of(tau_q) * allpass_of(params["tau_l_q"])
    return tuple(np.fft.rfft(np.tanh(np.fft.irfft(lo, LO_SAMPLES) / params["vsw"])) for lo in (lo_i, lo_q))


def quad_fundamentals(params, code, freq):
    """Fundamentals of the I and Q quads' switching at a phase code, before the Q advance."""
    return tuple(switching[1] for switching in quad_switching(params, code, freq))


def quad_third(params):
    """Third harmonic over the fundamental of the I quad's switching at the trim point."""
    switching, _ = quad_switching(params, deck.DEFAULT_CODE, POINT["flo"])
    return abs(switching[3] / switching[1])


def if_ratio(params, freq):
    """Q over I IF path of the model, trim terms at code 8 and gains left out."""
    return (lowpass(freq, params["tau_p_q"]) * allpass(freq, params["tau_a_q"])
            / (lowpass(freq, params["tau_p_i"]) * allpass(freq, params["tau_a_i"])))


def lo_advance(params, freq):
    """Phase of the model's Q quad switching over its I quad's less the ideal 90 degrees,
    code 8 and no advance."""
    first_i, first_q = quad_fundamentals(params, deck.DEFAULT_CODE, freq)
    return angle(first_q / first_i) + 90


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


def gain_law(params, gain, i_steps):
    """Gain bits from .ac at the attenuator node, with the full-drive scale of the stepped run
    at codes 0 and 15.

    Full drive shrinks the small-signal law, more where the gain is higher, so the
    conductances keep their .ac values and the law in dB takes a slope and a bend. The
    I phase per code is spread over the bits by binary weight.
    """
    pattern = ac_conductances(gain)
    params.update({f"wg{bit}": pattern[bit] for bit in range(4)})
    small = [20 * math.log10((1 + pattern[3]) / (1 + sum(c * b for c, b in zip(pattern, bits(code)))))
             for code in (0, 15)]
    large = [relative(i_steps, code)[0] for code in (0, 15)]
    if min(abs(value) for value in small) < 1e-3 or abs(small[0] - small[1]) < 1e-3:
        raise FitError("the gain bits move nothing by .ac")
    # large = gexp small + gcurve small^2, through codes 0 and 15
    rows = np.array([[value, value ** 2] for value in small])
    params["gexp"], params["gcurve"] = (float(v) for v in np.linalg.solve(rows, large))

    _, low_phase = relative(i_steps, 15)
    _, high_phase = relative(i_steps, 0)
    slope = allpass_slope(POINT["fif"], params["tau_a_i"])
    # read from the image, where the IF phase enters with the LO's sign
    delays = [math.radians(low_phase) / slope * 2 ** bit / 7 for bit in range(3)]
    delays += [-math.radians(high_phase) / slope]
    params.update({f"xg{bit}": delays[bit] for bit in range(4)})


def pole_db(freq, tau):
    return 10 * math.log10(1 + (2 * math.pi * freq * tau) ** 2)


def sum_pole(tilt_db, second=0.0, point=POINT):
    """Time constant of the first of two poles that pass the wanted sideband tilt_db above
    the image, the second given."""
    wanted, image = (point["flo"] + sign * point["fif"] for sign in (-1, 1))
    left = tilt_db - (pole_db(image, second) - pole_db(wanted, second))
    ratio = 10 ** (-left / 20)
    wanted, image = 2 * math.pi * wanted, 2 * math.pi * image
    spread = ratio ** 2 * image ** 2 - wanted ** 2
    if not 0 < ratio < 1 or spread <= 0:
        raise FitError(f"a sideband tilt of {tilt_db:.3f} dB fits no pole at the sum")
    return math.sqrt((1 - ratio ** 2) / spread)


def sum_poles(tilt_db, third_db, switching_db, point=POINT):
    """Two poles between the quads and the limiter input from two readings at the sum.

    The first holds the tilt between the sidebands. The second sets what the quads'
    third-harmonic band, 3 f_LO + f_IF, keeps against the wanted tone, third_db, of the
    switching's own third harmonic, switching_db. Two equal poles roll off most for a
    given tilt, so where even they keep too much the poles are made equal; the miss of
    the third band is returned in dB.
    """
    wanted, third = point["flo"] - point["fif"], 3 * point["flo"] + point["fif"]

    def first_of(second):
        return sum_pole(tilt_db, second, point) if second < top else top

    def kept(second):
        return switching_db - sum(pole_db(third, tau) - pole_db(wanted, tau) for tau in (first_of(second), second))

    # the second pole at most equal to the first
    top = brentq(lambda tau: 2 * (pole_db(point["flo"] + point["fif"], tau) - pole_db(wanted, tau)) - tilt_db,
                 0.0, sum_pole(tilt_db, 0.0, point), xtol=1e-16)
    if kept(0.0) <= third_db:
        second = 0.0
    elif kept(top) >= third_db:
        second = top
    else:
        second = brentq(lambda tau: kept(tau) - third_db, 0.0, top, xtol=1e-16)
    return first_of(second), second, kept(second) - third_db


LIMITER_SAMPLES = 16384
LIMITER_POLE_RANGE = (0.0, 30e-12)


def limiter_output(vlim, tau_li, tau_o, tones):
    """Wanted and image phasors at the output of the model's limiter, an input pole of
    tau_li, a tanh of width vlim and an output pole of tau_o, for (frequency, phasor) tones
    at its input that repeat in one IF period."""
    period = 1 / POINT["fif"]
    time = np.arange(LIMITER_SAMPLES) * period / LIMITER_SAMPLES
    wave = sum((value * lowpass(freq, tau_li) * np.exp(2j * np.pi * freq * time)).real for freq, value in tones)
    spectrum_out = np.fft.rfft(np.tanh(wave / vlim))
    return [spectrum_out[int(round(freq * period))] * lowpass(freq, tau_o) for freq in (WANTED, IMAGE)]


def limiter_compression(vlim, tau_li, tau_o, wanted, image):
    """Gain in rejection of the model's limiter for the wanted and image phasors at its input, in dB."""
    out = limiter_output(vlim, tau_li, tau_o, [(WANTED, wanted), (IMAGE, image)])
    return spectrum.db(abs(out[0]) / abs(out[1])) - spectrum.db(abs(wanted) / abs(image))


def limiter_conversion(vlim, tau_li, tau_o, wanted, third):
    """How far under the wanted tone the model's limiter puts the image that a tone of the
    third-harmonic band, 3 f_LO - f_IF, becomes, against that tone at its input, in dB."""
    out = limiter_output(vlim, tau_li, tau_o, [(WANTED, wanted), (THIRD_IMAGE, third)])
    return spectrum.db(abs(out[0]) / abs(out[1])) - spectrum.db(abs(wanted) / abs(third))


def limiter(params, reading):
    """Limiter width and poles from the limiter alone.

    Full drive limits the wanted tone to 4/pi of the tanh's swing, and the small-signal
    gain is the swing over the width, so the width is pi/4 of the limited tone over the
    gain. The input and output poles are fitted together to the limiter's gain in
    rejection with the image 15 to 30 dB under the wanted tone, and to the image that a
    third-harmonic-band tone becomes. Returns the width, the poles and the largest miss.
    """
    limited = reading["limited"]
    params["vlim"] = float(math.pi / 4 * abs(limited) / reading["gain"])
    targets = [(limiter_compression, into, gained) for into, gained in reading["images"]]
    targets += [(limiter_conversion, into, gained) for into, gained in reading["thirds"]]

    def misses(taus):
        return [function(params["vlim"], taus[0], taus[1], *into) - gained for function, into, gained in targets]

    low, high = (value * 1e12 for value in LIMITER_POLE_RANGE)
    found = least_squares(lambda x: misses(x * 1e-12), [params["tau_li"] * 1e12, params["tau_o"] * 1e12],
                          bounds=([low, low], [high, high]))
    params["tau_li"], params["tau_o"] = (float(value) * 1e-12 for value in found.x)
    return {"limiter_vlim_mv": 1e3 * params["vlim"], "limiter_input_pole_ps": 1e12 * params["tau_li"],
            "limiter_pole_ps": 1e12 * params["tau_o"],
            "limiter_compression_db": float(np.mean([gained for _, gained in reading["images"]])),
            "limiter_miss_db": float(max(abs(value) for value in misses([params["tau_li"], params["tau_o"]])))}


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
    """Phase of the model's Q quad switching against the I quad's at a code, in degrees."""
    first_i, first_q = quad_fundamentals(params, code, freq)
    return angle(first_q / first_i)


def phase_law(params, phase_ac, q_steps):
    """Phase bits and the trim all-pass's base, from .ac at the follower bases.

    The small-signal law of every code across the LO band takes the full-drive scale and
    bend that the stepped run reads at codes 0 and 15 at the trim point, and the all-pass
    is fitted to it. The Q gain of each bit is spread by binary weight from the same two
    codes. Returns the largest miss of the all-pass against its targets, in degrees.
    """
    centre = POINT["flo"]
    small = {freq: {code: angle(law[code] / law[deck.DEFAULT_CODE]) for code in range(16)}
             for freq, law in phase_ac.items()}
    large = {code: relative(q_steps, code) for code in (0, 15)}
    rows = np.array([[small[centre][code], small[centre][code] ** 2] for code in (0, 15)])
    if abs(np.linalg.det(rows)) < 1e-9:
        raise FitError("the phase bits move nothing by .ac")
    scale, bend = (float(value) for value in np.linalg.solve(rows, [large[code][1] for code in (0, 15)]))
    targets = [(freq, code, scale * moved + bend * moved ** 2)
               for freq, by_code in small.items() for code, moved in by_code.items() if code != deck.DEFAULT_CODE]

    def residual(values):
        trial = dict(params, tau_t=values[0] * 1e-12, **{f"wp{bit}": values[bit + 1] * 1e-12 for bit in range(4)})
        return [trim_phase(trial, code, freq) - trim_phase(trial, deck.DEFAULT_CODE, freq) - target
                for freq, code, target in targets]

    start = [params["tau_t"] * 1e12] + [params[f"wp{bit}"] * 1e12 for bit in range(4)]
    found = least_squares(residual, start, bounds=([0.1] + [-20.0] * 4, [100.0] + [20.0] * 4))
    params["tau_t"] = found.x[0] * 1e-12
    params.update({f"wp{bit}": found.x[bit + 1] * 1e-12 for bit in range(4)})
    smallest = min(params["tau_t"] + sum(params[f"wp{bit}"] * level for bit, level in enumerate(bits(code)))
                   for code in range(16))
    if smallest <= 0:
        raise FitError("the phase law needs a negative delay at some code")

    params["xp3"] = -large[0][0]
    params.update({f"xp{bit}": large[15][0] * 2 ** bit / 7 for bit in range(3)})
    return {"phase_scale": scale, "phase_bend": bend, "fit_phase_law_miss_deg": float(np.max(np.abs(found.fun)))}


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


def gate_advance(ratio):
    """Q gate fundamental's advance on the ideal quadrature, in degrees."""
    return angle(ratio) + 90


def lo_shape(params, advance):
    """Q LO all-pass that gives the gates' change of quadrature from 8.5 to 11 GHz."""
    low, high = characterise.LO_FREQS
    target = advance[high] - advance[low]

    def miss(tau):
        trial = dict(params, tau_l_q=tau)
        return lo_advance(trial, high) - lo_advance(trial, low) - target

    # the all-pass's change is monotonic in the time constant up to 1/sqrt(w_low w_high),
    # about 16.5 ps, and the switching follows it on the nearly sinusoidal LO
    lowest, highest = 0.05e-12, 1 / (2 * math.pi * math.sqrt(low * high))
    if miss(lowest) * miss(highest) > 0:
        raise FitError(f"the LO paths change quadrature by {target:.3f} degree from 8.5 to 11 GHz, "
                       "beyond the model's all-pass")
    params["tau_l_q"] = brentq(miss, lowest, highest, xtol=1e-17)


def lo_at_corner(params, moved, band_gates, pcode, reference):
    """The LO shape and quadrature of moved from the band points' gates.

    The gates read at 8.5 and 11 GHz with the chosen code, at the corner's conditions, are
    taken back to the default code by the model's trim law. The shape follows their
    change across the band, and the quadrature at the trim point's LO moves by what the
    shape puts there against reference, the gates at the default code and the trim point.
    """
    low, high = characterise.LO_FREQS
    centre = POINT["flo"]
    advance = {freq: gate_advance(band_gates[freq]) - (trim_phase(params, pcode, freq)
                                                       - trim_phase(params, deck.DEFAULT_CODE, freq))
               for freq in (low, high)}
    lo_shape(moved, advance)
    at_centre = advance[low] - lo_advance(moved, low) + lo_advance(moved, centre)
    moved["theta_q"] += (at_centre - gate_advance(reference)) - (lo_advance(moved, centre) - lo_advance(params, centre))
    return {"lo_shape_ps": moved["tau_l_q"] * 1e12, "lo_shift_deg": at_centre - gate_advance(reference)}


# ============================================================================
# Model runs that check the fit
# ============================================================================

def model_tones(params, folder, name, path, code_sets):
    """Wanted and image phasors at the model's sum for one path alone, per code set."""
    time, _, summed, starts, record = model.stepped(params, name, folder, code_sets, POINT,
                                                    ion=int(path != "q"), qon=int(path != "i"))
    return [tuple(spectrum.tones(time, summed, start, record, [WANTED, IMAGE])) for start in starts]


def model_phasors(params, folder, name, path, code_sets):
    """Wanted-tone phasor at the model's sum for one path alone, per code set."""
    return [wanted for wanted, _ in model_tones(params, folder, name, path, code_sets)]


def model_iq(params, folder, tag):
    """The model's I over Q at the stepped codes, split as the transistors' is, and its sum
    phasors at the default code."""
    steps = characterise.STEPS
    with ThreadPoolExecutor(max_workers=2) as pool:
        both = pool.submit(model.stepped, params, f"fit_steps_{tag}", folder, steps, POINT)
        alone = pool.submit(model.stepped, params, f"fit_alone_{tag}", folder, [characterise.DEFAULT], POINT,
                            ion=1, qon=0)
        (time, _, summed, starts, record), (alone_time, _, alone_sum, alone_starts, _) = both.result(), alone.result()
    sums = {codes: characterise.sum_tones(time, summed, start, record) for codes, start in zip(steps, starts)}
    wanted, image, _ = characterise.sum_tones(alone_time, alone_sum, alone_starts[0], record)
    return characterise.iq_errors(sums, image / wanted), sums[characterise.DEFAULT]


def compare(target, found):
    """Differences of the model from the transistors at the default code and at each step."""
    default = characterise.DEFAULT

    def split(value):
        return spectrum.db(abs(value)), angle(value)

    return {
        "gain": (split(target[default])[0], split(found[default])[0]),
        "phase": (split(target[default])[1], split(found[default])[1]),
        "law": {codes: (split(target[codes] / target[default]), split(found[codes] / found[default]))
                for codes in target if codes != default},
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
    for (target_db, target_deg), (found_db, found_deg) in seen["law"].values():
        law = max(law, abs(found_db - target_db) / max(LAW_SHARE * abs(target_db), LAW_FLOOR_DB),
                  abs(found_deg - target_deg) / max(LAW_SHARE * abs(target_deg), LAW_FLOOR_DEG))
    return gain, phase, law


# ============================================================================
# Fit of one sample
# ============================================================================

def fit(measured, folder):
    """Model parameters at the trim point, checked by the model against the transistors.

    The I/Q error at code 8 is the one that the image sees with both paths running. A law
    point outside its allowance is returned as a figure, fit_law_miss, and stops nothing.
    """
    params = dict(model.parameters())
    laws = measured["laws"][TRIM_CONDITION]
    iq = measured["iq"]
    default = deck.DEFAULT_CODE
    checks = {}
    gain_law(params, laws["gain"], {code: iq[(code, default)] for code in (0, default, 15)})
    params["kdrive"] = drive_compression(params["gexp"], params["adrive"])
    checks.update(phase_law(params, laws["phase"], {code: 1 / iq[(default, code)] for code in (0, default, 15)}))
    if_shape(params, laws["if"])
    if "lo_gates" in measured:
        lo_shape(params, {freq: gate_advance(ratio) for freq, ratio in measured["lo_gates"].items()})

    # offsets at code 8, the IF phase entering the image with the LO's sign
    error = iq[characterise.DEFAULT]
    params["gain_q"] = 1.0
    params["gain_i"] = abs(error) * abs(if_ratio(params, POINT["fif"]))
    params["theta_q"] = -angle(if_ratio(params, POINT["fif"])) - angle(error) - lo_advance(params, POINT["flo"])

    # sum poles from the tilt between the sidebands and the third-harmonic band, then
    # conversion gain and LO leak
    params["tau_s"], params["tau_s2"], checks["fit_third_miss_db"] = sum_poles(
        measured["tilt_db"], measured["third_db"], spectrum.db(quad_third(params)))
    checks.update(limiter(params, measured["limiter"]))
    params["leak_i"] = LEAK_TEST
    found, sums = model_iq(params, folder, "scale")
    params["gmix"] *= abs(measured["sum_wanted"]) / abs(sums[0])
    params["leak_i"] = LEAK_TEST * abs(measured["sum_lo"]) / abs(sums[2])

    for attempt in range(CORRECTIONS + 1):
        if attempt:
            found, _ = model_iq(params, folder, str(attempt))
        seen = compare(iq, found)
        gain, phase, law = misfit(seen)
        if gain < GAIN_TOLERANCE_DB and phase < PHASE_TOLERANCE_DEG:
            checks.update(fit_gain_miss_db=gain, fit_phase_miss_deg=phase, fit_law_miss=law)
            return params, checks
        correct(params, seen)
    raise FitError(f"the model misses the transistors by {gain:.4f} dB and {phase:.4f} degree at code 8 "
                   f"after {CORRECTIONS} corrections")


def at_corner(params, measured, temp, vdd, band_gates, pcode):
    """The fitted model moved to the corner's temperature and supply by the .ac laws, with
    its LO refitted from the band points' gates at the chosen phase code."""
    corner = (float(temp), float(vdd))
    moved = dict(params)
    if corner != TRIM_CONDITION:
        trim_data, corner_data = measured["laws"][TRIM_CONDITION], measured["laws"][corner]

        # gain law: the corner's .ac conductances at the trim point's compression
        moved.update({f"wg{bit}": value for bit, value in enumerate(ac_conductances(corner_data["gain"]))})

        # IF shape, and the change of the IF ratio at the trim point's IF
        trim_db, trim_deg = at_trim_if(characterise.AC_FREQS,
                                       [q / i for i, q in zip(trim_data["if"]["i"], trim_data["if"]["q"])])
        corner_db, corner_deg = if_shape(moved, corner_data["if"])

        # I over Q gain falls as the Q over I ratio rises
        before = spectrum.db(abs(if_ratio(params, POINT["fif"])))
        after = spectrum.db(abs(if_ratio(moved, POINT["fif"])))
        moved["gain_i"] = params["gain_i"] * 10 ** ((after - before - (corner_db - trim_db)) / 20)

        # the IF phase enters the image with the LO's sign
        modelled_if = angle(if_ratio(moved, POINT["fif"])) - angle(if_ratio(params, POINT["fif"]))
        moved["theta_q"] = params["theta_q"] + (corner_deg - trim_deg) - modelled_if
    checks = lo_at_corner(params, moved, band_gates, pcode, measured["gates"])
    return moved, checks


# ============================================================================
# Figures of the model
# ============================================================================

def trim_figures(params, folder):
    """The model's trim figures at the sum, read as the trim bench reads the transistors."""
    codes = trim.ALL_CODES
    readings = {}
    for path in ("i", "q"):
        sets = [(code, deck.DEFAULT_CODE) if path == "i" else (deck.DEFAULT_CODE, code) for code in codes]
        for code, values in zip(codes, model_tones(params, folder, f"law_{path}", path, sets)):
            readings[(path, code)] = values
    phasors = trim.by_tone(readings)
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
    results = []
    for start in starts:
        wanted, unwanted, _ = (abs(tone) for tone in characterise.sum_tones(time, output, start, record, point))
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
    measured = characterise.measure(folder, header, netlist, 27.0, 2.5, lo_runs=True)
    params, checks = fit(measured, folder)
    figures = {f"model_{name}": value for name, value in trim_figures(params, folder).items()}
    (rejection, _), = output_rejection(params, folder, "model_default", [(deck.DEFAULT_CODE,) * 2])
    figures["model_rejection_db"] = rejection
    figures["untrimmed_db"] = measured["untrimmed"]["rejection_db"]
    figures.update(checks)
    return figures


if __name__ == "__main__":
    deck.main(body)
