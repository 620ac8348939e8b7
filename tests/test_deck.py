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


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_cross_slope_takes_the_steeper_half_in_both_orders(first, second):
    values = {0: 0.0, 8: 8 * first, 15: 8 * first - 7 * second}
    assert trim.largest_slope(values) == pytest.approx(max(first, second))


def known_phasors(gain_slope=-0.17, phase_slope=0.7, gain_cross=0.0, phase_cross=0.0, q_if_lag=0.0):
    """I gain falls 0.17 dB a code and Q lags 0.7 degree more a code, both balanced at 7.5,
    with an optional I phase move per gain code and Q gain move per phase code.

    The LO phase turns both tones of a path alike. A lag of Q's IF turns Q's wanted tone
    one way and its image the other, and the image of each path alone stands opposite in
    sign to the other's where the two cancel.
    """
    phasors = {"wanted": {}, "image": {}}
    for code in range(16):
        i_path = 10 ** (gain_slope * (code - 7.5) / 20) * cmath.exp(1j * math.radians(gain_cross * code))
        q_path = 10 ** (phase_cross * code / 20) * cmath.exp(-1j * math.radians(phase_slope * (code - 7.5)))
        phasors["wanted"][("i", code)] = i_path
        phasors["image"][("i", code)] = i_path
        phasors["wanted"][("q", code)] = q_path * cmath.exp(1j * math.radians(q_if_lag))
        phasors["image"][("q", code)] = -q_path * cmath.exp(-1j * math.radians(q_if_lag))
    return phasors


def test_trim_analysis_known_errors():
    codes = list(range(16))
    figures = trim.analyse(known_phasors(), codes)
    assert figures["gain_lsb_db"] == pytest.approx(-0.17)
    assert figures["phase_lsb_deg"] == pytest.approx(0.7)
    assert figures["gain_range_db"] == pytest.approx(0.17 * 7.5)
    assert figures["phase_range_deg"] == pytest.approx(5.25)
    assert figures["gain_at_default_db"] == pytest.approx(-0.085)
    assert figures["phase_step_deg"] == pytest.approx(0.7)
    assert figures["gain_step_ratio"] == pytest.approx(1.0)
    assert figures["gain_cross_deg"] == pytest.approx(0.0, abs=1e-9)
    short = trim.analyse(known_phasors(), trim.SHORT_CODES)
    assert "gain_step_db" not in short and short["gain_range_db"] == pytest.approx(0.17 * 7.5)


def test_square_reach_loses_the_cross_terms():
    # the Q gain at phase code 15 sits 0.3 dB low, and the I phase at gain code 15 0.75 degree
    # early, so each reach over the square loses that much on one side
    plain = trim.analyse(known_phasors(), list(range(16)))
    crossed = trim.analyse(known_phasors(gain_cross=0.05, phase_cross=-0.02), list(range(16)))
    assert crossed["gain_range_db"] == pytest.approx(plain["gain_range_db"] - 0.02 * 15, abs=1e-6)
    assert crossed["phase_range_deg"] == pytest.approx(plain["phase_range_deg"] - 0.05 * 15, abs=1e-6)
    assert crossed["gain_cross_deg"] == pytest.approx(0.05)
    assert crossed["phase_cross_db"] == pytest.approx(0.02)


@pytest.mark.parametrize("lag", [0.3, -0.3])
def test_trim_reads_the_error_that_the_image_sees(lag):
    # a lag of Q's IF adds to the image's error as a lag of Q's LO does, and turns the
    # wanted-tone ratio the other way
    figures = trim.analyse(known_phasors(q_if_lag=lag), list(range(16)))
    plain = trim.analyse(known_phasors(), list(range(16)))
    assert figures["phase_at_default_deg"] == pytest.approx(plain["phase_at_default_deg"] + lag)
    assert figures["phase_range_deg"] == pytest.approx(5.25 - abs(lag))
    assert figures["phase_step_deg"] == pytest.approx(0.7)


def test_image_error_is_minus_i_over_q():
    phasors = {"image": {("i", 8): 2.0 + 0j, ("q", 8): -1j}}
    gain, phase = trim.iq_error(phasors, 8, 8)
    assert gain == pytest.approx(20 * math.log10(2))
    assert phase == pytest.approx(-90.0)


def test_image_cross_terms_are_read_on_their_own_tone():
    phasors = known_phasors(phase_cross=-0.02)
    for code in range(16):
        phasors["image"][("q", code)] *= 10 ** (-0.01 * code / 20)
    figures = trim.analyse(phasors, list(range(16)))
    assert figures["phase_cross_db"] == pytest.approx(0.02)
    assert figures["phase_cross_image_db"] == pytest.approx(0.03)


def write_session(path, tones, drift=0.0):
    """A session at net sum: each window of the trim timeline holds its own (wanted, image)
    pair, and the whole record sags by drift dB a window."""
    starts = trim.windows(len(tones))
    stop = starts[-1] + trim.RECORD + 20e-12
    time = [index * 1e-12 for index in range(int(stop / 1e-12) + 1)]
    wanted_freq = trim.POINT["flo"] - trim.POINT["fif"]
    image_freq = trim.POINT["flo"] + trim.POINT["fif"]
    lines = []
    for moment in time:
        index = sum(moment >= start - trim.SETTLE for start in starts[1:])
        wanted, image = tones[index]
        scale = 10 ** (-drift * index / 20)
        value = scale * (wanted * cmath.exp(2j * math.pi * wanted_freq * moment)
                         + image * cmath.exp(2j * math.pi * image_freq * moment)).real
        lines.append(f"{moment:.6e} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_sessions_read_both_tones_drift_corrected(tmp_path):
    # each path drifts its own way, 0.5 dB a window for I and 1 dB for Q
    codes = [0, 8]
    write_session(tmp_path / "sum_ref_i.txt", [(0.1, 0.01), (0.1, 0.01)], drift=0.5)
    write_session(tmp_path / "sum_i.txt", [(0.1, 0.02), (0.1, 0.01)], drift=0.5)
    write_session(tmp_path / "sum_ref_q.txt", [(0.1j, -0.01), (0.1j, -0.01)], drift=1.0)
    write_session(tmp_path / "sum_q.txt", [(0.1j, -0.01j), (0.1j, -0.01)], drift=1.0)
    phasors = trim.read_phasors(tmp_path, codes)
    assert abs(phasors["image"][("i", 0)]) == pytest.approx(0.02, rel=1e-3)
    assert abs(phasors["image"][("i", 8)]) == pytest.approx(0.01, rel=1e-3)
    assert phasors["image"][("q", 8)] == pytest.approx(-0.01, rel=1e-3, abs=1e-6)
    assert phasors["wanted"][("q", 8)] == pytest.approx(0.1j, rel=1e-3, abs=1e-5)
    gain, phase = trim.iq_error(phasors, 0, 8)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert phase == pytest.approx(0.0, abs=0.05)


def test_a_session_without_its_reference_fails(tmp_path):
    for name in ("sum_ref_i.txt", "sum_i.txt", "sum_q.txt"):
        write_session(tmp_path / name, [(0.1, 0.01)])
    with pytest.raises(trim.spectrum.MeasurementError):
        trim.read_phasors(tmp_path, [8])


def test_stepped_pins_hold_then_switch():
    lines = deck.stepped_pins("g", [(0.0, 8), (5e-9, 7)], 2.5, edge=50e-12)
    assert lines[0] == "VG3 SG3 0 DC 2.5 PWL(0 2.5 5e-09 2.5 5.05e-09 0)"
    assert lines[3] == "VG0 SG0 0 DC 0 PWL(0 0 5e-09 0 5.05e-09 2.5)"


def test_sessions_share_one_timeline():
    codes = list(range(16))
    starts = trim.windows(len(codes))
    assert starts[0] == deck.WINDOW_START
    assert starts[1] - starts[0] == pytest.approx(trim.SETTLE + trim.RECORD)
    # each reference session holds its own path's pins at the default code all along
    for path in ("ref_i", "ref_q"):
        reference = trim.session(path, codes, 2.5)
        assert reference[0].startswith("VP" if path == "ref_q" else "VG")
        for line, level in zip(reference[:4], (2.5, 0, 0, 0)):
            values = line.split("PWL(")[1].rstrip(")").split()[1::2]
            assert {float(value) for value in values} == {level}
        assert len(reference) == 8


def test_each_session_drives_its_own_path():
    for path, on in (("i", (1, 0)), ("ref_i", (1, 0)), ("q", (0, 1)), ("ref_q", (0, 1))):
        text = trim.control(path, [0, 1], 27, 2.5)
        assert f"alter vion {on[0]}" in text and f"alter vqon {on[1]}" in text
        assert f"wrdata sum_{path}.txt" in text


def test_core_slots_admit_no_more_runs_than_slots(tmp_path, monkeypatch):
    import threading
    import time

    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(deck, "SLOT_POLL", 0.01)
    running, most = [0], [0]
    lock = threading.Lock()

    def work():
        with deck.core_slot(2):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
