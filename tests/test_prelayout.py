"""Which failures of make prelayout may stand."""

import sys

from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import prelayout  # noqa: E402

PENDING = """# rows
controller:spec:settle                no step bench result yet
controller:spec:dead_rise             the dead-time controller is not built yet
louver:run:prelayout                  the duty model on the schematic
"""
END = "Not a sign-off. Schematics; runs in build/x\n"


def test_pending_rows_with_no_figure_stand():
    output = ("row duty_low, met: 0.2 (at most 0.3) at tt\n"
              "row settle, not measured: 1 of 3 runs gave no value\n"
              "row dead_rise, not measured: 1 of 1 runs gave no value\n" + END)
    assert prelayout.unexplained(output, PENDING) == []


def test_a_row_with_no_figure_and_no_pending_row_fails():
    output = "row overlap, not measured: 1 of 1 runs gave no value\n" + END
    assert prelayout.unexplained(output, PENDING) == ["row overlap, not measured"]


def test_a_measured_miss_fails_even_where_its_row_is_pending():
    output = "row dead_rise, missed: 0.5 ns (at least 1) at tt\n" + END
    assert prelayout.unexplained(output, PENDING) == ["row dead_rise, missed"]


def test_a_miss_of_a_row_not_pending_fails():
    output = "row duty_low, missed: 0.31 (at most 0.3) at ss\n" + END
    assert prelayout.unexplained(output, PENDING) == ["row duty_low, missed"]


def test_model_agreement_missed_on_the_schematic_fails_whatever_is_pending():
    output = "row model_agreement, missed: 20 % (at most 15) at tt\n" + END
    assert prelayout.unexplained(output, PENDING) == ["row model_agreement, missed"]


def test_a_run_cut_short_fails():
    output = "row duty_low, met: 0.2 (at most 0.3) at tt\nTraceback (most recent call last):\n"
    assert prelayout.unexplained(output, PENDING) == ["signoff did not run to its end"]


def test_empty_or_garbled_output_fails():
    assert prelayout.unexplained("", PENDING) == ["signoff did not run to its end"]
    assert prelayout.unexplained("row duty_low maybe\n" + END, PENDING) \
        == ["a row line could not be read"]
    assert prelayout.unexplained(END, PENDING) == ["a row line could not be read"]


def test_every_run_must_end():
    output = "row duty_low, met: 0.2 (at most 0.3) at tt\n" + END
    assert prelayout.unexplained(output + "make: *** [Makefile:33: prelayout] Error 1\n",
                                 PENDING) == []
    assert prelayout.unexplained(output, PENDING, runs=2) == ["signoff did not run to its end"]
    assert prelayout.unexplained(output + output, PENDING, runs=2) == []


def test_a_crash_fails_even_where_its_row_is_pending():
    output = ("step tt: the command of bench step exited with 1: sweep: ngspice failed on "
              "step_check.sp: Timestep too small; see x\n"
              "row settle, not measured: 1 of 3 runs gave no value: at tt\n" + END)
    assert prelayout.unexplained(output, PENDING) == [
        "a bench failed: sweep: ngspice failed on step_check.sp: Timestep too small; see x"]


def test_a_finding_of_the_bench_stands_where_its_row_is_pending():
    output = ("step ss: the command of bench step exited with 1: step: no level holds a duty "
              "below 1 in its last 2 cycles above the p85 point's 0.8510; see x\n"
              "row settle, not measured: 1 of 3 runs gave no value: at ss\n" + END)
    assert prelayout.unexplained(output, PENDING) == []
    assert prelayout.unexplained(output, PENDING.replace("controller:spec:settle", "x")) \
        == ["row settle, not measured"]


def test_findings_are_what_the_step_bench_prints():
    source = (ROOT / "benches" / "step.py").read_text()
    for finding in prelayout.FINDINGS:
        assert finding in source


def test_missing_file_fails(tmp_path):
    assert prelayout.main([str(tmp_path / "none.txt"), str(tmp_path / "pending"), "1"]) == 1
