# ----------------------------------------------------------------------------
# test_continuation.py: node sets and second pass from an ambient sweep
# ----------------------------------------------------------------------------
import subprocess
import sys

import pytest

from onarx import continuation
from onarx.continuation import ContinuationError

RAW = """Title: sweep
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(gate)\tvoltage
\t2\tv(n.x1.m1#gp)\tvoltage
\t3\ti(vscale)\tcurrent
Values:
 0\t0.000000e+00
\t6.400000e-01
\t6.400000e-01
\t0.000000e+00
 1\t1.000000e+00
\t1.683300e+00
\t1.683300e+00
\t1.000000e-09
"""

DECK = """bench
.nodeset v(gate)=0.64
r1 a 0 1k
.control
dc vscale 0 1 0.05
source pass2.sp
quit
echo second pass
ac dec 10 1 1meg
.endc
.end
"""


def test_last_point_becomes_node_sets(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW)
    names, values = continuation.read_ascii_raw(raw)
    text = continuation.node_sets(names, values)
    assert text == ".nodeset v(gate)=1.6833\n"


def test_second_pass_keeps_only_the_second_half(tmp_path):
    text = continuation.second_pass(DECK, "continuation.nodeset")
    assert ".nodeset" not in text.replace(".include continuation.nodeset", "")
    assert "dc vscale" not in text and "source pass2.sp" not in text
    assert text.index(".include continuation.nodeset") < text.index(".control")
    assert "ac dec 10 1 1meg" in text and "r1 a 0 1k" in text


def test_deck_without_marker_fails():
    with pytest.raises(ContinuationError):
        continuation.second_pass(DECK.replace("echo second pass\n", ""), "x")


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW.replace("1.683300e+00", "one point six"))
    with pytest.raises(ContinuationError):
        continuation.read_ascii_raw(raw)
    raw.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ContinuationError):
        continuation.read_ascii_raw(raw)


def run_script(tmp_path, deck_text, raw_text, *stage):
    """The script as a bench's shell line runs it, from tmp_path; no raw if raw_text is None."""
    deck = tmp_path / "run.sp"
    deck.write_text(deck_text)
    raw = tmp_path / "sweep.raw"
    if raw_text is not None:
        raw.write_text(raw_text)
    return subprocess.run([sys.executable, continuation.__file__, str(deck), str(raw), *stage],
                          cwd=tmp_path, capture_output=True, text=True)


def test_missing_raw_exits_non_zero(tmp_path):
    result = run_script(tmp_path, DECK, None)
    assert result.returncode == 1
    assert not (tmp_path / "pass2.sp").exists()


RELEASE_DECK = """bench
.nodeset v(gate)=0.64
r1 a 0 1k
.control
tran 5u 50u 0 0.5u
source dark_pass.sp
quit
echo dark pass
dc vscale 0 1 0.05
source pass2.sp
quit
echo second pass
ac dec 10 1 1meg
.endc
.end
"""


def test_release_stage_keeps_the_ambient_pass(tmp_path):
    result = run_script(tmp_path, RELEASE_DECK, RAW, "release")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "release.nodeset").read_text() == ".nodeset v(gate)=1.6833\n"
    text = (tmp_path / "dark_pass.sp").read_text()
    assert ".include release.nodeset" in text and "v(gate)=0.64" not in text
    assert "tran 5u" not in text
    # the ambient pass and the bench after it are both kept, in order
    assert text.index("dc vscale 0 1 0.05") < text.index("echo second pass") < text.index("ac dec")
    assert not (tmp_path / "pass2.sp").exists()


def test_release_stage_needs_its_marker(tmp_path):
    with pytest.raises(ContinuationError):
        continuation.second_pass(DECK, "release.nodeset", "echo dark pass")


def test_unknown_stage_is_refused(tmp_path):
    result = run_script(tmp_path, RELEASE_DECK, RAW, "backwards")
    assert result.returncode == 2
    assert not (tmp_path / "dark_pass.sp").exists()
