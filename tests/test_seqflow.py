import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def figure(name, log):
    return subprocess.run(["bash", str(ROOT / "benches" / "seqflow_figure.sh"), name, str(log)],
                          capture_output=True, text=True)


def test_figure_known_answers():
    log = CASES / "seqflow_timing.log"
    assert figure("setup_slack_slow_ns", log).stdout == "setup_slack_slow_ns = 2.2191\n"
    assert figure("hold_slack_slow_ns", log).stdout == "hold_slack_slow_ns = -0.0420\n"


@pytest.mark.parametrize("name, case", [
    ("setup_slack_fast_ns", "seqflow_timing.log"),
    ("setup_slack_fast_ns", "seqflow_garbled.log"),
    ("hold_slack_fast_ns", "seqflow_garbled.log"),
    ("violations", "seqflow_garbled.log"),
    ("violations", "seqflow_twice.log"),
    ("violations", "seqflow_absent.log"),
])
def test_figure_fails(name, case):
    result = figure(name, CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("script", ["seqflow_timing.tcl", "seqflow_layout.tcl"])
def test_checks_fail_without_a_layout(tmp_path, script):
    environment = os.environ | {
        "SEQFLOW_CORNER": "slow", "SEQFLOW_ODB": str(tmp_path / "6_final.odb"),
        "SEQFLOW_LIBERTY": str(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
                               / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        "SEQFLOW_SPEF": str(tmp_path / "final.spef"), "SEQFLOW_DRC": str(tmp_path / "drc.rpt"),
        "SEQFLOW_ANTENNAS": str(tmp_path / "antennas.rpt")}
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / script)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_fails_with_the_flow(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "orfs")}
    result = subprocess.run(["bash", str(ROOT / "benches" / "seqflow.sh")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "the flow failed" in result.stderr
