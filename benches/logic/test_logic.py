import statistics
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE)]

import logic  # noqa: E402

BENCH_OUTPUT = """case long
check long: die A trained with every status bit clean                pass
training long die A word_clocks 754 lock_word_clocks 687
check long: die B trained with every status bit clean                FAIL
training phase_sweep step 3 (23.4 ps) die B word_clocks 901 lock_word_clocks 687
failures = 1
checks = 2
"""


def test_summary_reads_failures_and_checks():
    assert logic.summary(BENCH_OUTPUT) == (1, 2)
    assert logic.summary("failures = 0\nchecks = 17\n") == (0, 17)


@pytest.mark.parametrize("text", [
    "",
    "checks = 3\n",
    "failures = 0\n",
    "failures = 0\nchecks = 3\nfailures = 0\nchecks = 3\n",
    "failures = none\nchecks = 3\n",
    "failures = 0\nchecks = 3 and more\n",
])
def test_summary_refuses_missing_or_garbled_output(text):
    assert logic.summary(text) is None


def test_missed_checks_are_listed():
    missed = logic.missed_checks(BENCH_OUTPUT)
    assert missed == ["check long: die B trained with every status bit clean                FAIL"]


def test_training_times_by_case_and_die():
    times = logic.training_times(BENCH_OUTPUT)
    assert times == {("long", "A"): 754, ("phase_sweep step 3 (23.4 ps)", "B"): 901}


def test_settings_file_has_every_slicer_with_a_sigma_of_four_steps():
    lines = logic.die_settings("A", {}).splitlines()
    offsets = [float(line.split()[2]) for line in lines if line.startswith("offset ")]
    indices = [int(line.split()[1]) for line in lines if line.startswith("offset ")]
    assert indices == list(range(64))
    assert 3.0 < statistics.pstdev(offsets) < 5.5
    assert abs(statistics.mean(offsets)) < 1.5
    assert "seed -1 11" in lines and "skew_ps -1 10.0" in lines


def test_settings_changes_override_defaults_and_dies_differ():
    changed = logic.die_settings("A", {"offset 22": 40.0, "skew_ps": 25.25, "bit_skew_ps 4": 62.5})
    assert "offset 22 40.0" in changed.splitlines()
    assert "skew_ps -1 25.25" in changed.splitlines()
    assert "bit_skew_ps 4 62.5" in changed.splitlines()
    assert logic.die_settings("A", {}) == logic.die_settings("A", {})
    assert logic.die_settings("A", {}) != logic.die_settings("B", {})


def test_every_case_names_settings_the_stand_in_reads():
    known = {"launch_ps", "clock_start_ns", "clock_absent", "step_ps", "skew_ps", "open_long_ps",
             "open_short_ps", "latency_ps", "restart_ps", "word_delay_ps", "cal_noise",
             "residual_limit", "restart_after_reset", "seed", "bit_skew_ps", "byte_phase",
             "word_phase", "offset"}
    for changes_a, changes_b, _ in logic.CASES.values():
        for key in list(changes_a) + list(changes_b):
            assert key.partition(" ")[0] in known


def test_missing_tool_fails_the_run(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "verilator" else tool)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() != 0
    assert "verilator is not installed" in capsys.readouterr().out


def test_unknown_case_fails_the_run(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--cases", "no_such_case"])
    assert logic.main() != 0


def test_crashed_runs_fail_the_run_and_count(monkeypatch, tmp_path, capsys):
    def crash(command, folder, log):
        Path(log).write_text("")
        return subprocess.CompletedProcess(command, 139, "", "")

    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(logic, "run", crash)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--work", str(tmp_path), "--cases", "long"])
    assert logic.main() == 1
    output = capsys.readouterr().out
    failures = int(output.split("failures = ")[1].split()[0])
    assert failures == 1 + len(logic.MODULE_BENCHES) + 1 + 1
