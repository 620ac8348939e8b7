# ----------------------------------------------------------------------------
# test_model.py  Behavioural model under the whole-macro stimulus
# ----------------------------------------------------------------------------
import cmath
import math
import os
import subprocess
import time

import pytest

from frisk import deck, fit, function, model, spectrum

POINT = deck.TRIM_POINT
VDD = 2.5
START = 3e-9
LENGTH = 2 / POINT["fif"]
STOP = START + LENGTH + deck.RECORD_MARGIN
DEFAULTS = model.parameters()
STIMULUS = deck.ROOT / "benches" / "stimulus.inc"
LO_Q_WIRING = ("RLOQP SLOQP LOQP 50\nRLOQN SLOQN LOQN 50\n", "RLOQP SLOQP LOQN 50\nRLOQN SLOQN LOQP 50\n")


@pytest.fixture(scope="module", autouse=True)
def osdi():
    if not model.OSDI.is_file():
        subprocess.run(["make", "model"], cwd=deck.ROOT, check=True)


def simulate(folder, params=None, text=None):
    """Output waveform, output levels and supply current over the window."""
    text = text or model.circuit(params or {}, POINT, 27, VDD)
    control = [".control", "save v(outp) v(outn) vdd#branch", f"tran 1p {STOP:g} 0 1p",
               f"meas tran supply_current avg i(vdd) from={START:g} to={STOP:g}",
               "let vout = v(outp) - v(outn)", "wrdata output.txt vout",
               "wrdata levels.txt v(outp) v(outn)", ".endc", ".end"]
    began = time.perf_counter()
    values = model.run("model", text + "\n".join(control) + "\n", folder)
    print(f"model run {time.perf_counter() - began:.2f} s")

    times, (output,) = spectrum.read_wave(folder / "output.txt")
    level_times, single = spectrum.read_wave(folder / "levels.txt", 2)
    high, low = function.output_levels(level_times, single, START, START + LENGTH)
    return {"time": times, "output": output, "high_v": high, "low_v": low,
            "supply_current": -values["supply_current"]}


def sideband(result):
    return spectrum.sideband(result["time"], result["output"], POINT["flo"], POINT["fif"], START, LENGTH,
                             coherent=True)


def tilt_db(*taus):
    """Gain of the wanted tone over the unwanted one through first-order poles."""
    wanted, unwanted = (2 * math.pi * (POINT["flo"] + sign * POINT["fif"]) for sign in (-1, 1))
    return sum(10 * math.log10((1 + (unwanted * tau) ** 2) / (1 + (wanted * tau) ** 2)) for tau in taus)


@pytest.fixture(scope="module")
def defaults(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("defaults"))


# ============================================================================
# Tests
# ============================================================================

def test_defaults_reject_the_upper_sideband(defaults):
    figures = sideband(defaults)
    assert figures["wanted_mv"] > 10 * max(figures["unwanted_mv"], figures["lo_mv"])
    assert figures["rejection_db"] > 40


def test_q_gain_error_follows_the_formula(tmp_path):
    # The sum pole favours the lower sideband, so its tilt is added to the formula.
    params = dict(DEFAULTS, gain_q=10 ** (-1 / 20))
    time, output, summed, starts, record = model.stepped(params, "q_low", tmp_path, [(8, 8)], POINT)
    tones = [POINT["flo"] - POINT["fif"], POINT["flo"] + POINT["fif"]]
    at_sum = abs(spectrum.tones(time, summed, starts[0], record, tones))
    at_output = abs(spectrum.tones(time, output, starts[0], record, spectrum.near_tones(POINT["flo"], POINT["fif"])))
    family = [round(f, -3) for f in spectrum.near_tones(POINT["flo"], POINT["fif"])]
    wanted, unwanted = (at_output[family.index(round(f, -3))] for f in tones)
    sum_rejection = spectrum.db(at_sum[0] / at_sum[1])
    assert sum_rejection == pytest.approx(spectrum.rejection_db(1, 0) + tilt_db(DEFAULTS["tau_s"], DEFAULTS["tau_s2"]), abs=0.1)
    # the limiter strips the amplitude half of the image, about 6 dB
    assert 5 < spectrum.db(wanted / unwanted) - sum_rejection < 7


def test_swapped_lo_q_selects_the_upper_sideband(tmp_path):
    plain, swapped = LO_Q_WIRING
    stimulus = STIMULUS.read_text()
    assert plain in stimulus
    text = model.circuit({}, POINT, 27, VDD).replace(f".include {STIMULUS}\n", stimulus.replace(plain, swapped))
    result = simulate(tmp_path, text=text)

    # fitted without the settling check, which is scaled to a strong wanted tone
    family = spectrum.near_tones(POINT["flo"], POINT["fif"])
    fitted = abs(spectrum.tones(result["time"], result["output"], START, LENGTH, family))
    amplitude = dict(zip((round(freq, -3) for freq in family), fitted))
    upper, lower = (amplitude[round(POINT["flo"] + sign * POINT["fif"], -3)] for sign in (1, -1))
    assert upper > 10 * lower


def test_supply_current_and_high_level(defaults):
    ibias = float(os.environ.get("SIGNOFF_IBIAS", 100e-6))
    assert defaults["supply_current"] - ibias == pytest.approx(DEFAULTS["idd"], rel=1e-4)
    assert defaults["high_v"] == pytest.approx(VDD - DEFAULTS["vdrop"], abs=0.02)


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError):
        model.circuit({"tau_x": 1e-12}, POINT, 27, VDD)


def source_ratio(folder, terr):
    """Q IF source over I in a window before 3 ns and one after 6 ns, with Q 2 dB low and
    10 degrees late."""
    text = model.circuit({}, POINT, 27, VDD, qgain=10 ** (-2 / 20), qlag=10.0, terr=terr)
    control = [".control", "save v(sifi) v(sifq)", "tran 1p 6.9n 0 1p", "wrdata source.txt v(sifi) v(sifq)",
               ".endc", ".end"]
    model.run("source", text + "\n".join(control) + "\n", folder)
    times, (first, second) = spectrum.read_wave(folder / "source.txt", 2)
    ratios = []
    for start in (1.5e-9, 6e-9):
        i_tone, q_tone = (spectrum.tones(times, wave, start, 1 / POINT["fif"], [POINT["fif"]])[0]
                          for wave in (first, second))
        ratio = q_tone / i_tone
        ratios.append((spectrum.db(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))))
    return ratios


def test_source_error_holds_from_the_start_or_turns_on_at_its_time(tmp_path):
    static, switched = source_ratio(tmp_path, -1.0), source_ratio(tmp_path, 3e-9)
    for gain, phase in static + switched[1:]:
        assert gain == pytest.approx(-2, abs=0.01)
        assert phase == pytest.approx(-100, abs=0.05)
    gain, phase = switched[0]
    assert gain == pytest.approx(0, abs=0.01)
    assert phase == pytest.approx(-90, abs=0.05)


def test_the_fit_reads_the_models_own_phase_law(tmp_path):
    # the fit reads the phase of each code where the model's quads switch, from its own
    # LO chain in Python, and the compiled model must move Q's wanted tone by the same
    params = dict(DEFAULTS, tau_t=8e-12)
    phasors = fit.model_phasors(params, tmp_path, "q_law", "q", [(8, code) for code in (0, 8, 15)])
    for code, value in ((0, phasors[0]), (15, phasors[2])):
        moved = math.degrees(cmath.phase(value / phasors[1]))
        assert moved == pytest.approx(fit.trim_phase(params, code) - fit.trim_phase(params, 8), abs=0.05)


def test_the_third_harmonic_band_follows_the_switching_and_the_poles(tmp_path):
    params = dict(DEFAULTS, tau_s=14e-12, tau_s2=6e-12)
    time, _, summed, starts, record = model.stepped(params, "third", tmp_path, [(8, 8)], POINT)
    wanted, third = spectrum.tones(time, summed, starts[0], record,
                                   [POINT["flo"] - POINT["fif"], 3 * POINT["flo"] + POINT["fif"]])
    poles = sum(fit.pole_db(3 * POINT["flo"] + POINT["fif"], tau) - fit.pole_db(POINT["flo"] - POINT["fif"], tau)
                for tau in (params["tau_s"], params["tau_s2"]))
    expected = spectrum.db(fit.quad_third(dict(DEFAULTS, **params))) - poles
    assert spectrum.db(abs(third) / abs(wanted)) == pytest.approx(expected, abs=0.2)
