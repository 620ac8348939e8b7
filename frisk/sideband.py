# ----------------------------------------------------------------------------
# sideband.py  Sideband bench: one mismatch sample at the default code
# ----------------------------------------------------------------------------
import os

from . import deck, spectrum

BAND_WINDOW = 6e-9


def control(temp, vdd, stop, wave):
    lines = [".control"] + deck.fingerprint_control(temp, vdd)
    lines += ["save v(outp) v(outn)", f"tran 1p {stop:g} 0 1p",
              "let vout = v(outp) - v(outn)", f"wrdata {wave} vout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_run(name, point, temp, vdd, length, coherent, folder, header_path, netlist_path):
    stop = deck.WINDOW_START + length + deck.RECORD_MARGIN
    text = deck.circuit(header_path, netlist_path, point, temp, vdd)
    values = deck.run(name, text + control(temp, vdd, stop, f"{name}.txt"), folder)
    time, (output,) = spectrum.read_wave(folder / f"{name}.txt")
    figures = spectrum.sideband(time, output, point["flo"], point["fif"], deck.WINDOW_START, length,
                                coherent)
    return figures, deck.fingerprint(values, name)


def body():
    header_path, netlist_path, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    common = dict(folder=folder, header_path=header_path, netlist_path=netlist_path)

    # trim point at 27 C and 2.5 V, whatever the corner's own conditions
    trim, trim_print = point_run("trim_point", deck.TRIM_POINT, 27, 2.5, 2 / deck.TRIM_POINT["fif"],
                                 True, **common)
    low, low_print = point_run("low_band", deck.LOW_BAND, temp, vdd, BAND_WINDOW, False, **common)
    high, high_print = point_run("high_band", deck.HIGH_BAND, temp, vdd, BAND_WINDOW, False, **common)
    deck.compare_fingerprints({"trim_point": trim_print, "low_band": low_print, "high_band": high_print})

    band = spectrum.worst([low, high])
    return {
        "untrimmed_db": trim["rejection_db"],
        "untrimmed_lo_dbc": trim["lo_dbc"],
        "low_rejection_db": low["rejection_db"],
        "high_rejection_db": high["rejection_db"],
        "low_lo_dbc": low["lo_dbc"],
        "high_lo_dbc": high["lo_dbc"],
        "band_rejection_db": band["rejection_db"],
        "band_lo_dbc": band["lo_dbc"],
        "low_settle_db": low["settle_db"],
        "high_settle_db": high["settle_db"],
        "fingerprint_amp_i_uv": trim_print["fp_amp_i"],
    }


if __name__ == "__main__":
    deck.main(body)
