"""Icarus run of the control logic's self-checking testbench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .data import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/drive.sv", "model/sakvel_model.sv", "tb/logic_tb.sv"]
PARAMETERS = "tests/cases/model_tt.params"
TOP = "logic_tb"
FIGURES = ("failures", "unknown_outputs")
DONE = "vectors done"
TIMEOUT_S = 300
SHOWN = 20


def parse(output):
    """The testbench's counts; it must have reached its end and printed each once."""
    if not re.search(rf"^{DONE}$", output, re.MULTILINE):
        raise MeasureError("the testbench did not reach its end")
    counts = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (.*)$", output, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{len(values)} lines of {name}, expected one")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise MeasureError(f"{name} is not a count: {values[0]!r}")
        counts[name] = int(values[0])
    return counts


def run(sources, out_dir, top=TOP, plusargs=()):
    """Compile and run with Icarus in out_dir; the simulator's output."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such source")
    image = out_dir.resolve() / f"{top}.vvp"
    image.unlink(missing_ok=True)

    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    (out_dir / "iverilog.log").write_text(compile_step.stdout + compile_step.stderr)
    if compile_step.returncode != 0 or not image.is_file():
        raise MeasureError("iverilog failed:\n" + compile_step.stderr.strip())

    run_step = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                              cwd=out_dir, timeout=TIMEOUT_S)
    (out_dir / "vvp.log").write_text(run_step.stdout + run_step.stderr)
    if run_step.returncode != 0:
        raise MeasureError(f"vvp exited with {run_step.returncode}:\n" + run_step.stderr.strip())
    return run_step.stdout


def main(argv):
    out_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not out_dir:
        print("usage: python3 -m meas.logicbench [OUTDIR]", file=sys.stderr)
        return 2
    try:
        parameters = ROOT / PARAMETERS
        if not parameters.is_file():
            raise MeasureError(f"{parameters}: no such parameter file")
        output = run([ROOT / source for source in SOURCES], out_dir,
                     plusargs=[f"+sakvel_params={parameters}"])
        counts = parse(output)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    findings = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in findings[:SHOWN]:
        print(line)
    if len(findings) > SHOWN:
        print(f"... {len(findings) - SHOWN} more in vvp.log")
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
