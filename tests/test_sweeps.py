# ----------------------------------------------------------------------------
# test_sweeps.py  Output levels, mismatch netlist and sweep records
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from frisk import function, mismatch, record, spectrum

CELLS = """.subckt if_amp IN OUT VSS
XQ1 OUT IN E VSS npn13G2 Nx=2 ; pair
XR1 E VSS VSS rppd w=1u l=2u
.ends if_amp
.subckt mixer A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends mixer
"""


def square(high, low):
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where(np.sin(2 * np.pi * 1e9 * time) >= 0, high, low)
    return time, [wave, high + low - wave]


@pytest.mark.parametrize("high, low", [(2.0, 1.6), (1.6, 2.0)])
def test_output_levels_known_square(high, low):
    time, single = square(high, low)
    top, bottom = function.output_levels(time, single, 1e-9, 3e-9)
    assert top == pytest.approx(max(high, low))
    assert bottom == pytest.approx(min(high, low))


def test_output_levels_need_a_window():
    time, single = square(2.0, 1.6)
    with pytest.raises(spectrum.MeasurementError):
        function.output_levels(time, single, 5e-9, 6e-9)


def test_quiet_keeps_only_the_named_blocks():
    text = mismatch.quiet(CELLS, ["mixer"])
    assert "XQ1 OUT IN E VSS npn13G2 Nx=2 mm_ok=0" in text
    assert "XR1 E VSS VSS rppd w=1u l=2u mm_ok=0" in text
    assert "XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n" in text


def test_residual_inside_and_outside_the_reach():
    assert record.residual(0.9, 1.2, 0.17) == pytest.approx(0.085)
    assert record.residual(-1.5, 1.2, -0.17) == pytest.approx(0.3 + 0.085)


def test_values_must_exist(tmp_path):
    with pytest.raises(record.RecordError):
        record.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nx,tt sample 1,abc,dB,schematic\n")
    with pytest.raises(record.RecordError):
        record.read_values(tmp_path)
