import statistics
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE)]

import logic  # noqa: E402

BENCH_OUTPUT = """run long
check long: die A trained with every status bit clean                pass
training long die A word_clocks 754 lock_word_clocks 687
check long: die B trained with every status bit clean                FAIL
check phase_sweep: die A bit 3 at 11.7 ps trained, centred and carried its words    pass
check phase_sweep: die B bit 3 at 13.7 ps trained, centred and carried its words    FAIL
check phase_sweep: die B bit 4 at 17.6 ps trained, centred and carried its words    pass
training reset_staggered die B word_clocks 901 lock_word_clocks 687
failures = 2
checks = 5
- Verilator: cpu 61.736 s on 1 threads; allocated 10 MB
"""


def test_summary_reads_failures_and_checks():
    assert logic.summary(BENCH_OUTPUT) == (2, 5)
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
    assert len(missed) == 2
    assert missed[0].startswith("check long: die B") and missed[1].startswith("check phase_sweep: die B bit 3")


def test_checks_are_counted_under_their_case():
    assert logic.case_checks(BENCH_OUTPUT) == {"long": (1, 2), "phase_sweep": (2, 3)}


def test_garbled_check_lines_count_for_no_case():
    garbled = "check long die A trained pass\ncheck long: die A trained maybe\nchecklong: x pass\n"
    assert logic.case_checks(garbled) == {}


def test_training_times_by_case_and_die():
    times = logic.training_times(BENCH_OUTPUT)
    assert times == {("long", "A"): 754, ("reset_staggered", "B"): 901}


@pytest.mark.parametrize("first, second", [(914, 1210), (1210, 914)])
def test_worst_training_is_the_longer_die_of_its_own_case(first, second):
    times = {("long", "A"): first, ("long", "B"): second, ("reset_staggered", "A"): 1500}
    assert logic.worst_training(times, "long") == 1210
    assert logic.worst_training(times, "short") is None


def test_run_seconds_from_the_verilator_report():
    assert logic.run_seconds(BENCH_OUTPUT) == pytest.approx(61.736)
    assert logic.run_seconds("failures = 0\n") is None
    assert logic.run_seconds(BENCH_OUTPUT + BENCH_OUTPUT) is None


def test_case_rows_count_failed_checks_and_missing_cases():
    rows, failures = logic.case_rows(["long", "phase_sweep", "timeout_cal"],
                                     {"long": (10, 10), "phase_sweep": (30, 32)})
    assert [passed for _, _, passed, _ in rows] == [True, False, False]
    assert failures == 2 + 1
    assert rows[2][3] == "did not run to its checks"


def test_a_listed_miss_is_shown_but_not_counted(monkeypatch):
    monkeypatch.setattr(logic, "MISSES", {"short": "a known cause"})
    rows, failures = logic.case_rows(["short", "long"], {"short": (7, 11), "long": (9, 10)})
    assert failures == 1
    assert rows[0][2] is False and "listed miss" in rows[0][3]
    rows, failures = logic.case_rows(["short"], {"short": (11, 11)})
    assert failures == 0 and rows[0][2] is True and "miss" not in rows[0][3]
    rows, failures = logic.case_rows(["short"], {})
    assert failures == 1 and "miss" not in rows[0][3]


def settings(die, changes=None):
    lines = [line.split() for line in logic.die_settings(die, changes or {}).splitlines()]
    return {(name, int(index)): float(value) for name, index, value in lines}


def test_settings_hold_every_slicer_offset_from_the_die_seed():
    values = settings("A")
    offsets = [values[("offset", slicer)] for slicer in range(64)]
    assert 6e-3 < statistics.pstdev(offsets) < 14e-3
    assert abs(statistics.mean(offsets)) < 4e-3
    assert max(abs(offset) for offset in offsets) <= logic.OFFSET_LIMIT
    assert settings("A") == values
    assert [settings("B")[("offset", slicer)] for slicer in range(64)] != offsets


def test_bits_of_both_dies_sweep_one_ui_and_bit_15_is_a_ui_after_bit_0():
    a = settings("A")
    b = settings("B")
    steps = sorted(values[("skew", bit)] for values in (a, b) for bit in range(15))
    assert steps[0] == 0.0
    assert all(later - earlier == pytest.approx(logic.UI / 32, rel=1e-4)
               for earlier, later in zip(steps, steps[1:]))
    assert steps[-1] == pytest.approx(29 * logic.UI / 32, rel=1e-4)
    for values in (a, b):
        assert values[("skew", 15)] - values[("skew", 0)] == pytest.approx(logic.UI, rel=1e-4)
        assert max(values[("skew", bit)] for bit in range(16)) <= 1.5 * logic.UI


def test_every_bit_of_a_die_restarts_on_its_own_cycle():
    for die in ("A", "B"):
        restarts = {settings(die)[("restart", bit)] for bit in range(16)}
        assert restarts == set(range(16))


def test_run_changes_override_the_defaults():
    values = settings("A", {"offset 22": logic.BEYOND_TRIM, "clock_start": 150e-9})
    assert values[("offset", 22)] == logic.BEYOND_TRIM
    assert values[("clock_start", -1)] == pytest.approx(150e-9)
    assert settings("A")[("offset", 22)] != logic.BEYOND_TRIM


def test_every_run_sets_only_what_the_model_reads_and_names_its_cases_once():
    known = {"restart", "offset", "skew", "clock_start", "clock_absent"}
    for changes_a, changes_b, _, _ in logic.RUNS.values():
        for die, changes in (("A", changes_a), ("B", changes_b)):
            assert {name for name, _ in settings(die, changes)} <= known
    assert len(logic.CASES) == len(set(logic.CASES)) == 20
    assert set(logic.MISSES) <= set(logic.CASES)


def test_missing_tool_fails_the_run(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "verilator" else tool)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() != 0
    assert "verilator is not installed" in capsys.readouterr().out


def test_missing_simulator_fails_a_run_that_characterises(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "ngspice" else tool)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() != 0
    assert "ngspice is not installed" in capsys.readouterr().out


def test_unknown_run_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--runs", "no_such_run"])
    assert logic.main() != 0


def test_crashed_runs_fail_the_run_and_count(monkeypatch, tmp_path, capsys):
    def crash(command, folder, log, environment=None):
        Path(log).write_text("")
        return subprocess.CompletedProcess(command, 139, "", "")

    parameters = tmp_path / "model_params.txt"
    parameters.write_text("# parameters\n")
    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(logic, "run", crash)
    monkeypatch.setattr(logic, "slice_binary", lambda: tmp_path / "tb_slice")
    monkeypatch.setattr(sys, "argv", ["logic.py", "--work", str(tmp_path), "--params", str(parameters)])
    assert logic.main() == 1
    output = capsys.readouterr().out
    failures = int(output.split("failures = ")[1].split()[0])
    assert failures == 1 + len(logic.MODULE_BENCHES) + 1 + len(logic.CASES)


def test_missing_parameter_file_fails_every_case(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(logic, "lint", lambda work: (True, []))
    monkeypatch.setattr(logic, "icarus", lambda name, sources, work: (0, "failures = 0\nchecks = 1\n"))
    monkeypatch.setattr(logic, "slice_binary", lambda: tmp_path / "tb_slice")
    monkeypatch.setattr(sys, "argv", ["logic.py", "--work", str(tmp_path), "--params", str(tmp_path / "none.txt")])
    assert logic.main() == 1
    output = capsys.readouterr().out
    assert "no model parameters" in output
    assert int(output.split("failures = ")[1].split()[0]) == len(logic.CASES)


def test_missing_model_sources_fail_the_look_up(monkeypatch, capsys):
    import sv

    def missing():
        raise sv.ModelRunError("model sources missing: die_analog.sv")

    monkeypatch.setattr(sv, "sources", missing)
    assert logic.slice_binary() is None
    assert "die_analog.sv" in capsys.readouterr().out


def test_an_unbuilt_slice_bench_fails_every_case_and_characterises_nothing(monkeypatch, tmp_path, capsys):
    import sv
    monkeypatch.setattr(sv, "BUILDS", tmp_path / "verilator")
    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/bin/true" if tool == "verilator" else tool)
    monkeypatch.setattr(sv, "source_key", lambda tool, files, options=(): "nokey")
    monkeypatch.setattr(logic, "lint", lambda work: (True, []))
    monkeypatch.setattr(logic, "icarus", lambda name, sources, work: (0, "failures = 0\nchecks = 1\n"))
    monkeypatch.setattr(logic, "characterise_tt", lambda work: pytest.fail("characterised without a slice bench"))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--work", str(tmp_path)])
    assert logic.main() == 1
    output = capsys.readouterr().out
    assert "make verilator" in output
    assert int(output.split("failures = ")[1].split()[0]) == len(logic.CASES)
