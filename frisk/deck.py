# ----------------------------------------------------------------------------
# deck.py  Whole-macro decks built from one template
# ----------------------------------------------------------------------------
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
TOP_PORTS = ("IFI IFQ LOIP LOIN LOQP LOQN GTRIM3 GTRIM2 GTRIM1 GTRIM0 "
             "PTRIM3 PTRIM2 PTRIM1 PTRIM0 IBIAS OUTP OUTN VDD 0").split()
KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
TRIM_POINT = {"flo": 9.6e9, "fif": 1.2e9}
LOW_BAND = {"flo": 8.5e9, "fif": 1.45e9}
HIGH_BAND = {"flo": 11e9, "fif": 0.95e9}
DEFAULT_CODE = 8
WINDOW_START = 4e-9
RECORD_MARGIN = 10e-12
TIME_STEP = 1e-12
FINGERPRINT_NETS = {
    "fp_amp_i": ("xdut.xampi.lp", "xdut.xampi.ln"),
    "fp_amp_q": ("xdut.xampq.lp", "xdut.xampq.ln"),
    "fp_lo_i": ("xdut.xloi.cp", "xdut.xloi.cn"),
    "fp_lo_q": ("xdut.xloq.cp", "xdut.xloq.cn"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
FAILURE = re.compile(r"^(?!.*warning).*\berror\b|timestep too small|simulation interrupted|"
                     r"could not find|cannot (open|find)|aborted", re.IGNORECASE)


class DeckError(Exception):
    pass


# ============================================================================
# Template
# ============================================================================

def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} outside 0..15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), \
            Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def header(path, temp, vdd):
    """The sample's header with only its temperature and supply lines replaced."""
    text = Path(path).read_text()
    text, temps = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
    text, vdds = re.subn(r"(?m)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise DeckError(f"{path}: expected one .temp and one .param vdd line, found {temps} and {vdds}")
    return text


def probes(cells_text):
    """Terminal nets of every npn13G2 and sg13_lv device in the macro."""
    devices = netlist.flatten(cells_text, "frisk", "xdut", TOP_PORTS)
    hbts = [d for d in devices if d.model == "npn13g2"]
    lvs = [d for d in devices if d.model.startswith("sg13_lv_")]
    if not hbts:
        raise DeckError("no npn13G2 found in the macro")
    return hbts, lvs


def circuit(header_path, netlist_path, point, temp, vdd, ion=1, qon=1, gcode=DEFAULT_CODE,
            pcode=DEFAULT_CODE, qgain=1.0, qlag=0.0, terr=-1.0, pins=None):
    """The whole-macro deck; pins replaces the static trim-pin sources, as stepped ones."""
    # IBIAS is 100 uA unless a corner of the crossed set moves it
    params = dict(flo=point["flo"], fif=point["fif"], ion=ion, qon=qon, qgain=qgain, qlag=qlag, terr=terr,
                  ibias=float(os.environ.get("SIGNOFF_IBIAS", 100e-6)))
    lines = [f"FRISK whole macro at {temp:g} C and {vdd:g} V", header(header_path, temp, vdd).rstrip(),
             f".include {netlist_path}", f".include {ROOT / 'cells' / 'frisk.spice'}",
             f".include {ROOT / 'benches' / 'detector.inc'}"]
    lines += [f".param {key}={value:g}" for key, value in params.items()]
    lines += pins if pins is not None else static_pins("g", gcode, vdd) + static_pins("p", pcode, vdd)
    lines += [f".include {ROOT / 'benches' / 'stimulus.inc'}"]
    return "\n".join(lines) + "\n"


def static_pins(array, code, vdd):
    return [f"V{array.upper()}{bit} S{array.upper()}{bit} 0 {level * vdd:g}"
            for bit, level in zip((3, 2, 1, 0), bits(code))]


def stepped_pins(array, schedule, vdd, edge=50e-12):
    """Trim-pin sources that hold schedule[0][1] from the start and switch to each later
    (time, code) with a linear edge; the DC value is the first code, for the operating point."""
    lines = []
    for index, bit in enumerate((3, 2, 1, 0)):
        levels = [bits(code)[index] * vdd for _, code in schedule]
        points = [(0.0, levels[0])]
        for (when, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points += [(when, before), (when + edge, after)]
        pwl = " ".join(f"{time:.6g} {level:g}" for time, level in points)
        lines.append(f"V{array.upper()}{bit} S{array.upper()}{bit} 0 DC {levels[0]:g} PWL({pwl})")
    return lines


def code_set_pins(schedule, vdd):
    """Both arrays' trim pins through a schedule of (time, (gain, phase)) code sets."""
    return (stepped_pins("g", [(time, codes[0]) for time, codes in schedule], vdd)
            + stepped_pins("p", [(time, codes[1]) for time, codes in schedule], vdd))


def stepped_code_sets(code_sets, starts, settle, vdd):
    """Both arrays' trim pins stepped through (gain, phase) code sets, each set reaching
    its pins settle before its window starts; the first set holds from time 0."""
    times = [0.0] + [start - settle for start in starts[1:]]
    return code_set_pins(list(zip(times, code_sets)), vdd)


def set_code(source, code, vdd):
    return [f"alter v{source}{bit} {level * vdd:g}" for bit, level in zip((3, 2, 1, 0), bits(code))]


def fingerprint_saves():
    return "save " + " ".join(f"v({net})" for pair in FINGERPRINT_NETS.values() for net in pair)


def fingerprint_control(temp, vdd, suffix=""):
    """Operating point at 27 C, 2.5 V and code 8, then back to the deck's own conditions.

    Only the fingerprint nets are saved here. A save list stays in force for every later
    analysis, so a 'save all' would make each transient keep every vector of the macro.
    """
    lines = [fingerprint_saves(), "option temp=27", "alter vdd 2.5", "alter vdet 2.5"]
    lines += set_code("g", DEFAULT_CODE, 2.5) + set_code("p", DEFAULT_CODE, 2.5)
    lines += ["op"]
    for name, (plus, minus) in FINGERPRINT_NETS.items():
        lines += [f"let {name}{suffix} = 1e6*(v({plus}) - v({minus}))", f"print {name}{suffix}"]
    lines += [f"option temp={temp:g}", f"alter vdd {vdd:g}", f"alter vdet {vdd:g}"]
    lines += set_code("g", DEFAULT_CODE, vdd) + set_code("p", DEFAULT_CODE, vdd)
    return lines


def probe_control(hbts, lvs):
    """Largest Vce, forward Vbc and sg13_lv terminal voltage over the whole run."""
    lines, nets = [], set()

    def voltage(node):
        return "0" if node == "0" else f"v({node})"

    def extreme(name, function, plus, minus):
        lines.extend([f"let {name} = {function}({voltage(plus)} - {voltage(minus)})", f"print {name}"])

    for index, device in enumerate(hbts):
        collector, base, emitter = device.nodes[:3]
        nets.update((collector, base, emitter))
        extreme(f"probe_vce_{index}", "vecmax", collector, emitter)
        extreme(f"probe_vbc_{index}", "vecmax", base, collector)
    for index, device in enumerate(lvs):
        terminals = device.nodes[:4]
        nets.update(terminals)
        for first in range(4):
            for second in range(first + 1, 4):
                pair = f"probe_lv_{index}_{first}{second}"
                extreme(f"{pair}_hi", "vecmax", terminals[first], terminals[second])
                extreme(f"{pair}_lo", "vecmin", terminals[first], terminals[second])
    return lines, sorted(n for n in nets if n != "0")


def write_spiceinit(folder, osdi_files):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi_files]
    # written aside and renamed, because two decks of one bench may start together
    staged = Path(folder) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staged.write_text("\n".join(lines) + "\n")
    os.replace(staged, Path(folder) / ".spiceinit")


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    write_spiceinit(folder, [kit / (name + ".osdi") for name in KIT_OSDI])


# ============================================================================
# Running
# ============================================================================

SLOT_FOLDER = Path(os.environ.get("FRISK_SLOTS", "/tmp/frisk-ngspice-slots"))
SLOT_POLL = 0.2
CPU_LABEL = "ngspice CPU time:"


def core_count():
    return len(os.sched_getaffinity(0))


@contextmanager
def core_slot(count=None):
    """Hold one of count machine-wide slots while a simulation runs.

    signoff starts several samples at once and each bench runs its decks side by side, so
    without a shared limit the ngspice processes outnumber the cores several times over.
    A slot is an exclusive lock on one file, which the kernel drops when its holder dies.
    """
    count = count or core_count()
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(SLOT_FOLDER / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def run(name, text, folder, timeout=3600, init=spiceinit):
    """Run one deck in folder and return every 'name = number' line it printed.

    The log ends with the run's own CPU time, from which the run-time tables are summed.
    """
    folder = Path(folder)
    init(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with core_slot(), open(log, "w") as sink:
        began = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=sink,
                                   stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - began > timeout:
                process.kill()
                os.wait4(process.pid, 0)
                raise DeckError(f"{name}: ngspice ran past {timeout} s")
            time.sleep(SLOT_POLL)
        process.returncode = os.waitstatus_to_exitcode(status)
    printed = log.read_text(errors="replace")
    with open(log, "a") as sink:
        sink.write(f"{CPU_LABEL} {usage.ru_utime + usage.ru_stime:.2f} s\n")
    if process.returncode != 0:
        raise DeckError(f"{name}: ngspice exit {process.returncode}, see {log}")
    values = {}
    for line in printed.splitlines():
        if FAILURE.search(line):
            raise DeckError(f"{name}: {line.strip()} (see {log})")
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def require(values, names, deck_name):
    missing = [n for n in names if n not in values]
    if missing:
        raise DeckError(f"{deck_name}: no value printed for {', '.join(missing)}")
    return [values[n] for n in names]


def extremes(values, count_hbt, count_lv):
    """Figures of the device budget from the probe measures."""
    names = [f"probe_vce_{i}" for i in range(count_hbt)] + [f"probe_vbc_{i}" for i in range(count_hbt)]
    lv = [f"probe_lv_{i}_{a}{b}_{side}" for i in range(count_lv) for a in range(4) for b in range(a + 1, 4)
          for side in ("hi", "lo")]
    require(values, names + lv, "probes")
    result = {"hbt_vce_max_v": max(values[f"probe_vce_{i}"] for i in range(count_hbt)),
              "hbt_vbc_forward_max_v": max(values[f"probe_vbc_{i}"] for i in range(count_hbt))}
    if count_lv:
        result["lv_terminal_max_v"] = max(abs(values[n]) for n in lv)
    return result


def cells_text(netlist_path):
    return Path(netlist_path).read_text() + "\n" + (ROOT / "cells" / "frisk.spice").read_text()


def fingerprint(values, deck_name, suffix=""):
    return dict(zip(FINGERPRINT_NETS, require(values, [n + suffix for n in FINGERPRINT_NETS], deck_name)))


def compare_fingerprints(prints, tolerance_uv=10.0):
    """Fail when two decks of one sample disagree, which means they drew different mismatch."""
    names = list(prints)
    for other in names[1:]:
        for key in FINGERPRINT_NETS:
            if abs(prints[other][key] - prints[names[0]][key]) > tolerance_uv:
                raise DeckError(f"fingerprint {key} differs between {names[0]} "
                                f"({prints[names[0]][key]:.3f} uV) and {other} ({prints[other][key]:.3f} uV)")


def transient(stop, step=TIME_STEP):
    return f"tran {step:g} {stop:g} 0 {step:g}"


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    """Entry point of a command bench: figures on stdout, a message and exit 1 on any failure."""
    try:
        emit(body())
    except Exception as failure:  # every failure voids the run
        print(f"FAILED: {type(failure).__name__}: {failure}", file=sys.stderr)
        sys.exit(1)
