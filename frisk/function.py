# ----------------------------------------------------------------------------
# function.py  Function bench: whole macro at the trim point, code 8
# ----------------------------------------------------------------------------
import os

import numpy as np

from . import deck, spectrum

POINT = deck.TRIM_POINT


def output_levels(time, single, start, stop):
    """High and low levels of OUTP and OUTN, the 95th and 5th percentiles over the window."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise spectrum.MeasurementError("too few samples of the output levels")
    both = np.concatenate([wave[inside] for wave in single])
    return float(np.percentile(both, 95)), float(np.percentile(both, 5))


def measure(folder, header_path, netlist_path, temp, vdd):
    text = deck.cells_text(netlist_path)
    hbts, lvs = deck.probes(text)
    probe_lines, nets = deck.probe_control(hbts, lvs)
    length = 2 / POINT["fif"]
    stop = deck.WINDOW_START + length + deck.RECORD_MARGIN
    control = [".control",
               "save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(vdd) vdd#branch "
               + " ".join(f"v({net})" for net in nets),
               deck.transient(stop)]
    control += probe_lines
    control += [f"meas tran supply_current avg i(vdd) from={deck.WINDOW_START:g} to={stop:g}",
                f"meas tran supply_voltage avg v(vdd) from={deck.WINDOW_START:g} to={stop:g}",
                "let vout = v(outp) - v(outn)", "let vsum = v(xdut.sump) - v(xdut.sumn)",
                "wrdata output.txt vout", "wrdata sum.txt vsum", "wrdata levels.txt v(outp) v(outn)",
                ".endc", ".end"]
    circuit = deck.circuit(header_path, netlist_path, POINT, temp, vdd)
    values = deck.run("function", circuit + "\n".join(control) + "\n", folder)
    current, voltage = deck.require(values, ["supply_current", "supply_voltage"], "function")

    time, (output,) = spectrum.read_wave(folder / "output.txt")
    figures = spectrum.sideband(time, output, POINT["flo"], POINT["fif"], deck.WINDOW_START, length,
                                coherent=True)
    time, single = spectrum.read_wave(folder / "levels.txt", 2)
    high, low = output_levels(time, single, deck.WINDOW_START, deck.WINDOW_START + length)

    time, (summed,) = spectrum.read_wave(folder / "sum.txt")
    wanted, unwanted = abs(spectrum.tones(time, summed, deck.WINDOW_START, length,
                                          [POINT["flo"] - POINT["fif"], POINT["flo"] + POINT["fif"]]))
    return {
        "rejection_db": figures["rejection_db"],
        "lo_dbc": figures["lo_dbc"],
        "output_wanted_mv": figures["wanted_mv"],
        "settle_db": figures["settle_db"],
        "sum_wanted_mv": 1e3 * wanted,
        "sum_rejection_db": spectrum.db(wanted / unwanted),
        "power_mw": -1e3 * current * voltage,
        "out_high_v": high,
        "out_low_v": low,
        **deck.extremes(values, len(hbts), len(lvs)),
    }


def body():
    header_path, netlist_path, folder = deck.environment()
    return measure(folder, header_path, netlist_path, float(os.environ["SIGNOFF_TEMP"]),
                   float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    deck.main(body)
