# ----------------------------------------------------------------------------
# characterise.py  Block measurements of one sample for the model
# ----------------------------------------------------------------------------
import cmath
import math
from concurrent.futures import ThreadPoolExecutor

from . import deck, spectrum

POINT = deck.TRIM_POINT
WANTED = POINT["flo"] - POINT["fif"]
IMAGE = POINT["flo"] + POINT["fif"]
RECORD = 1 / POINT["fif"]
SETTLE = 1e-9
DEFAULT = (deck.DEFAULT_CODE, deck.DEFAULT_CODE)
# Both paths run throughout. The default code holds two records, for the untrimmed figure
# and its settling check, and each stepped code one record after SETTLE.
STEPS = [DEFAULT, (0, 8), (15, 8), (8, 0), (8, 15)]
GAIN_STEPS = STEPS[:3]
FIRST = 2 * RECORD
AC_FREQS = [0.95e9, 1.05e9, 1.15e9, 1.25e9, 1.35e9, 1.45e9]
LO_FREQS = [8.5e9, 11e9]
# phase law by one linear sweep, 0.1 GHz a point, read at 8.5, 9.6 and 11 GHz
PHASE_SWEEP = (8.5e9, 11e9, 26)
PHASE_FREQS = {8.5e9: 0, 9.6e9: 11, 11e9: 25}
LO_START = 1.5e-9
LO_PERIODS = 5
# EMF of 1 V behind the 50 ohm source, injected as its Norton current
AC_CURRENT = 0.02
IF_NETS = {"i": ("xdut.fip", "xdut.fin"), "q": ("xdut.fqp", "xdut.fqn")}
GATE_NETS = {"i": ("xdut.mip", "xdut.min"), "q": ("xdut.mqp", "xdut.mqn")}
ATTENUATOR_NET = "xdut.ti"
TRIM_NODE_NETS = ("xdut.aqp", "xdut.aqn")
TRIM_CONDITION = (27.0, 2.5)
THIRD = 3 * POINT["flo"] + POINT["fif"]
THIRD_FLOOR = 1e-3
# The limiter alone: the wanted tone at net sum's level from the sum node's source
# resistance, alone, then with the image 15 to 30 dB under it, then with a tone of the
# quads' third-harmonic band, 3 f_LO - f_IF, 20 and 30 dB under it, each window one IF
# period after LIMITER_SETTLE. The small-signal gain comes from .ac at the wanted tone.
LIMITER_EMF = 0.115
LIMITER_SOURCE = 175.0
LIMITER_IMAGES_DB = (15.0, 20.0, 25.0, 30.0)
LIMITER_THIRDS_DB = (20.0, 30.0)
THIRD_IMAGE = 3 * POINT["flo"] - POINT["fif"]
LIMITER_START = 3e-9
LIMITER_SETTLE = 0.5e-9


def conditions(temp, vdd):
    """The trim point's temperature and supply, then the corner's where they differ."""
    corner = (float(temp), float(vdd))
    return [TRIM_CONDITION] if corner == TRIM_CONDITION else [TRIM_CONDITION, corner]


def label(condition):
    return "trim" if condition == TRIM_CONDITION else "corner"


def code_windows(count):
    return [deck.WINDOW_START + index * (SETTLE + RECORD) for index in range(count)]


def step_windows(count):
    """Start and length of each window of the stepped run."""
    starts = [deck.WINDOW_START] + [deck.WINDOW_START + FIRST + SETTLE + index * (SETTLE + RECORD)
                                    for index in range(count - 1)]
    return list(zip(starts, [FIRST] + [RECORD] * (count - 1)))


def gate_lines():
    return [f"let gate_{path} = v({plus}) - v({minus})" for path, (plus, minus) in GATE_NETS.items()]


def gate_saves():
    return " ".join(f"v({net})" for pair in GATE_NETS.values() for net in pair)


# ============================================================================
# Decks
# ============================================================================

def stepped_deck(header, netlist, steps=STEPS, gates=True, name="stepped"):
    """Both paths at the trim point, from the first code set through the others."""
    windows = step_windows(len(steps))
    pins = deck.stepped_code_sets(steps, [start for start, _ in windows], SETTLE, TRIM_CONDITION[1])
    stop = windows[-1][0] + windows[-1][1] + deck.RECORD_MARGIN
    saves = "save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)" + (" " + gate_saves() if gates else "")
    lines = [".control"] + deck.fingerprint_control(*TRIM_CONDITION)
    lines += deck.set_code("g", steps[0][0], TRIM_CONDITION[1]) + deck.set_code("p", steps[0][1], TRIM_CONDITION[1])
    lines += [saves, deck.transient(stop),
              "let vout = v(outp) - v(outn)", "let vsum = v(xdut.sump) - v(xdut.sumn)"]
    lines += gate_lines() if gates else []
    lines += [f"wrdata {name}.txt vout vsum" + (" gate_i gate_q" if gates else ""), ".endc", ".end"]
    text = deck.circuit(header, netlist, POINT, *TRIM_CONDITION, pins=pins)
    return text + "\n".join(lines) + "\n"


def alone_deck(header, netlist):
    """I alone at the default code, read at the sum, for each path's rotation."""
    stop = deck.WINDOW_START + RECORD + deck.RECORD_MARGIN
    lines = [".control"] + deck.fingerprint_control(*TRIM_CONDITION)
    lines += ["save v(xdut.sump) v(xdut.sumn)", deck.transient(stop),
              "let vsum = v(xdut.sump) - v(xdut.sumn)", "wrdata alone_i.txt vsum", ".endc", ".end"]
    return deck.circuit(header, netlist, POINT, *TRIM_CONDITION, ion=1, qon=0) + "\n".join(lines) + "\n"


def ac_deck(header, netlist, temp, vdd, paths=True, phase=True):
    """Small-signal laws with the LO held at its mid level, at each condition.

    The gain law at the attenuator node over every gain code at the IF, and with paths
    each IF path from the source EMF to its amplifier output over the IF band. With phase,
    the phase law at the Q follower bases over every phase code across the LO band, at the
    trim point's condition.
    """
    nets = [ATTENUATOR_NET] + ([net for pair in IF_NETS.values() for net in pair] if paths else [])
    nets += list(TRIM_NODE_NETS) if phase else []
    lines = [".control"] + deck.fingerprint_control(*TRIM_CONDITION)
    lines += ["save " + " ".join(f"v({net})" for net in nets)]
    for condition in conditions(temp, vdd) if paths else [TRIM_CONDITION]:
        name = label(condition)
        lines += [f"option temp={condition[0]:g}", f"alter vdd {condition[1]:g}", f"alter vdet {condition[1]:g}"]
        lines += deck.set_code("g", deck.DEFAULT_CODE, condition[1]) + deck.set_code("p", deck.DEFAULT_CODE, condition[1])
        for path in ("i", "q") if paths else ():
            plus, minus = IF_NETS[path]
            lines += [f"alter @iaci[acmag] = {AC_CURRENT if path == 'i' else 0:g}",
                      f"alter @iacq[acmag] = {AC_CURRENT if path == 'q' else 0:g}",
                      f"ac lin {len(AC_FREQS)} {AC_FREQS[0]:g} {AC_FREQS[-1]:g}",
                      f"let h = v({plus}) - v({minus})"]
            for index in range(len(AC_FREQS)):
                lines += phasor_lines(f"ac_{name}_{path}_{index}", f"h[{index}]")
        lines += [f"alter @iaci[acmag] = {AC_CURRENT:g}", "alter @iacq[acmag] = 0"]
        for code in range(16):
            lines += deck.set_code("g", code, condition[1])
            lines += [f"ac lin 1 {POINT['fif']:g} {POINT['fif']:g}", f"let h = v({ATTENUATOR_NET})"]
            lines += phasor_lines(f"gain_{name}_{code}", "h")
        lines += deck.set_code("g", deck.DEFAULT_CODE, condition[1])
        if phase and condition == TRIM_CONDITION:
            plus, minus = TRIM_NODE_NETS
            first, last, count = PHASE_SWEEP
            lines += ["alter @iaci[acmag] = 0", f"alter @iaclq[acmag] = {AC_CURRENT:g}"]
            for code in range(16):
                lines += deck.set_code("p", code, condition[1])
                lines += [f"ac lin {count} {first:g} {last:g}", f"let h = v({plus}) - v({minus})"]
                for freq, index in PHASE_FREQS.items():
                    lines += phasor_lines(f"phase_{code}_{freq / 1e9:g}".replace(".", "p"), f"h[{index}]")
            lines += ["alter @iaclq[acmag] = 0"] + deck.set_code("p", deck.DEFAULT_CODE, condition[1])
    lines += [".endc", ".end"]
    # IACLQ drives the Q LO pins differentially, into LOQP and out of LOQN
    sources = ["IACI 0 IFI DC 0 AC 0", "IACQ 0 IFQ DC 0 AC 0", "IACLQ LOQN LOQP DC 0 AC 0"]
    return deck.circuit(header, netlist, POINT, *TRIM_CONDITION) + "\n".join(sources + lines) + "\n"


def limiter_windows():
    """Start of the wanted-only window, of each image window and of each third-band window
    of the limiter deck."""
    count = 1 + len(LIMITER_IMAGES_DB) + len(LIMITER_THIRDS_DB)
    return [LIMITER_START + index * (LIMITER_SETTLE + RECORD) for index in range(count)]


def amplitude_steps(starts, levels):
    """PWL points of a tone that is off until its first window and then stands at each
    level under LIMITER_EMF, each from LIMITER_SETTLE before its window."""
    points = [(0.0, 0.0)]
    for start, level in zip(starts, levels):
        amplitude = 0.0 if level is None else LIMITER_EMF * 10 ** (-level / 20)
        points += [(start - LIMITER_SETTLE, points[-1][1]), (start - LIMITER_SETTLE + 50e-12, amplitude)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def limiter_deck(header, netlist):
    """The limiter alone with its bias cell and detector load, at the trim point's condition.

    Each side of net sum is driven from the sum node's source resistance, about two quad
    branches of a 100 ohm summing resistor, a 200 ohm switch and the follower in parallel,
    about the bias cell's VCH as the quads hold it. The limiter draws its own mismatch here,
    not the macro's.
    """
    temp, vdd = TRIM_CONDITION
    starts = limiter_windows()
    image_levels = list(LIMITER_IMAGES_DB) + [None] * len(LIMITER_THIRDS_DB)
    third_levels = [None] * len(LIMITER_IMAGES_DB) + list(LIMITER_THIRDS_DB)
    tones = (f"{LIMITER_EMF:g}*sin(2*pi*{WANTED:g}*time) + v(ai)*sin(2*pi*{IMAGE:g}*time)"
             f" + v(at)*sin(2*pi*{THIRD_IMAGE:g}*time)")
    stop = starts[-1] + RECORD + deck.RECORD_MARGIN
    lines = [f"FRISK limiter alone at {temp:g} C and {vdd:g} V", deck.header(header, temp, vdd).rstrip(),
             f".include {netlist}", f".include {deck.ROOT / 'benches' / 'detector.inc'}",
             f"Vdd VDD 0 {vdd:g}", f"Vdet VDET 0 {vdd:g}", "Ibias VDD IBIAS 100u",
             "XBIAS IBIAS NB VCH VG VDD 0 bias",
             f"VAI AI 0 PWL({amplitude_steps(starts[1:], image_levels)})",
             f"VAT AT 0 PWL({amplitude_steps(starts[1:], third_levels)})",
             f"BSP SSP VCH V = 0.5*({tones})", f"BSN SSN VCH V = -0.5*({tones})",
             "VACP ASP SSP DC 0 AC 0.5", "VACN ASN SSN DC 0 AC 0.5 180",
             f"RSP ASP SUMP {LIMITER_SOURCE:g}", f"RSN ASN SUMN {LIMITER_SOURCE:g}",
             "XWSP SUMP 0 cparasitic c=10f", "XWSN SUMN 0 cparasitic c=10f",
             "XWOP OUTP 0 cparasitic c=5f", "XWON OUTN 0 cparasitic c=5f", "XWNB NB 0 cparasitic c=50f",
             "XLIM SUMP SUMN OUTP OUTN NB VDD 0 limiter", "XDET OUTP OUTN VDET 0 detector",
             ".control", "save v(sump) v(sumn) v(outp) v(outn)",
             f"ac lin 1 {WANTED:g} {WANTED:g}", "let gain = (v(outp) - v(outn))/(v(sump) - v(sumn))"]
    lines += phasor_lines("limiter_gain", "gain")
    lines += ["alter @vacp[acmag] = 0", "alter @vacn[acmag] = 0", deck.transient(stop),
              "let vin = v(sump) - v(sumn)", "let vout = v(outp) - v(outn)",
              "wrdata limiter.txt vin vout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_limiter(values, folder):
    """The limiter deck's small-signal gain and limited wanted tone, its gain in rejection
    in each image window and how far under the wanted tone each third-band tone lands as
    image, with the input tones of each window."""
    gain = abs(phasor(values, "limiter_gain", "limiter"))
    time, (vin, vout) = spectrum.read_wave(folder / "limiter.txt", 2)
    windows = []
    for start in limiter_windows():
        into = spectrum.tones(time, vin, start, RECORD, [WANTED, IMAGE, THIRD_IMAGE])
        out = spectrum.tones(time, vout, start, RECORD, [WANTED, IMAGE])
        if min(abs(into[0]), abs(out[0])) == 0:
            raise spectrum.MeasurementError("limiter: no wanted tone")
        windows.append((into, out))
    if gain <= 0:
        raise spectrum.MeasurementError("limiter: no small-signal gain")

    def ratio(first, second):
        return spectrum.db(abs(first) / abs(second))

    count = len(LIMITER_IMAGES_DB)
    return {
        "gain": gain,
        "limited": windows[0][1][0],
        "images": [((into[0], into[1]), ratio(*out) - ratio(into[0], into[1]))
                   for into, out in windows[1:1 + count]],
        "thirds": [((into[0], into[2]), ratio(*out) - ratio(into[0], into[2]))
                   for into, out in windows[1 + count:]],
    }


def phasor_lines(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f"print {name}_re", f"print {name}_im"]


def lo_deck(header, netlist, flo, temp, vdd, name):
    """The LO alone, read at the mixer gates, for the LO paths against frequency."""
    stop = LO_START + LO_PERIODS / flo + deck.RECORD_MARGIN
    lines = [".control"] + deck.fingerprint_control(temp, vdd)
    lines += [f"save {gate_saves()}", deck.transient(stop)] + gate_lines()
    lines += [f"wrdata {name}.txt gate_i gate_q", ".endc", ".end"]
    point = {"flo": flo, "fif": POINT["fif"]}
    return deck.circuit(header, netlist, point, temp, vdd, ion=0, qon=0) + "\n".join(lines) + "\n"


# ============================================================================
# Readings
# ============================================================================

def phasor(values, name, deck_name):
    real, imaginary = deck.require(values, [f"{name}_re", f"{name}_im"], deck_name)
    return complex(real, imaginary)


def sum_tones(time, wave, start, length, point=POINT, window="rect"):
    """Wanted, image and LO phasors in one window, with the mixing products near the LO fitted too."""
    family = spectrum.near_tones(point["flo"], point["fif"])
    fitted = dict(zip((round(f, -3) for f in family), spectrum.tones(time, wave, start, length, family, window)))
    wanted, image, lo = (fitted[round(f, -3)] for f in (point["flo"] - point["fif"], point["flo"] + point["fif"],
                                                           point["flo"]))
    if abs(wanted) == 0 or abs(image) == 0:
        raise spectrum.MeasurementError(f"no wanted or image tone in the window at {start:.4g} s")
    return wanted, image, lo


def gate_ratio(time, gate_i, gate_q, flo, start, length, name):
    """Q gate fundamental over the I one."""
    freqs = [flo, 2 * flo, 3 * flo]
    first = spectrum.tones(time, gate_i, start, length, freqs)[0]
    second = spectrum.tones(time, gate_q, start, length, freqs)[0]
    if abs(first) == 0 or abs(second) == 0:
        raise spectrum.MeasurementError(f"{name}: no LO at the gates")
    return second / first


def read_stepped(folder, steps=STEPS, gates=True, name="stepped"):
    """The output figures of the first code set, each window's sum phasors and output
    rejection, and the gates in the first window."""
    time, waves = spectrum.read_wave(folder / f"{name}.txt", 4 if gates else 2)
    windows = step_windows(len(steps))
    untrimmed = spectrum.sideband(time, waves[0], POINT["flo"], POINT["fif"], *windows[0], coherent=True)
    sums = {codes: sum_tones(time, waves[1], start, length) for codes, (start, length) in zip(steps, windows)}
    outputs = {}
    for codes, (start, length) in zip(steps, windows):
        wanted, image, _ = sum_tones(time, waves[0], start, length)
        outputs[codes] = spectrum.db(abs(wanted) / abs(image))
    wanted, third = spectrum.tones(time, waves[1], *windows[0], [WANTED, THIRD])
    # the quads' third harmonic puts it about 20 dB under the wanted tone
    if abs(third) < THIRD_FLOOR * abs(wanted):
        raise spectrum.MeasurementError(f"{name}: no third-harmonic band at the sum")
    result = {"untrimmed": untrimmed, "sums": sums, "outputs": outputs,
              "third_db": spectrum.db(abs(third) / abs(wanted))}
    if gates:
        result["gates"] = gate_ratio(time, waves[2], waves[3], POINT["flo"], *windows[0], name)
    return result


def read_alone(folder):
    """Wanted and image phasors of I alone at the sum."""
    time, (summed,) = spectrum.read_wave(folder / "alone_i.txt")
    wanted, image, _ = sum_tones(time, summed, deck.WINDOW_START, RECORD)
    return wanted, image


def read_gates(folder, name, flo):
    time, (gate_i, gate_q) = spectrum.read_wave(folder / f"{name}.txt", 2)
    return gate_ratio(time, gate_i, gate_q, flo, LO_START, LO_PERIODS / flo, name)


def read_ac(values, temp, vdd, paths=True, phase=True):
    """The .ac laws of every condition, and the phase law at the trim point's condition."""
    laws = {}
    for condition in conditions(temp, vdd) if paths else [TRIM_CONDITION]:
        name = label(condition)
        found = {"gain": {code: phasor(values, f"gain_{name}_{code}", "ac") for code in range(16)}}
        if paths:
            found["if"] = {path: [phasor(values, f"ac_{name}_{path}_{index}", "ac") for index in range(len(AC_FREQS))]
                           for path in ("i", "q")}
        laws[condition] = found
    if phase:
        laws[TRIM_CONDITION]["phase"] = {
            freq: {code: phasor(values, f"phase_{code}_{freq / 1e9:g}".replace(".", "p"), "ac") for code in range(16)}
            for freq in PHASE_FREQS}
    for condition, found in laws.items():
        for law, readings in found.items():
            if any(not cmath.isfinite(value) or value == 0 for value in readings_of(readings)):
                raise spectrum.MeasurementError(f"ac: a {law} reading at {label(condition)} is zero or not finite")
    return laws


def readings_of(nested):
    """Every phasor of a law, however its readings are grouped."""
    if isinstance(nested, dict):
        return [value for inner in nested.values() for value in readings_of(inner)]
    if isinstance(nested, list):
        return [value for inner in nested for value in readings_of(inner)]
    return [nested]


# ============================================================================
# I/Q error from the image
# ============================================================================

def image_error(image_ratio, rotation):
    """I over Q as the image at the sum sees it, from both paths' image over wanted.

    One path alone gives the image over wanted R, the rotation of everything between the
    source and the sum. With both paths the ratio is R (1 - s) / (1 + s), where s is Q
    over I as the image cancels it, so dividing by R leaves the error alone.
    """
    if rotation == 0:
        raise spectrum.MeasurementError("a path's rotation of zero")
    ratio = image_ratio / rotation
    if ratio == 1:
        raise spectrum.MeasurementError("no Q path in the image")
    return (1 + ratio) / (1 - ratio)


def rotation_from_gain_steps(sums, steps=GAIN_STEPS):
    """I's own image over wanted from the change that the gain steps make at the sum.

    A gain code moves only the I path, so its image and wanted tone change in I's ratio.
    """
    default = sums[steps[0]]
    moved = [(sums[codes][1] - default[1]) / (sums[codes][0] - default[0]) for codes in steps[1:]]
    return sum(moved) / len(moved)


def iq_errors(sums, rotation):
    """I over Q at each stepped code, as the image sees it."""
    return {codes: image_error(image / wanted, rotation) for codes, (wanted, image, _) in sums.items()}


# ============================================================================
# One sample
# ============================================================================

def run_decks(jobs, folder, blocks=()):
    """Each deck in its own ngspice, side by side, with the fingerprints of the whole-macro
    decks compared; the decks named in blocks hold one block and print none."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {name: pool.submit(deck.run, name, text, folder) for name, text in jobs.items()}
        values = {name: job.result() for name, job in running.items()}
    prints = {name: deck.fingerprint(found, name) for name, found in values.items() if name not in blocks}
    deck.compare_fingerprints(prints)
    return values, prints


def measure(folder, header, netlist, temp, vdd, lo_runs=False):
    """Every block measurement of one sample at the trim point, with the .ac laws at the
    corner's conditions too; lo_runs adds the LO alone at both ends of the band."""
    jobs = {"stepped": stepped_deck(header, netlist), "alone_i": alone_deck(header, netlist),
            "ac": ac_deck(header, netlist, temp, vdd), "limiter": limiter_deck(header, netlist)}
    if lo_runs:
        for flo in LO_FREQS:
            jobs[f"lo_{flo / 1e9:g}"] = lo_deck(header, netlist, flo, *TRIM_CONDITION, f"lo_{flo / 1e9:g}")
    values, prints = run_decks(jobs, folder, blocks=("limiter",))

    stepped = read_stepped(folder)
    alone = read_alone(folder)
    rotation = alone[1] / alone[0]
    default = stepped["sums"][DEFAULT]
    result = {
        "untrimmed": stepped["untrimmed"],
        "outputs": stepped["outputs"],
        "sums": stepped["sums"],
        "sum_wanted": default[0],
        "sum_lo": default[2],
        "tilt_db": spectrum.db(abs(alone[0]) / abs(alone[1])),
        "third_db": stepped["third_db"],
        "limiter": read_limiter(values["limiter"], folder),
        "iq": iq_errors(stepped["sums"], rotation),
        "gates": stepped["gates"],
        "laws": read_ac(values["ac"], temp, vdd),
        "fingerprints": prints,
    }
    if lo_runs:
        result["lo_gates"] = {flo: read_gates(folder, f"lo_{flo / 1e9:g}", flo) for flo in LO_FREQS}
    return result


def angle(value):
    return math.degrees(cmath.phase(value))
