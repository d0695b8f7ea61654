import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("seqtb", ROOT / "benches" / "seqtb.py")
seqtb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqtb)


def run_bench(folder, **env):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)} | env
    return subprocess.run([sys.executable, str(ROOT / "benches" / "seqtb.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# LOG PARSING
@pytest.mark.parametrize("name, counts", [
    ("seqtb_clean.log", {"failures": 0, "unknown_outputs": 0}),
    ("seqtb_fault.log", {"failures": 250, "unknown_outputs": 0}),
])
def test_read_counts(name, counts):
    assert seqtb.read_counts((CASES / name).read_text()) == counts


@pytest.mark.parametrize("name, message", [
    ("seqtb_timeout.log", "did not finish"),
    ("seqtb_garbled.log", "not a count"),
])
def test_bad_log_raises(name, message):
    with pytest.raises(seqtb.BenchError, match=message):
        seqtb.read_counts((CASES / name).read_text())


def test_repeated_or_disagreeing_counts_raise():
    text = (CASES / "seqtb_clean.log").read_text()
    with pytest.raises(seqtb.BenchError, match="2 'failures = ' lines"):
        seqtb.read_counts(text + "failures = 0\n")
    with pytest.raises(seqtb.BenchError, match="summary says 3 failed"):
        seqtb.read_counts(text.replace("0 failed", "3 failed"))
    with pytest.raises(seqtb.BenchError, match="did not finish"):
        seqtb.read_counts(text.replace("5761 passed, 0 failed\n", ""))


# WHOLE BENCH
def test_clean_tree_has_no_failures(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert (tmp_path / "seqtb.log").exists()


def test_missing_simulator_fails(tmp_path):
    result = run_bench(tmp_path / "run", PATH=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert result.stdout == ""
