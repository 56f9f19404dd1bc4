# ----------------------------------------------------------------------------
# test_seq.py: reading the sequencer benches and running them
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from onarx import seq
from onarx.seq import SeqError

CASES = Path(__file__).resolve().parent / "cases"

GOOD = """\
case trim_hold10: 0 failed checks, 4 samples, 0 unsettled
case ramp_hold1_unsettled: 0 failed checks, 36 samples, 36 unsettled
cycles run: 1908
failures = 3
unknown_outputs = 0
logic/tb/onarx_sequencer_tb.sv:327: $finish called at 1907500000 (1ps)
"""


# ---------------------------------------------------------------- reading
def test_known_output():
    assert seq.read_count(GOOD, "failures") == 3
    assert seq.read_count(GOOD, "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(SeqError):
        seq.read_count(GOOD.replace("failures = 3\n", ""), "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = three", "failures = -1",
                                  "failures = 1.5", "failures = 2 3"])
def test_garbled_line_fails(line):
    with pytest.raises(SeqError):
        seq.read_count(GOOD.replace("failures = 3", line), "failures")


def test_repeated_line_fails():
    with pytest.raises(SeqError):
        seq.read_count(GOOD + "failures = 0\n", "failures")


# ---------------------------------------------------------------- running
def test_non_zero_exit_fails_despite_its_line(tmp_path):
    with pytest.raises(SeqError, match="stopped early"):
        seq.run_bench("seq_fatal_tb", [CASES / "seq_fatal_tb.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(SeqError, match="iverilog"):
        seq.run_bench("seq_syntax_tb", [CASES / "seq_syntax_tb.sv"], tmp_path)


def test_benches_pass_on_the_rtl(tmp_path):
    result = subprocess.run([sys.executable, "-m", "onarx.seq"], cwd=seq.ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    log = (tmp_path / "onarx_sequencer_tb.log").read_text()
    assert "case ramp_hold1_unsettled: 0 failed checks, 36 samples, 36 unsettled" in log
