# ----------------------------------------------------------------------------
# mismatch.py  Mismatch bench: I/Q error of one sample at the default code
# ----------------------------------------------------------------------------
import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck, trim

BLOCKS = ("if_pad", "if_amp", "gain_trim", "lo_buffer", "phase_trim", "mixer", "limiter", "bias")
KIT_DEVICES = re.compile(r"\b(rppd|cap_cmim|npn13G2|sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos)\b", re.IGNORECASE)


def quiet(cells_text, keep):
    """The netlist with mm_ok=0 on every kit device outside the blocks in keep.

    Switching one device's mismatch off also shifts the draws of the devices after it, so
    a run with one block kept is a new sample of that block alone, not the same sample
    with the others removed. Its spread over many samples is that block's share.
    """
    lines, block = [], None
    for line in cells_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1].lower()
        elif words and words[0].lower() == ".ends":
            block = None
        elif block and block not in keep and words and words[0][:1].lower() == "x" and KIT_DEVICES.search(line):
            line = line.split(";")[0].rstrip() + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def body(keep):
    header_path, netlist_path, folder = deck.environment()
    unknown = set(keep) - set(BLOCKS)
    if unknown:
        raise deck.DeckError(f"no block {', '.join(sorted(unknown))}")
    if set(keep) != set(BLOCKS):
        quieted = Path(folder) / "cells_kept.spice"
        quieted.write_text(quiet(Path(netlist_path).read_text(), keep))
        netlist_path = quieted

    # the trim point, whatever the corner's temperature and supply, as in production
    codes = [deck.DEFAULT_CODE]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for path in ("i", "q"):
            text = deck.circuit(header_path, netlist_path, trim.POINT, 27, 2.5, pins=trim.session(path, codes, 2.5))
            jobs[path] = pool.submit(deck.run, f"mismatch_{path}", text + trim.control(path, codes, 27, 2.5), folder)
        results = {path: job.result() for path, job in jobs.items()}
    deck.compare_fingerprints({path: deck.fingerprint(values, f"mismatch_{path}") for path, values in results.items()})

    phasors = trim.by_tone({(path, deck.DEFAULT_CODE): trim.window_phasors(Path(folder) / f"sum_{path}.txt", 1)[0]
                            for path in ("i", "q")})
    return {"gain_error_db": trim.gain_error(phasors, deck.DEFAULT_CODE, deck.DEFAULT_CODE),
            "phase_error_deg": trim.phase_error(phasors, deck.DEFAULT_CODE, deck.DEFAULT_CODE)}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--keep", default="all", help="blocks whose devices keep their mismatch, or all")
    arguments = parser.parse_args()
    kept = BLOCKS if arguments.keep == "all" else tuple(arguments.keep.split(","))
    deck.main(lambda: body(kept))
