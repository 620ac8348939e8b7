# ----------------------------------------------------------------------------
# characterise.py  Block measurements of one sample for the model
# ----------------------------------------------------------------------------
import cmath
import math
from concurrent.futures import ThreadPoolExecutor

from . import deck, spectrum

POINT = deck.TRIM_POINT
WANTED = POINT["flo"] - POINT["fif"]
RECORD = 1 / POINT["fif"]
# The amplifier compresses a little at full drive, so the gain law read by .ac is scaled
# to the I path alone at codes 0 and 15. The phase law is read bit by bit, with code 15
# for the bend of its steps.
CODES = {"i": [deck.DEFAULT_CODE, 0, 15], "q": [deck.DEFAULT_CODE, 0, 1, 2, 4, 15]}
SETTLE = 1e-9
AC_FREQS = [0.95e9, 1.05e9, 1.15e9, 1.25e9, 1.35e9, 1.45e9]
LO_FREQS = [8.5e9, 11e9]
LO_START = 1.5e-9
LO_PERIODS = 5
# EMF of 1 V behind the 50 ohm source, injected as its Norton current
AC_CURRENT = 0.02
IF_NETS = {"i": ("xdut.fip", "xdut.fin"), "q": ("xdut.fqp", "xdut.fqn")}
GATE_NETS = {"i": ("xdut.mip", "xdut.min"), "q": ("xdut.mqp", "xdut.mqn")}
TRIM_CONDITION = (27.0, 2.5)


def conditions(temp, vdd):
    """The trim point's temperature and supply, then the corner's where they differ."""
    corner = (float(temp), float(vdd))
    return [TRIM_CONDITION] if corner == TRIM_CONDITION else [TRIM_CONDITION, corner]


def label(condition):
    return "trim" if condition == TRIM_CONDITION else "corner"


def code_windows(count):
    return [deck.WINDOW_START + index * (SETTLE + RECORD) for index in range(count)]


# ============================================================================
# Decks
# ============================================================================

def both_deck(header, netlist):
    """Both paths at the default code: the untrimmed figure, the sum phasor and the LO leak."""
    stop = deck.WINDOW_START + 2 * RECORD + deck.RECORD_MARGIN
    lines = [".control"] + deck.fingerprint_control(*TRIM_CONDITION)
    lines += ["save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)", deck.transient(stop),
              "let vout = v(outp) - v(outn)", "let vsum = v(xdut.sump) - v(xdut.sumn)",
              "wrdata both_out.txt vout", "wrdata both_sum.txt vsum", ".endc", ".end"]
    return deck.circuit(header, netlist, POINT, *TRIM_CONDITION) + "\n".join(lines) + "\n"


def single_deck(header, netlist, path, vdd=2.5):
    """One path alone with its own code stepped through CODES[path], read at the sum."""
    codes = CODES[path]
    array, held = ("g", "p") if path == "i" else ("p", "g")
    starts = code_windows(len(codes))
    schedule = [(0.0, codes[0])] + [(start - SETTLE, code) for start, code in zip(starts[1:], codes[1:])]
    pins = deck.stepped_pins(array, schedule, vdd) + deck.static_pins(held, deck.DEFAULT_CODE, vdd)
    stop = starts[-1] + RECORD + deck.RECORD_MARGIN
    lines = [".control"] + deck.fingerprint_control(*TRIM_CONDITION)
    lines += deck.set_code(array, codes[0], vdd)
    lines += ["save v(xdut.sump) v(xdut.sumn)", deck.transient(stop),
              "let vsum = v(xdut.sump) - v(xdut.sumn)", f"wrdata single_{path}.txt vsum", ".endc", ".end"]
    text = deck.circuit(header, netlist, POINT, *TRIM_CONDITION, ion=int(path == "i"), qon=int(path == "q"),
                        pins=pins)
    return text + "\n".join(lines) + "\n"


def ac_deck(header, netlist, temp, vdd):
    """IF paths by .ac with the LO held at its mid level, at each condition.

    Each path's transfer from the source EMF to its amplifier output over the IF band at the
    default code, and the I path's transfer at the IF over every gain code.
    """
    lines = [".control"] + deck.fingerprint_control(*TRIM_CONDITION)
    lines += ["save " + " ".join(f"v({net})" for pair in IF_NETS.values() for net in pair)]
    for condition in conditions(temp, vdd):
        name = label(condition)
        lines += [f"option temp={condition[0]:g}", f"alter vdd {condition[1]:g}", f"alter vdet {condition[1]:g}"]
        for path in ("i", "q"):
            plus, minus = IF_NETS[path]
            lines += deck.set_code("g", deck.DEFAULT_CODE, condition[1]) + deck.set_code("p", deck.DEFAULT_CODE, condition[1])
            lines += [f"alter @iaci[acmag] = {AC_CURRENT if path == 'i' else 0:g}",
                      f"alter @iacq[acmag] = {AC_CURRENT if path == 'q' else 0:g}",
                      f"ac lin {len(AC_FREQS)} {AC_FREQS[0]:g} {AC_FREQS[-1]:g}",
                      f"let h = v({plus}) - v({minus})"]
            for index in range(len(AC_FREQS)):
                lines += phasor_lines(f"ac_{name}_{path}_{index}", f"h[{index}]")
        lines += [f"alter @iaci[acmag] = {AC_CURRENT:g}", "alter @iacq[acmag] = 0"]
        plus, minus = IF_NETS["i"]
        for code in range(16):
            lines += deck.set_code("g", code, condition[1])
            lines += [f"ac lin 1 {POINT['fif']:g} {POINT['fif']:g}", f"let h = v({plus}) - v({minus})"]
            lines += phasor_lines(f"gain_{name}_{code}", "h")
    lines += [".endc", ".end"]
    sources = ["IACI 0 IFI DC 0 AC 0", "IACQ 0 IFQ DC 0 AC 0"]
    return deck.circuit(header, netlist, POINT, *TRIM_CONDITION) + "\n".join(sources + lines) + "\n"


def phasor_lines(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f"print {name}_re", f"print {name}_im"]


def lo_deck(header, netlist, flo, temp, vdd, name):
    """The LO alone, read at the mixer gates, for the LO paths against frequency."""
    stop = LO_START + LO_PERIODS / flo + deck.RECORD_MARGIN
    gates = " ".join(f"v({net})" for pair in GATE_NETS.values() for net in pair)
    lines = [".control"] + deck.fingerprint_control(temp, vdd)
    lines += [f"save {gates}", deck.transient(stop)]
    lines += [f"let gate_{path} = v({plus}) - v({minus})" for path, (plus, minus) in GATE_NETS.items()]
    lines += [f"wrdata {name}.txt gate_i gate_q", ".endc", ".end"]
    point = {"flo": flo, "fif": POINT["fif"]}
    return deck.circuit(header, netlist, point, temp, vdd, ion=0, qon=0) + "\n".join(lines) + "\n"


# ============================================================================
# Readings
# ============================================================================

def phasor(values, name, deck_name):
    real, imaginary = deck.require(values, [f"{name}_re", f"{name}_im"], deck_name)
    return complex(real, imaginary)


def read_both(folder):
    time, (output,) = spectrum.read_wave(folder / "both_out.txt")
    figures = spectrum.sideband(time, output, POINT["flo"], POINT["fif"], deck.WINDOW_START, 2 * RECORD,
                                coherent=True)
    time, (summed,) = spectrum.read_wave(folder / "both_sum.txt")
    family = spectrum.near_tones(POINT["flo"], POINT["fif"])
    fitted = dict(zip((round(f, -3) for f in family),
                      spectrum.tones(time, summed, deck.WINDOW_START, 2 * RECORD, family)))
    return figures, fitted[round(WANTED, -3)], fitted[round(POINT["flo"], -3)]


def read_single(folder, path):
    time, (summed,) = spectrum.read_wave(folder / f"single_{path}.txt")
    return {code: spectrum.tones(time, summed, start, RECORD, [WANTED])[0]
            for code, start in zip(CODES[path], code_windows(len(CODES[path])))}


def read_tilt(folder):
    """Wanted over image tone at the sum, in dB, of each path alone at the default code,
    averaged over both paths.

    One path alone gives both sidebands equally at the quads, so their ratio at the sum is
    the tilt of everything between the quads and the sum.
    """
    tilts = []
    for path in ("i", "q"):
        time, (summed,) = spectrum.read_wave(folder / f"single_{path}.txt")
        start = code_windows(len(CODES[path]))[CODES[path].index(deck.DEFAULT_CODE)]
        wanted, image = spectrum.tones(time, summed, start, RECORD, [WANTED, POINT["flo"] + POINT["fif"]])
        if abs(wanted) == 0 or abs(image) == 0:
            raise spectrum.MeasurementError(f"single_{path}: no wanted or image tone at the sum")
        tilts.append(spectrum.db(abs(wanted) / abs(image)))
    return sum(tilts) / len(tilts)


def read_gates(folder, name, flo):
    """Q gate fundamental over the I one, and the fundamental of each in volts."""
    time, (gate_i, gate_q) = spectrum.read_wave(folder / f"{name}.txt", 2)
    freqs = [flo, 2 * flo, 3 * flo]
    length = LO_PERIODS / flo
    first = spectrum.tones(time, gate_i, LO_START, length, freqs)[0]
    second = spectrum.tones(time, gate_q, LO_START, length, freqs)[0]
    if abs(first) == 0:
        raise spectrum.MeasurementError(f"{name}: no LO at the I gates")
    return second / first, abs(first)


# ============================================================================
# One sample
# ============================================================================

def measure(folder, header, netlist, temp, vdd):
    """Every block measurement of one sample, each deck in its own ngspice, side by side."""
    jobs = {"both": both_deck(header, netlist), "single_i": single_deck(header, netlist, "i"),
            "single_q": single_deck(header, netlist, "q"), "ac": ac_deck(header, netlist, temp, vdd)}
    for condition in conditions(temp, vdd):
        for flo in LO_FREQS:
            jobs[f"lo_{label(condition)}_{flo / 1e9:g}"] = lo_deck(header, netlist, flo, *condition,
                                                                    f"lo_{label(condition)}_{flo / 1e9:g}")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {name: pool.submit(deck.run, name, text, folder) for name, text in jobs.items()}
        values = {name: job.result() for name, job in running.items()}
    prints = {name: deck.fingerprint(found, name) for name, found in values.items()}
    deck.compare_fingerprints(prints)

    untrimmed, sum_wanted, sum_lo = read_both(folder)
    result = {
        "untrimmed": untrimmed,
        "sum_wanted": sum_wanted,
        "sum_lo": sum_lo,
        "i": read_single(folder, "i"),
        "q": read_single(folder, "q"),
        "tilt_db": read_tilt(folder),
        "fingerprints": prints,
        "conditions": {},
    }
    for condition in conditions(temp, vdd):
        name = label(condition)
        if_paths = {path: [phasor(values["ac"], f"ac_{name}_{path}_{index}", "ac")
                           for index in range(len(AC_FREQS))] for path in ("i", "q")}
        gain = {code: phasor(values["ac"], f"gain_{name}_{code}", "ac") for code in range(16)}
        gates = {flo: read_gates(folder, f"lo_{name}_{flo / 1e9:g}", flo) for flo in LO_FREQS}
        result["conditions"][condition] = {"if": if_paths, "gain": gain, "gates": gates}
    return result


def iq_of(measured):
    """Gain (dB) and phase (degrees) error of I against Q at the default code, at the sum."""
    return spectrum.iq_error(measured["i"][deck.DEFAULT_CODE], measured["q"][deck.DEFAULT_CODE])


def angle(value):
    return math.degrees(cmath.phase(value))
