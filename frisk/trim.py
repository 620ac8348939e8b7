# ----------------------------------------------------------------------------
# trim.py  Trim bench: gain and phase codes read at net sum
# ----------------------------------------------------------------------------
import math
import os
from concurrent.futures import ThreadPoolExecutor

from . import characterise, deck, spectrum

POINT = deck.TRIM_POINT
ALL_CODES = list(range(16))
SHORT_CODES = [0, deck.DEFAULT_CODE, 15]
SQUARE_CODES = [0, deck.DEFAULT_CODE, 15]
RECORD = 1 / POINT["fif"]
SETTLE = 1e-9
TONES = ("wanted", "image")
SESSIONS = ("i", "q", "ref_i", "ref_q")


def windows(count):
    """Start of each code's coherent window; every code after the first settles for SETTLE."""
    return [deck.WINDOW_START + index * (SETTLE + RECORD) for index in range(count)]


def driven(path):
    """The IF path that a session drives: i or q, alone or as its reference."""
    return path[-1]


def session(path, codes, vdd):
    """Trim-pin sources of one session: the path's own array steps up through the codes and the
    other array holds the default. A reference session holds both at the default."""
    reference = path.startswith("ref")
    stepped = [deck.DEFAULT_CODE] * len(codes) if reference else codes
    schedule = [(start - SETTLE, code) for start, code in zip(windows(len(stepped)), stepped)]
    schedule[0] = (0.0, stepped[0])
    array, held = ("p", "g") if driven(path) == "q" else ("g", "p")
    return deck.stepped_pins(array, schedule, vdd) + deck.static_pins(held, deck.DEFAULT_CODE, vdd)


def control(path, codes, temp, vdd):
    stop = windows(len(codes))[-1] + RECORD + deck.RECORD_MARGIN
    first = deck.DEFAULT_CODE if path.startswith("ref") else codes[0]
    q_alone = driven(path) == "q"
    lines = [".control"] + deck.fingerprint_control(temp, vdd)
    lines += deck.set_code("p" if q_alone else "g", first, vdd)
    lines += [f"alter vion {0 if q_alone else 1}", f"alter vqon {1 if q_alone else 0}",
              "save v(xdut.sump) v(xdut.sumn)", deck.transient(stop),
              "let vsum = v(xdut.sump) - v(xdut.sumn)", f"wrdata sum_{path}.txt vsum"]
    # the same operating point again, to show that the run kept one mismatch draw
    lines += deck.fingerprint_control(temp, vdd, suffix="_end")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def window_phasors(wave, count):
    """Wanted and image phasors at net sum in each of the first count windows of a session."""
    time, (summed,) = spectrum.read_wave(wave)
    return [characterise.sum_tones(time, summed, start, RECORD)[:2] for start in windows(count)]


def read_phasors(folder, codes):
    """Phasors of both tones at net sum, I alone over the gain codes and Q alone over the
    phase codes, as {tone: {(path, code): phasor}}.

    The macro drifts by a few hundredths of a dB and degree over a session as the devices warm
    to their switching dissipation, and each path and tone drifts its own way. Each window is
    divided, tone by tone, by the window at the same time of its own path's reference session,
    which holds both codes at the default.
    """
    readings = {}
    for path in ("i", "q"):
        reference = window_phasors(folder / f"sum_ref_{path}.txt", len(codes))
        for code, values, held in zip(codes, window_phasors(folder / f"sum_{path}.txt", len(codes)), reference):
            readings[(path, code)] = [value * first / now for value, first, now in zip(values, reference[0], held)]
    return by_tone(readings)


def by_tone(readings):
    """{(path, code): (wanted, image)} as {tone: {(path, code): phasor}}."""
    return {tone: {key: values[index] for key, values in readings.items()} for index, tone in enumerate(TONES)}


# ============================================================================
# Figures
# ============================================================================

def reach(errors):
    """Reach on each side of balance, the shorter of the two, whatever the sign of the slope."""
    ends = (errors[0], errors[15])
    return min(max(ends), -min(ends))


def largest_step(errors, codes):
    """Largest change between neighbouring codes of the run."""
    return max(abs(errors[b] - errors[a]) for a, b in zip(codes, codes[1:]))


def largest_slope(values):
    """Largest change per code over the halves of the range, codes 0 to 8 and 8 to 15.

    Every corner reads the cross terms the same way. Over a half range the slope is not
    moved by the one-code ripple that the carry of a binary array leaves in a single step.
    """
    return max(abs(values[b] - values[a]) / (b - a) for a, b in zip(SQUARE_CODES, SQUARE_CODES[1:]))


def step_ratio(errors, codes):
    steps = [abs(errors[b] - errors[a]) for a, b in zip(codes, codes[1:])]
    if min(steps) <= 0:
        raise spectrum.MeasurementError("a trim step of zero")
    return max(steps) / min(steps)


def iq_error(phasors, gcode, pcode):
    """I/Q error that the image sees, from each path's own image tone at net sum.

    Both paths running, the image is I's image times one less this error, so the error is
    minus I's image over Q's, given as I against Q in dB and degrees like a wanted-tone ratio.
    """
    image = phasors["image"]
    return spectrum.iq_error(image[("i", gcode)], -image[("q", pcode)])


def gain_error(phasors, gcode, pcode):
    return iq_error(phasors, gcode, pcode)[0]


def phase_error(phasors, gcode, pcode):
    return iq_error(phasors, gcode, pcode)[1]


def angle(phasor):
    return math.degrees(math.atan2(phasor.imag, phasor.real))


def unwrap(degrees):
    return (degrees + 180) % 360 - 180


def cross_terms(phasors, codes, tone):
    """I phase per gain code and Q gain per phase code on one tone of each path alone."""
    default = deck.DEFAULT_CODE
    single = phasors[tone]
    i_phase = {g: angle(single[("i", g)]) for g in codes}
    i_phase = {g: i_phase[default] + unwrap(value - i_phase[default]) for g, value in i_phase.items()}
    q_gain = {p: spectrum.db(abs(single[("q", p)])) for p in codes}
    return largest_slope(i_phase), largest_slope(q_gain)


def analyse(phasors, codes):
    """Trim figures over the code square from single-path phasors of both tones.

    The I path depends only on the gain code and the Q path only on the phase code, so the
    I/Q error at any pair of codes follows from the two single-path runs. Gain, phase, reach
    and step are those of the error that the image sees. The cross terms are read on the
    wanted tone of each path alone, and printed on its image tone as well.
    """
    default = deck.DEFAULT_CODE
    gain_reach = min(reach({g: gain_error(phasors, g, p) for g in codes}) for p in SQUARE_CODES)
    phase_reach = min(reach({p: phase_error(phasors, g, p) for p in codes}) for g in SQUARE_CODES)
    gain = {g: gain_error(phasors, g, default) for g in codes}
    phase = {p: phase_error(phasors, default, p) for p in codes}
    gain_cross, phase_cross = cross_terms(phasors, codes, "wanted")
    gain_cross_image, phase_cross_image = cross_terms(phasors, codes, "image")
    figures = {
        "gain_range_db": gain_reach,
        "phase_range_deg": phase_reach,
        "gain_lsb_db": (gain[15] - gain[0]) / 15,
        "phase_lsb_deg": (phase[15] - phase[0]) / 15,
        "gain_cross_deg": gain_cross,
        "phase_cross_db": phase_cross,
        "gain_cross_image_deg": gain_cross_image,
        "phase_cross_image_db": phase_cross_image,
        "gain_at_default_db": gain[default],
        "phase_at_default_deg": phase[default],
    }
    if codes == ALL_CODES:
        figures["gain_step_db"] = largest_step(gain, codes)
        figures["phase_step_deg"] = largest_step(phase, codes)
        figures["gain_step_ratio"] = step_ratio(gain, codes)
        figures["phase_step_ratio"] = step_ratio(phase, codes)
    return figures


def body():
    header_path, netlist_path, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    codes = ALL_CODES if os.environ.get("SIGNOFF_CORNER") == "tt" else SHORT_CODES

    # The four sessions run side by side, each in its own ngspice, on one netlist and
    # header, so the fingerprints must agree across all of them.
    with ThreadPoolExecutor(max_workers=len(SESSIONS)) as pool:
        jobs = {}
        for path in SESSIONS:
            text = deck.circuit(header_path, netlist_path, POINT, temp, vdd, pins=session(path, codes, vdd))
            jobs[path] = pool.submit(deck.run, f"trim_{path}", text + control(path, codes, temp, vdd), folder)
        results = {path: job.result() for path, job in jobs.items()}
    prints = {}
    for path, values in results.items():
        prints[f"trim_{path} start"] = deck.fingerprint(values, f"trim_{path}")
        prints[f"trim_{path} end"] = deck.fingerprint(values, f"trim_{path}", suffix="_end")
    deck.compare_fingerprints(prints)

    return analyse(read_phasors(folder, codes), codes)


if __name__ == "__main__":
    deck.main(body)
