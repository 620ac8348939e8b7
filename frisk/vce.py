# ----------------------------------------------------------------------------
# vce.py  Device voltage bench: whole macro at the high band point
# ----------------------------------------------------------------------------
import os

from . import deck

STOP = 6e-9


def body():
    header_path, netlist_path, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    hbts, lvs = deck.probes(deck.cells_text(netlist_path))
    probe_lines, nets = deck.probe_control(hbts, lvs)
    control = [".control", "save " + " ".join(f"v({net})" for net in nets), deck.transient(STOP)]
    control += probe_lines + [".endc", ".end"]
    text = deck.circuit(header_path, netlist_path, deck.HIGH_BAND, temp, vdd)
    values = deck.run("vce", text + "\n".join(control) + "\n", folder)
    figures = deck.extremes(values, len(hbts), len(lvs))
    return {"vce_max_v": figures["hbt_vce_max_v"], "vbc_forward_max_v": figures["hbt_vbc_forward_max_v"],
            "lv_terminal_max_v": figures["lv_terminal_max_v"]}


if __name__ == "__main__":
    deck.main(body)
