"""The benches' shared ngspice runner on decks with a known outcome."""

import shutil

import pytest

from quoterm import spice

DIVIDER = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 3k
{element}
.control
op
print v(b)
{extra}
.endc
.end
"""


@pytest.fixture(autouse=True)
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_output_and_log_kept(tmp_path):
    output = spice.run_deck(tmp_path, "divider", DIVIDER.format(element="", extra=""))
    assert "v(b) = 1.500000e+00" in output
    assert (tmp_path / "divider.log").read_text() == output
    assert (tmp_path / "divider.sp").exists()


def test_an_error_line_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="divider.log"):
        spice.run_deck(tmp_path, "divider", DIVIDER.format(element="xbad a b nosuch", extra=""))


def test_a_bench_pattern_fails(tmp_path):
    deck = DIVIDER.format(element="", extra="echo transient op started")
    assert spice.run_deck(tmp_path, "divider", deck)
    with pytest.raises(spice.SimulationError):
        spice.run_deck(tmp_path, "divider", deck, failed=["transient op started"])
