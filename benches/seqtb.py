import os
import pathlib
import re
import shutil
import subprocess
import sys

SOURCES = ["tb/swo_seq_tb.sv", "rtl/swo_seq.sv"]
COUNTS = ("failures", "unknown_outputs")
SHOWN_FAILURES = 10

# The bench stops itself by edge count. This only catches a simulation whose time no
# longer advances, such as a zero-delay loop in a broken design.
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def read_counts(text):
    counts = {}
    for name in COUNTS:
        values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"no '{name} = ' line, the bench did not finish")
        if len(values) != 1:
            raise BenchError(f"{len(values)} '{name} = ' lines in the log, expected 1")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"'{name} = {values[0]}' is not a count")
        counts[name] = int(values[0])

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if not summary:
        raise BenchError("no 'N passed, M failed' line, the bench did not finish")
    if len(summary) != 1:
        raise BenchError(f"{len(summary)} 'N passed, M failed' lines in the log, expected 1")
    if int(summary[0][1]) != counts["failures"]:
        raise BenchError(f"summary says {summary[0][1]} failed, failures says {counts['failures']}")
    return counts


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    # COMPILE
    compiled = folder / "swo_seq_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), *SOURCES],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")

    # RUN
    log_path = folder / "seqtb.log"
    try:
        run = subprocess.run(["vvp", "-n", compiled.name], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as error:
        log_path.write_text(str(error.stdout or ""))
        raise BenchError(f"vvp still running after {RUN_SECONDS} s")
    log = run.stdout + run.stderr
    log_path.write_text(log)

    # The bench ends with $fatal when it counted failures, and only then.
    try:
        counts = read_counts(log)
    except BenchError as error:
        raise BenchError(f"{error}, see {log_path}") from None
    expected = 1 if counts["failures"] else 0
    if run.returncode != expected:
        raise BenchError(f"vvp exited with {run.returncode} after {counts['failures']} failures, see {log_path}")
    return counts, log


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("seqtb: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    try:
        counts, log = simulate(folder)
    except BenchError as error:
        print(f"seqtb: {error}", file=sys.stderr)
        return 1

    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    for line in failures[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
