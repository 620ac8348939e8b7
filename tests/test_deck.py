# ----------------------------------------------------------------------------
# test_deck.py  Deck template, netlist walk and trim arithmetic
# ----------------------------------------------------------------------------
import cmath
import math

import pytest

from frisk import deck, netlist, trim

HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed=3
.temp -40
.param vdd=2.375
"""

CELLS = """
.subckt inner A B VSS
XQ1 A B E VSS npn13G2 Nx=2 ; pair
XM1 A
+ B E VSS sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt frisk IFI IFQ LOIP LOIN LOQP LOQN GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ PTRIM3 PTRIM2 PTRIM1 PTRIM0 IBIAS OUTP OUTN VDD VSS
XA OUTP MID VSS inner
XR VDD MID VSS rppd w=1u l=1u
.ends frisk
"""


def test_header_keeps_all_but_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = deck.header(path, 27, 2.5)
    assert ".temp 27\n" in text and ".param vdd=2.5\n" in text
    assert ".option seed=3" in text and "mos_tt_mismatch" in text
    assert "-40" not in text and "2.375" not in text


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(deck.DeckError):
        deck.header(path, 27, 2.5)


def test_bits_msb_first():
    assert deck.bits(8) == [1, 0, 0, 0]
    assert deck.bits(5) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        deck.bits(16)


def test_flatten_maps_ports_and_inner_nets():
    devices = netlist.flatten(CELLS, "frisk", "xdut", deck.TOP_PORTS)
    by_path = {d.path: d for d in devices}
    assert by_path["xdut.xa.xq1"].nodes == ["outp", "xdut.mid", "xdut.xa.e", "0"]
    assert by_path["xdut.xa.xm1"].model == "sg13_lv_nmos"
    assert by_path["xdut.xr"].nodes == ["vdd", "xdut.mid", "0"]


def test_flatten_port_count_mismatch():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(CELLS.replace("XA OUTP MID VSS inner", "XA OUTP MID inner"), "frisk", "xdut",
                        deck.TOP_PORTS)


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_probe_extremes_in_both_orders(first, second):
    values = {"probe_vce_0": first, "probe_vce_1": second, "probe_vbc_0": -first, "probe_vbc_1": -second}
    assert deck.extremes(values, 2, 0) == {"hbt_vce_max_v": 1.4, "hbt_vbc_forward_max_v": -1.2}


def test_probe_extremes_pick_largest():
    values = {"probe_vce_0": 1.2, "probe_vce_1": 1.4, "probe_vbc_0": 0.1, "probe_vbc_1": -0.3}
    values.update({f"probe_lv_0_{a}{b}_{s}": 0.2 for a in range(4) for b in range(a + 1, 4) for s in ("hi", "lo")})
    values["probe_lv_0_02_lo"] = -1.3
    figures = deck.extremes(values, 2, 1)
    assert figures == {"hbt_vce_max_v": 1.4, "hbt_vbc_forward_max_v": 0.1, "lv_terminal_max_v": 1.3}
    del values["probe_vce_1"]
    with pytest.raises(deck.DeckError):
        deck.extremes(values, 2, 1)


def test_fingerprints_must_agree():
    first = {key: 100.0 for key in deck.FINGERPRINT_NETS}
    deck.compare_fingerprints({"a": first, "b": dict(first)})
    with pytest.raises(deck.DeckError):
        deck.compare_fingerprints({"a": first, "b": dict(first, fp_lo_q=180.0)})


@pytest.mark.parametrize("slope", [0.16, -0.16])
def test_reach_and_step_either_slope(slope):
    errors = {c: slope * (c - 7.5) for c in range(16)}
    errors[12] += 0.05
    assert trim.reach(errors) == pytest.approx(0.16 * 7.5)
    assert trim.largest_step(errors, list(range(16))) == pytest.approx(0.21)


@pytest.mark.parametrize("slope", [0.16, -0.16])
def test_reach_offset_balance(slope):
    errors = {c: slope * (c - 3.5) for c in range(16)}
    assert trim.reach(errors) == pytest.approx(0.56)


def test_trim_analysis_known_errors():
    # I gain rises 0.16 dB a code and Q lags 0.7 degree more a code, both balanced at 7.5
    codes = list(range(16))
    phasors = {}
    for code in codes:
        phasors[("i", code, 8)] = 10 ** (0.16 * (code - 7.5) / 20)
        phasors[("q", 8, code)] = cmath.exp(-1j * math.radians(0.7 * (code - 7.5)))
    figures = trim.analyse(phasors, codes)
    assert figures["gain_lsb_db"] == pytest.approx(0.16)
    assert figures["phase_lsb_deg"] == pytest.approx(0.7)
    assert figures["gain_range_db"] == pytest.approx(1.2)
    assert figures["phase_range_deg"] == pytest.approx(5.25)
    assert figures["gain_at_default_db"] == pytest.approx(0.08)
    assert figures["phase_step_deg"] == pytest.approx(0.7)
    short = trim.analyse(phasors, trim.SHORT_CODES)
    assert "gain_step_db" not in short and short["gain_range_db"] == pytest.approx(1.2)
