# ----------------------------------------------------------------------------
# test_simulator.py  Simulator behaviour the benches depend on
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from frisk import deck

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def run_case(name, tmp_path):
    text = (CASES / name).read_text().replace("{kit}", str(KIT))
    return deck.run(Path(name).stem, text, tmp_path, timeout=120)


def test_reload_keeps_the_draw(tmp_path):
    # A reload after alterparam evaluates the mismatch terms again from the header's seed.
    values = run_case("alterparam_reload.sp", tmp_path)
    assert values["altered"] != pytest.approx(values["before"], abs=1.0)
    assert values["after"] == pytest.approx(values["before"], abs=0.01)
    assert abs(values["before"]) > 100
