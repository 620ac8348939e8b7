# ----------------------------------------------------------------------------
# test_runtime.py  CPU tables summed from deck logs
# ----------------------------------------------------------------------------
import pytest

from frisk import deck, runtime


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def cpu(seconds):
    return f"{deck.CPU_LABEL} {seconds:.2f} s\n"


def test_sums_per_bench_folder(tmp_path):
    write(tmp_path / "spec/sideband/tt_sample_1/a.log", "x = 1\n" + cpu(60))
    write(tmp_path / "spec/sideband/tt_sample_2/b.log", cpu(30))
    write(tmp_path / "spec/trim/tt/trim_i.log", cpu(12))
    write(tmp_path / "spec/trim/tt/notes.log", "no CPU line here\n")
    write(tmp_path / "spec/sideband/tt_sample_1/procedure/pass1.log", cpu(6))
    write(tmp_path / "faults/swap/run/spec/model/tt/fit.log", cpu(6))
    totals = runtime.collect(tmp_path)
    assert totals == {"spec/sideband": [96.0, 3], "spec/trim": [12.0, 1], "faults/swap/run/spec/model": [6.0, 1]}
    assert runtime.table(totals, 6.0).splitlines()[-1].split()[-2:] == ["1.9", "19.0"]


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(ValueError):
        runtime.collect(tmp_path)
    with pytest.raises(FileNotFoundError):
        runtime.collect(tmp_path / "missing")


def test_a_log_with_two_cpu_lines_fails(tmp_path):
    write(tmp_path / "spec/x/run/a.log", cpu(1) + cpu(2))
    with pytest.raises(ValueError):
        runtime.collect(tmp_path)


def test_groups_are_counted_in_f(tmp_path, capsys):
    write(tmp_path / "spec/function/tt/function.log", cpu(60))
    write(tmp_path / "spec/function/tt/command.log", "no CPU line here\n")
    write(tmp_path / "spec/trim/tt/trim_i.log", cpu(120))
    assert runtime.function_time(tmp_path)[0] == 60.0
    assert runtime.main([str(tmp_path), "--times", "1m30.000s 0m30.000s"]) == 0
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()}
    assert rows["F"][:2] == ["=", "60.00"]
    assert rows["spec/trim"] == ["1", "2.0", "2.0"]
    assert rows["whole"][-2:] == ["2.0", "2.0"]


def test_without_a_function_tt_log_f_fails(tmp_path):
    write(tmp_path / "spec/function/ff/function.log", cpu(60))
    write(tmp_path / "spec/function/tt/command.log", "no CPU line here\n")
    with pytest.raises(ValueError):
        runtime.function_time(tmp_path)
    assert runtime.main([str(tmp_path)]) == 1


def test_two_function_tt_logs_fail(tmp_path):
    write(tmp_path / "spec/function/tt/function.log", cpu(60))
    write(tmp_path / "spec/function/tt/again/function.log", cpu(61))
    with pytest.raises(ValueError):
        runtime.function_time(tmp_path)


def test_a_fault_copy_is_not_f(tmp_path):
    write(tmp_path / "faults/swap/run/spec/function/tt/function.log", cpu(60))
    with pytest.raises(ValueError):
        runtime.function_time(tmp_path)
    write(tmp_path / "spec/function/tt/function.log", cpu(50))
    assert runtime.function_time(tmp_path)[0] == 50.0


def test_times_line(tmp_path):
    assert runtime.parse_times("1m30.000s 0m30.000s") == 120.0
    assert runtime.parse_times("312m4.520s 20m1.100s") == pytest.approx(19925.62)
    for garbled in ["", "1m30.000s", "1m30.000s 0m30s", "90s 30s", "1m30.000s 0m30.000s 1m0.000s"]:
        with pytest.raises(ValueError):
            runtime.parse_times(garbled)
    write(tmp_path / "spec/function/tt/function.log", cpu(60))
    assert runtime.main([str(tmp_path), "--times", "1h 2m"]) == 1
