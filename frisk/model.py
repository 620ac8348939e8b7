# ----------------------------------------------------------------------------
# model.py  Whole-macro decks on the behavioural model
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

from . import deck, spectrum

SOURCE = deck.ROOT / "model" / "frisk.va"
OSDI = deck.ROOT / "build" / "model" / "frisk.osdi"
PINS = ("IFI IFQ LOIP LOIN LOQP LOQN GTRIM3 GTRIM2 GTRIM1 GTRIM0 "
        "PTRIM3 PTRIM2 PTRIM1 PTRIM0 IBIAS OUTP OUTN VDD VSS").split()
MODEL_NAME = "frisk_model"
PER_LINE = 4

# stands in for benches/detector.inc with its wire load only
DETECTOR = [
    ".subckt detector INP INN VDET VSS",
    "CINP INP VSS 30f",
    "CINN INN VSS 30f",
    ".ends detector",
]


# ============================================================================
# Template
# ============================================================================

def parameters():
    """Default of every model parameter, by name, in the order of its source."""
    found = re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)\s*=\s*([-+.\deE]+)", SOURCE.read_text())
    return {name: float(value) for name, value in found}


def macro(params):
    """A .subckt frisk holding one instance of the model, with params on its card."""
    unknown = sorted(set(params) - set(parameters()))
    if unknown:
        raise ValueError(f"unknown model parameter {', '.join(unknown)}")
    settings = [f"{key}={float(value):.12g}" for key, value in params.items()]
    lines = [f".subckt frisk {' '.join(PINS[:10])}", f"+ {' '.join(PINS[10:])}",
             f".model {MODEL_NAME} frisk"]
    lines += ["+ " + " ".join(settings[index:index + PER_LINE])
              for index in range(0, len(settings), PER_LINE)]
    lines += [f"NFRISK {' '.join(PINS[:10])}", f"+ {' '.join(PINS[10:])} {MODEL_NAME}", ".ends frisk"]
    return lines


def circuit(params, point, temp, vdd, ion=1, qon=1, gcode=deck.DEFAULT_CODE,
            pcode=deck.DEFAULT_CODE, qgain=1.0, qlag=0.0, terr=-1.0, pins=None):
    """The whole-macro deck of frisk.deck.circuit, with the model in place of the cells."""
    values = dict(flo=point["flo"], fif=point["fif"], ion=ion, qon=qon, qgain=qgain, qlag=qlag, terr=terr,
                  ibias=float(os.environ.get("SIGNOFF_IBIAS", 100e-6)))
    lines = [f"FRISK model at {temp:g} C and {vdd:g} V", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += macro(params) + DETECTOR
    lines += [f".param {key}={value:g}" for key, value in values.items()]
    lines += pins if pins is not None else deck.static_pins("g", gcode, vdd) + deck.static_pins("p", pcode, vdd)
    lines += [f".include {deck.ROOT / 'benches' / 'stimulus.inc'}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Running
# ============================================================================

def spiceinit(folder):
    if not OSDI.is_file():
        raise deck.DeckError(f"{OSDI} is missing; build it with make model")
    deck.write_spiceinit(folder, [OSDI])


def run(name, text, folder, timeout=300):
    """Run one model deck in folder and return every 'name = number' line it printed."""
    return deck.run(name, text, folder, timeout=timeout, init=spiceinit)


# ============================================================================
# Stepped runs
# ============================================================================

SUM_NODE = "n.xdut.nfrisk#summed"
SETTLE = 0.2e-9
# The quads switch within a few picoseconds, and a 1 ps step moves a phase code's turn of
# the switching by up to 0.11 degree; a quarter of it agrees with the fit's own reading
# of the model's LO within 0.01 degree.
TIME_STEP = 0.25e-12


def windows(count, record):
    return [deck.WINDOW_START + index * (SETTLE + record) for index in range(count)]


def stepped(params, name, folder, code_sets, point, temp=27.0, vdd=2.5, record=None, **sources):
    """One model run through the code sets; the output and the sum, with each window's start."""
    record = record if record is not None else 1 / point["fif"]
    starts = windows(len(code_sets), record)
    stop = starts[-1] + record + deck.RECORD_MARGIN
    pins = deck.stepped_code_sets(code_sets, starts, SETTLE, vdd)
    text = circuit(params, point, temp, vdd, pins=pins, **sources)
    control = [".control", f"save v(outp) v(outn) v({SUM_NODE})", deck.transient(stop, TIME_STEP),
               "let vout = v(outp) - v(outn)", f"let vsum = v({SUM_NODE})",
               f"wrdata {name}.txt vout vsum", ".endc", ".end"]
    run(name, text + "\n".join(control) + "\n", folder)
    time, (output, summed) = spectrum.read_wave(Path(folder) / f"{name}.txt", 2)
    return time, output, summed, starts, record
