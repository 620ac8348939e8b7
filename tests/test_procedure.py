# ----------------------------------------------------------------------------
# test_procedure.py  Trim procedure against a synthetic tester
# ----------------------------------------------------------------------------
import math
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from frisk import procedure

ROOT = Path(__file__).resolve().parent.parent
TESTER = ROOT / "tests" / "cases" / "tester_quadratic.py"
CODES = range(16)
HEADER = "# GTRIM PTRIM POWER_DBM"

# trim slopes and the tester's own floor
GAIN_SLOPE = -0.17
PHASE_SLOPE = 0.7
WANTED_DBM = -10.0
FLOOR = 1e-9


# ============================================================================
# Synthetic tester
# ============================================================================

@dataclass
class Quadrature:
    gain_error: float            # dB
    phase_error: float           # degree
    gain_cross: float = 0.0      # dB per phase code
    phase_cross: float = 0.0     # degree per gain code

    def power(self, gtrim, ptrim):
        gain = self.gain_error + GAIN_SLOPE * (gtrim - 8) + self.gain_cross * (ptrim - 8)
        phase = self.phase_error + PHASE_SLOPE * (ptrim - 8) + self.phase_cross * (gtrim - 8)
        ratio = 10 ** (gain / 20)
        cosine = math.cos(math.radians(phase))
        image = (1 - 2 * ratio * cosine + ratio**2) / (1 + 2 * ratio * cosine + ratio**2)
        return WANTED_DBM + 10 * math.log10(image + FLOOR)

    def best(self):
        return min(((gtrim, ptrim) for gtrim in CODES for ptrim in CODES),
                   key=lambda codes: self.power(*codes))

    def log_lines(self, codes_path):
        lines = [HEADER]
        for line in Path(codes_path).read_text().splitlines():
            gtrim, ptrim = (int(field) for field in line.split())
            lines.append(f"{gtrim} {ptrim} {self.power(gtrim, ptrim):.6f}")
        return lines

    def __call__(self, codes_path, log_path):
        Path(log_path).write_text("\n".join(self.log_lines(codes_path)) + "\n")


class Faulty:
    def __init__(self, mangle, bad_pass=1):
        self.mangle = mangle
        self.bad_pass = bad_pass
        self.passes = 0

    def __call__(self, codes_path, log_path):
        self.passes += 1
        lines = Quadrature(0.3, -1.5).log_lines(codes_path)
        if self.passes == self.bad_pass:
            lines = self.mangle(lines)
        if lines is not None:
            Path(log_path).write_text("".join(line + "\n" for line in lines))


def replaced(index, text):
    def mangle(lines):
        return lines[:index] + [text] + lines[index + 1:]
    return mangle


def one_pass(model):
    gtrim = min(CODES, key=lambda code: model.power(code, 8))
    ptrim = min(CODES, key=lambda code: model.power(gtrim, code))
    return gtrim, ptrim


def assert_within_one(found, best):
    assert abs(found[0] - best[0]) <= 1 and abs(found[1] - best[1]) <= 1, f"found {found}, best {best}"


# ============================================================================
# Known errors
# ============================================================================

ERRORS = [
    pytest.param(Quadrature(0.6, 0.0), id="gain_high"),
    pytest.param(Quadrature(-0.9, 0.0), id="gain_low"),
    pytest.param(Quadrature(0.0, 3.0), id="phase_lead"),
    pytest.param(Quadrature(0.0, -4.2), id="phase_lag"),
    pytest.param(Quadrature(0.5, 2.5), id="gain_high_phase_lead"),
    pytest.param(Quadrature(0.5, -2.5), id="gain_high_phase_lag"),
    pytest.param(Quadrature(-0.8, 3.5), id="gain_low_phase_lead"),
    pytest.param(Quadrature(-0.8, -3.5), id="gain_low_phase_lag"),
    pytest.param(Quadrature(0.4, 3.0, 0.02, 0.04), id="cross_positive"),
    pytest.param(Quadrature(0.4, 3.0, -0.02, -0.04), id="cross_negative"),
    pytest.param(Quadrature(-0.7, -4.0, 0.02, -0.04), id="cross_gain_positive_phase_negative"),
    pytest.param(Quadrature(-0.7, -4.0, -0.02, 0.04), id="cross_gain_negative_phase_positive"),
    pytest.param(Quadrature(1.6, 1.0), id="gain_beyond_top"),
    pytest.param(Quadrature(-1.5, -6.0, 0.02, 0.04), id="both_beyond_ends"),
]

# Phase error at the end of the range and both cross terms at their limit, so the
# phase pass pulls the gain optimum by more than one code.
PULLED = Quadrature(0.10, 5.5, -0.02, 0.04)


@pytest.mark.parametrize("model", ERRORS)
def test_lands_within_one_code(model, tmp_path):
    assert_within_one(procedure.trim(model, tmp_path), model.best())


def test_one_pass_misses_by_two():
    assert abs(one_pass(PULLED)[0] - PULLED.best()[0]) == 2


def test_third_pass_recovers(tmp_path):
    assert_within_one(procedure.trim(PULLED, tmp_path), PULLED.best())


def test_passes_ask_code_sets(tmp_path):
    model = Quadrature(0.5, -2.5)
    gtrim, ptrim = procedure.trim(model, tmp_path)
    first = one_pass(model)

    def asked(name):
        return [tuple(int(field) for field in line.split())
                for line in (tmp_path / f"{name}.codes").read_text().splitlines()]

    assert asked("pass1") == [(code, 8) for code in CODES]
    assert asked("pass2") == [(first[0], code) for code in CODES]
    assert asked("pass3") == [(code, ptrim) for code in range(first[0] - 1, first[0] + 2)]


def test_third_pass_clipped_at_end(tmp_path):
    procedure.trim(Quadrature(1.6, 1.0), tmp_path)
    lines = (tmp_path / "pass3.codes").read_text().splitlines()
    assert [int(line.split()[0]) for line in lines] == [14, 15]


def test_ties_go_to_first_measured(tmp_path):
    def flat(codes_path, log_path):
        rows = [f"{line} -40.0" for line in Path(codes_path).read_text().splitlines()]
        Path(log_path).write_text("\n".join(rows) + "\n")

    assert procedure.trim(flat, tmp_path) == (0, 0)


def test_equal_minima_take_first(tmp_path):
    def twin(codes_path, log_path):
        rows = []
        for line in Path(codes_path).read_text().splitlines():
            gtrim, ptrim = (int(field) for field in line.split())
            power = -30.0 - 10.0 * (gtrim in (5, 11)) - 10.0 * (ptrim in (3, 12))
            rows.append(f"{gtrim} {ptrim} {power}")
        Path(log_path).write_text("\n".join(rows) + "\n")

    assert procedure.trim(twin, tmp_path) == (5, 3)


# ============================================================================
# Files
# ============================================================================

def test_write_code(tmp_path):
    out = tmp_path / "trim.code"
    procedure.write_code(out, 9, 2)
    assert out.read_text() == "gtrim = 9\nptrim = 2\n"
    assert [path.name for path in tmp_path.iterdir()] == ["trim.code"]


def test_read_log_skips_blanks_and_comments(tmp_path):
    log = tmp_path / "pass.log"
    log.write_text("# header\n\n3 8 -41.5\n  \n  # note\n4 8 -4.25e1\n")
    assert procedure.read_log(log, [(3, 8), (4, 8)]) == [-41.5, -42.5]


def test_stale_log_is_not_read(tmp_path):
    procedure.trim(Quadrature(0.3, -1.5), tmp_path)
    with pytest.raises(procedure.LogError, match="no power log"):
        procedure.trim(lambda codes_path, log_path: None, tmp_path)


LOGS = [
    pytest.param(lambda lines: None, None, id="missing"),
    pytest.param(lambda lines: [], None, id="empty"),
    pytest.param(replaced(3, "2 8"), 4, id="garbled"),
    pytest.param(replaced(4, "3 8 -41.2dBm"), 5, id="non_numeric"),
    pytest.param(lambda lines: lines[:-1], None, id="short"),
    pytest.param(lambda lines: lines + ["8 8 -40.0"], 18, id="long"),
    pytest.param(replaced(6, "5 9 -40.0"), 7, id="wrong_code_set"),
    pytest.param(replaced(8, "7 8 nan"), 9, id="nan"),
    pytest.param(replaced(9, "8 8 -inf"), 10, id="inf"),
]


@pytest.mark.parametrize("mangle, line", LOGS)
def test_bad_log_fails(mangle, line, tmp_path):
    out = tmp_path / "trim.code"
    with pytest.raises(procedure.LogError) as caught:
        procedure.run(Faulty(mangle), tmp_path / "work", out)
    assert "pass1.log" in str(caught.value)
    assert caught.value.line == line
    assert not out.exists()
    assert not list(tmp_path.glob("*.tmp")) and not list(tmp_path.glob(".*.tmp"))


def test_bad_third_pass_fails(tmp_path):
    out = tmp_path / "trim.code"
    with pytest.raises(procedure.LogError, match=r"pass3\.log:3:"):
        procedure.run(Faulty(replaced(2, "1 8 -40.0 dBm"), bad_pass=3), tmp_path / "work", out)
    assert not out.exists()


def test_failed_trim_keeps_old_code(tmp_path):
    out = tmp_path / "trim.code"
    out.write_text("gtrim = 3\nptrim = 4\n")
    with pytest.raises(procedure.LogError):
        procedure.run(Faulty(replaced(8, "7 8 nan")), tmp_path / "work", out)
    assert out.read_text() == "gtrim = 3\nptrim = 4\n"


# ============================================================================
# Command line
# ============================================================================

def command_line(tester, tmp_path):
    return subprocess.run([sys.executable, "-m", "frisk.procedure", "--tester", tester,
                           "--work", str(tmp_path / "work"), "--out", str(tmp_path / "trim.code")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    tester = shlex.join([sys.executable, str(TESTER), "--gain", "5", "--phase", "11"])
    finished = command_line(tester, tmp_path)
    assert finished.returncode == 0, finished.stderr
    assert finished.stdout == "gtrim = 5\nptrim = 11\n"
    assert (tmp_path / "trim.code").read_text() == "gtrim = 5\nptrim = 11\n"


def test_command_line_tester_fails(tmp_path):
    (tmp_path / "trim.code").write_text("gtrim = 3\nptrim = 4\n")
    tester = shlex.join([sys.executable, "-c", "import sys; sys.exit(3)"])
    finished = command_line(tester, tmp_path)
    assert finished.returncode == 1
    assert finished.stdout == ""
    assert len(finished.stderr.splitlines()) == 1
    assert "status 3" in finished.stderr
    assert (tmp_path / "trim.code").read_text() == "gtrim = 3\nptrim = 4\n"
