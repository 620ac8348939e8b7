# ----------------------------------------------------------------------------
# test_runtime.py  CPU tables summed from deck logs
# ----------------------------------------------------------------------------
import pytest

from frisk import deck, runtime


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_per_bench_folder(tmp_path):
    write(tmp_path / "spec/sideband/tt_sample_1/a.log", f"x = 1\n{deck.CPU_LABEL} 60.00 s\n")
    write(tmp_path / "spec/sideband/tt_sample_2/b.log", f"{deck.CPU_LABEL} 30.00 s\n")
    write(tmp_path / "spec/trim/tt/trim_i.log", f"{deck.CPU_LABEL} 12.00 s\n")
    write(tmp_path / "spec/trim/tt/notes.log", "no CPU line here\n")
    write(tmp_path / "spec/sideband/tt_sample_1/procedure/pass1.log", f"{deck.CPU_LABEL} 6.00 s\n")
    write(tmp_path / "faults/swap/run/spec/model/tt/fit.log", f"{deck.CPU_LABEL} 6.00 s\n")
    totals = runtime.collect(tmp_path)
    assert totals == {"spec/sideband": [96.0, 3], "spec/trim": [12.0, 1], "faults/swap/run/spec/model": [6.0, 1]}
    assert runtime.table(totals).splitlines()[-1].split()[-1] == "1.9"


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(ValueError):
        runtime.collect(tmp_path)
    with pytest.raises(FileNotFoundError):
        runtime.collect(tmp_path / "missing")


def test_a_log_with_two_cpu_lines_fails(tmp_path):
    write(tmp_path / "spec/x/run/a.log", f"{deck.CPU_LABEL} 1.00 s\n{deck.CPU_LABEL} 2.00 s\n")
    with pytest.raises(ValueError):
        runtime.collect(tmp_path)
