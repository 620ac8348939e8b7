# ----------------------------------------------------------------------------
# trim.py  Trim bench: gain and phase codes read at net sum
# ----------------------------------------------------------------------------
import os
from concurrent.futures import ThreadPoolExecutor

from . import deck, spectrum

POINT = deck.TRIM_POINT
ALL_CODES = list(range(16))
SHORT_CODES = [0, deck.DEFAULT_CODE, 15]
RECORD = 1 / POINT["fif"]


def runs(codes):
    """I alone over the gain codes, then Q alone over the phase codes."""
    return ([("i", code, deck.DEFAULT_CODE) for code in codes]
            + [("q", deck.DEFAULT_CODE, code) for code in codes])


def control(temp, vdd, plan, stop):
    lines = [".control"] + deck.fingerprint_control(temp, vdd)
    lines += ["save v(xdut.sump) v(xdut.sumn)"]
    for path, gcode, pcode in plan:
        lines += [f"alter vion {1 if path == 'i' else 0}", f"alter vqon {1 if path == 'q' else 0}"]
        lines += deck.set_code("g", gcode, vdd) + deck.set_code("p", pcode, vdd)
        lines += [f"tran 1p {stop:g} 0 1p", "let vsum = v(xdut.sump) - v(xdut.sumn)",
                  f"wrdata sum_{path}_{gcode}_{pcode}.txt vsum"]
    # the same operating point again, to show that the runs kept one mismatch draw
    lines += deck.fingerprint_control(temp, vdd, suffix="_end")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def reach(errors):
    """Reach on each side of balance, the shorter of the two, whatever the sign of the slope."""
    ends = (errors[0], errors[15])
    return min(max(ends), -min(ends))


def largest_step(errors, codes):
    return max(abs(errors[b] - errors[a]) for a, b in zip(codes, codes[1:]))


def errors(phasors, codes):
    """Gain error over the gain codes and phase error over the phase codes, I against Q."""
    reference = deck.DEFAULT_CODE
    gain = {c: spectrum.iq_error(phasors[("i", c, reference)], phasors[("q", reference, reference)])[0]
            for c in codes}
    phase = {c: spectrum.iq_error(phasors[("i", reference, reference)], phasors[("q", reference, c)])[1]
             for c in codes}
    return gain, phase


def read_phasors(folder, plan):
    phasors = {}
    for run in plan:
        time, (summed,) = spectrum.read_wave(folder / "sum_{}_{}_{}.txt".format(*run))
        phasors[run] = spectrum.tones(time, summed, deck.WINDOW_START, RECORD,
                                      [POINT["flo"] - POINT["fif"]])[0]
    return phasors


def analyse(phasors, codes):
    reference = deck.DEFAULT_CODE
    gain, phase = errors(phasors, codes)
    figures = {"gain_range_db": reach(gain), "phase_range_deg": reach(phase),
               "gain_lsb_db": (gain[15] - gain[0]) / 15, "phase_lsb_deg": (phase[15] - phase[0]) / 15,
               "gain_at_default_db": gain[reference], "phase_at_default_deg": phase[reference]}
    if codes == ALL_CODES:
        figures["gain_step_db"] = largest_step(gain, codes)
        figures["phase_step_deg"] = largest_step(phase, codes)
    return figures


def body():
    header_path, netlist_path, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    codes = ALL_CODES if os.environ.get("SIGNOFF_CORNER") == "tt" else SHORT_CODES
    plan = runs(codes)
    stop = deck.WINDOW_START + RECORD + deck.RECORD_MARGIN
    text = deck.circuit(header_path, netlist_path, POINT, temp, vdd)

    # The I sweep and the Q sweep run side by side, each in its own ngspice, on one
    # netlist and header, so the fingerprints must agree across both sessions.
    sessions = {path: [run for run in plan if run[0] == path] for path in ("i", "q")}
    with ThreadPoolExecutor(max_workers=len(sessions)) as pool:
        pending = {path: pool.submit(deck.run, f"trim_{path}", text + control(temp, vdd, runs_of, stop), folder)
                   for path, runs_of in sessions.items()}
        results = {path: job.result() for path, job in pending.items()}
    prints = {}
    for path, values in results.items():
        prints[f"trim_{path} start"] = deck.fingerprint(values, f"trim_{path}")
        prints[f"trim_{path} end"] = deck.fingerprint(values, f"trim_{path}", suffix="_end")
    deck.compare_fingerprints(prints)

    return analyse(read_phasors(folder, plan), codes)


if __name__ == "__main__":
    deck.main(body)
