import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_case(tmp_path):
    """Run a deck from tests/cases with its placeholders replaced; return the data file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(name, **values):
        text = (CASES / name).read_text()
        out = tmp_path / (Path(name).stem + ".dat")
        values["OUT_FILE"] = str(out)
        for key, value in values.items():
            text = text.replace(key, str(value))
        deck = tmp_path / name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        assert out.is_file(), result.stdout
        return out

    return run
