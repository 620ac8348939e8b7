# ----------------------------------------------------------------------------
# blocks.py  Mixer block bench: I/Q conversion-gain balance of the quads
# ----------------------------------------------------------------------------
import os

from . import deck, spectrum

POINT = deck.TRIM_POINT
WINDOW_START = 4e-9
RECORD = 1 / POINT["fif"]


def control(stop):
    lines = [".control", "save v(sump) v(sumn)"]
    for path in ("i", "q"):
        lines += [f"alter vion {1 if path == 'i' else 0}", f"alter vqon {1 if path == 'q' else 0}",
                  f"tran 1p {stop:g} 0 1p", "let vsum = v(sump) - v(sumn)", f"wrdata sum_{path}.txt vsum"]
    return lines + [".endc", ".end"]


def body():
    header_path, netlist_path, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    stop = WINDOW_START + RECORD + deck.RECORD_MARGIN
    text = "\n".join([f"FRISK mixer quads alone at {temp:g} C", deck.header(header_path, temp, vdd).rstrip(),
                      f".include {netlist_path}", f".param fif={POINT['fif']:g} flo={POINT['flo']:g}",
                      f".include {deck.ROOT / 'benches' / 'quads.inc'}"]
                     + control(stop)) + "\n"
    deck.run("mixer_block", text, folder)
    wanted = POINT["flo"] - POINT["fif"]
    phasors = {}
    for path in ("i", "q"):
        time, (summed,) = spectrum.read_wave(folder / f"sum_{path}.txt")
        phasors[path] = spectrum.tones(time, summed, WINDOW_START, RECORD, [wanted])[0]
    gain, phase = spectrum.iq_error(phasors["i"], phasors["q"])
    return {"iq_gain_db": abs(gain), "iq_phase_deg": abs(phase), "wanted_mv": 1e3 * abs(phasors["i"])}


if __name__ == "__main__":
    deck.main(body)
