# ----------------------------------------------------------------------------
# test_procedure_model.py  Production trim on the behavioural model
# ----------------------------------------------------------------------------
import subprocess

import pytest

from frisk import deck, fit, model, procedure, spectrum, tester

CODES = range(16)
# one gain code of I phase and one phase code of Q gain, near the budgets of the cross terms
CROSS = {"xg": 0.04, "xp": 0.02}


@pytest.fixture(scope="module", autouse=True)
def osdi():
    if not model.OSDI.is_file():
        subprocess.run(["make", "model"], cwd=deck.ROOT, check=True)


def with_errors(gain_db=0.0, phase_deg=0.0, cross=0):
    """Model defaults with a known I/Q error, and cross terms of sign cross (or none)."""
    params = dict(model.parameters(), gain_q=10 ** (-gain_db / 20), theta_q=-phase_deg)
    if cross:
        slope = fit.allpass_slope(deck.TRIM_POINT["fif"], params["tau_a_i"])
        for bit in range(4):
            params[f"xg{bit}"] = -cross * CROSS["xg"] * 2 ** bit * 3.14159265 / 180 / slope
            params[f"xp{bit}"] = cross * CROSS["xp"] * 2 ** bit
    return params


def best_code(params, folder):
    """The code that best cancels the error, from the model's own single-path phasors at the sum."""
    sets = {"i": [(code, deck.DEFAULT_CODE) for code in CODES], "q": [(deck.DEFAULT_CODE, code) for code in CODES]}
    i_alone = fit.model_phasors(params, folder, "slopes_i", "i", sets["i"])
    q_alone = fit.model_phasors(params, folder, "slopes_q", "q", sets["q"])
    scores = {(g, p): spectrum.rejection_db(*spectrum.iq_error(i_alone[g], q_alone[p])) for g in CODES for p in CODES}
    return max(scores, key=scores.get)


CASES = {
    "gain_high": dict(gain_db=0.6),
    "gain_low": dict(gain_db=-0.6),
    "phase_lead": dict(phase_deg=2.5),
    "phase_lag": dict(phase_deg=-2.5),
    "both_high_lead": dict(gain_db=0.5, phase_deg=2.0),
    "both_high_lag": dict(gain_db=0.5, phase_deg=-2.0),
    "both_low_lead": dict(gain_db=-0.5, phase_deg=2.0),
    "both_low_lag": dict(gain_db=-0.5, phase_deg=-2.0),
    "cross_positive": dict(gain_db=0.4, phase_deg=3.0, cross=1),
    "cross_negative": dict(gain_db=-0.4, phase_deg=-3.0, cross=-1),
}


@pytest.mark.parametrize("case", CASES)
def test_lands_within_one_code(case, tmp_path):
    params = with_errors(**CASES[case])
    expected = best_code(params, tmp_path)
    chosen = procedure.run(tester.measure_with(params, tmp_path), tmp_path / "passes", tmp_path / "code.txt")
    assert abs(chosen[0] - expected[0]) <= 1 and abs(chosen[1] - expected[1]) <= 1, (chosen, expected)
    assert (tmp_path / "code.txt").read_text() == f"gtrim = {chosen[0]}\nptrim = {chosen[1]}\n"


def test_known_error_moves_the_best_code(tmp_path):
    # the cases above mean something only if each error moves the code the other way
    high = best_code(with_errors(gain_db=0.6), tmp_path)
    low = best_code(with_errors(gain_db=-0.6), tmp_path)
    lead = best_code(with_errors(phase_deg=2.5), tmp_path)
    lag = best_code(with_errors(phase_deg=-2.5), tmp_path)
    assert abs(high[0] - low[0]) >= 5 and abs(lead[1] - lag[1]) >= 5


def test_an_unreadable_power_log_fails(tmp_path):
    params = with_errors(gain_db=0.3)
    measure = tester.measure_with(params, tmp_path)

    def garbled(codes_path, log_path):
        measure(codes_path, log_path)
        lines = log_path.read_text().splitlines()
        lines[5] = lines[5].replace(" ", " x", 1)
        log_path.write_text("\n".join(lines) + "\n")

    with pytest.raises(procedure.LogError):
        procedure.run(garbled, tmp_path / "passes", tmp_path / "code.txt")
    assert not (tmp_path / "code.txt").exists()
