# ----------------------------------------------------------------------------
# test_plots.py  Figures from a fake run folder
# ----------------------------------------------------------------------------
import matplotlib.image
import numpy as np
import pytest

from frisk import plots

CORNERS, SAMPLES, FLOOR = plots.limits()
FIGURES = ("trim_corners.png", "band_model.png", "spectrum_tt.png")
PIXELS = (330, 825)

# tones of the synthetic output, peak volts
WANTED_V = 0.3
LO_DBC = -30.0
UNWANTED_DBC = -40.0


def synthetic_output(stop=6e-9, seed=3):
    # uneven steps, as ngspice writes them
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3e-12, 1.0e-12, int(stop / 0.6e-12) + 100))))
    time = time[time <= stop]
    value = (WANTED_V * np.cos(2 * np.pi * plots.WANTED * time + 0.4)
             + WANTED_V * 10 ** (LO_DBC / 20) * np.cos(2 * np.pi * plots.POINT["flo"] * time - 1.0)
             + WANTED_V * 10 ** (UNWANTED_DBC / 20) * np.cos(2 * np.pi * plots.UNWANTED * time + 2.2)
             + 0.02)
    return time, value


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    for corner in CORNERS:
        law = spec / "model" / corner
        law.mkdir(parents=True)
        rows = [f"{code},{-0.17 * (code - 7):.5f},{0.7 * (code - 7.5):.5f}" for code in range(16)]
        (law / "law.csv").write_text("code,gain_error_db,phase_error_deg\n" + "\n".join(rows) + "\n")

        bench = spec / "trim" / corner
        bench.mkdir(parents=True)
        (bench / "command.log").write_text("gain_range_db = 1.2\ngain_at_default_db = -0.17\n"
                                           "phase_at_default_deg = 0.35\n")

        for sample in range(1, SAMPLES + 1):
            folder = spec / "sideband" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            rows = [f"{flo:g},{fif:g},{40 - abs(flo - 9.6e9) / 1e9:.4f},model"
                    for flo in (8.5e9, 9.6e9, 11e9) for fif in (0.95e9, 1.2e9, 1.45e9)]
            rows += ["8.5e+09,1.45e+09,38.1,transistors", "1.1e+10,9.5e+08,37.2,transistors"]
            (folder / "band.csv").write_text("flo_hz,fif_hz,rejection_db,source\n" + "\n".join(rows) + "\n")

    function = spec / "function" / "tt"
    function.mkdir(parents=True)
    time, value = synthetic_output()
    (function / "output.txt").write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, value)))

    doc = tmp_path / "doc"
    doc.mkdir()
    return spec, doc


# ============================================================================
# Known answers
# ============================================================================

def test_spectrum_known_tones():
    freqs, amplitude = plots.output_spectrum(*synthetic_output())
    levels = plots.relative_db(freqs, amplitude)
    assert amplitude[round(plots.WANTED / freqs[1])] == pytest.approx(WANTED_V, rel=1e-3)
    assert plots.tone_dbc(freqs, levels, plots.WANTED) == pytest.approx(0, abs=1e-6)
    assert plots.tone_dbc(freqs, levels, plots.POINT["flo"]) == pytest.approx(LO_DBC, abs=0.05)
    assert plots.tone_dbc(freqs, levels, plots.UNWANTED) == pytest.approx(UNWANTED_DBC, abs=0.05)


def test_all_figures(run):
    spec, doc = run
    assert plots.main(["all", str(spec), str(doc), "--run", "test"]) == 0
    for name in FIGURES:
        assert matplotlib.image.imread(doc / name).shape[:2] == PIXELS


def test_trim_log_is_optional(run):
    spec, doc = run
    (spec / "trim" / CORNERS[-1] / "command.log").unlink()
    assert plots.main(["all", str(spec), str(doc)]) == 0


# ============================================================================
# Missing and garbled inputs
# ============================================================================

@pytest.mark.parametrize("missing", [f"model/{CORNERS[-1]}/law.csv",
                                     f"sideband/{CORNERS[-1]}_sample_{SAMPLES}/band.csv",
                                     "function/tt/output.txt"])
def test_missing_input_fails(run, missing, capsys):
    spec, doc = run
    (spec / missing).unlink()
    assert plots.main(["all", str(spec), str(doc)]) == 1
    assert f"{missing}: missing" in capsys.readouterr().err
    assert not any((doc / name).exists() for name in FIGURES)


@pytest.mark.parametrize("path, text", [
    (f"model/{CORNERS[0]}/law.csv", "code,gain_error_db,phase_error_deg\n0,0.1,0.2\n"),
    (f"sideband/{CORNERS[0]}_sample_1/band.csv", "flo_hz,fif_hz,rejection_db,source\n9.6e9,1.2e9,x,model\n"),
    (f"trim/{CORNERS[0]}/command.log", "gain_range_db = 1.2\n"),
])
def test_garbled_input_fails(run, path, text):
    spec, doc = run
    (spec / path).write_text(text)
    assert plots.main(["all", str(spec), str(doc)]) == 1
