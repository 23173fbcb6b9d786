import shutil
from pathlib import Path

import pytest

from meas import logicbench
from meas.data import MeasureError

CASES = Path(__file__).parent / "cases"
OUTPUT = "FAIL dq[2] = 1, expected 0\nvectors done\nfailures = 3\nunknown_outputs = 12\n"


def test_counts_are_read():
    assert logicbench.parse(OUTPUT) == {"failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("old, new", [
    ("vectors done\n", ""),
    ("failures = 3\n", ""),
    ("unknown_outputs = 12\n", "unknown_outputs = 12\nunknown_outputs = 0\n"),
    ("failures = 3", "failures = x"),
    ("unknown_outputs = 12", "unknown_outputs = -1"),
])
def test_garbled_output_fails(old, new):
    with pytest.raises(MeasureError):
        logicbench.parse(OUTPUT.replace(old, new))


@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")


def test_icarus_run_gives_the_printed_counts(icarus, tmp_path):
    output = logicbench.run([CASES / "logic_counts_tb.sv"], tmp_path)
    assert logicbench.parse(output) == {"failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("source", ["logic_broken_tb.sv", "logic_fatal_tb.sv", "absent_tb.sv"])
def test_failed_compile_or_run_fails(icarus, tmp_path, source):
    with pytest.raises(MeasureError):
        logicbench.run([CASES / source], tmp_path)
