# ----------------------------------------------------------------------------
# test_fingerprint.py  One mismatch draw across the decks of a sample
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from frisk import deck

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LEAVES = ["if_pad", "if_amp", "gain_trim", "lo_buffer", "phase_trim", "mixer", "limiter", "bias"]
LIBRARIES = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
             ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
             ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sample")
    header = folder / "header.spice"
    header.write_text("* tt sample 4\n" + "".join(f".lib {KIT / name} {section}\n" for name, section in LIBRARIES)
                      + ".option seed=4\n.temp 27\n.param vdd=2.5\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{leaf}.spice").read_text() for leaf in LEAVES))
    return folder, header, netlist


def fingerprint_of(sample, name, temp, vdd, extra=""):
    folder, header, netlist = sample
    text = deck.circuit(header, netlist, deck.TRIM_POINT, temp, vdd)
    text = text.replace(".include " + str(ROOT / "benches" / "stimulus.inc"),
                        extra + ".include " + str(ROOT / "benches" / "stimulus.inc"))
    control = "\n".join([".control"] + deck.fingerprint_control(temp, vdd) + [".endc", ".end"])
    return deck.fingerprint(deck.run(name, text + control + "\n", folder, timeout=300), name)


def test_decks_at_both_temperature_ends_agree(sample):
    cold = fingerprint_of(sample, "cold", -40, 2.375)
    hot = fingerprint_of(sample, "hot", 125, 2.625)
    deck.compare_fingerprints({"cold": cold, "hot": hot})
    assert max(abs(value) for value in cold.values()) > 100


def test_an_added_instance_is_caught(sample):
    # one more kit instance ahead of the macro shifts every later mismatch draw
    plain = fingerprint_of(sample, "plain", 27, 2.5)
    added = fingerprint_of(sample, "added", 27, 2.5, extra="XEXTRA VDD 0 0 rppd w=1u l=4u\n")
    with pytest.raises(deck.DeckError):
        deck.compare_fingerprints({"plain": plain, "added": added})
