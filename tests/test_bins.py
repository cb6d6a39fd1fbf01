"""tools/bins.py against the kit's model file, and the limits louver reads from it."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from louver.tech import limits

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "bins.py"
MODELS = Path("libs.tech/combined/continuous/models_fet.spice")
CASES = Path(__file__).parent / "cases"


def run_tool(out, **env):
    return subprocess.run([sys.executable, str(TOOL), str(out)], cwd=ROOT,
                          env={**os.environ, **env}, capture_output=True, text=True)


def test_regenerates_committed_bins(tmp_path):
    out = tmp_path / "bins.py"
    result = run_tool(out, PDK="sky130A")
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == (ROOT / "louver" / "bins.py").read_bytes()


def test_missing_kit(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "bins.py"
    result = run_tool(out, PDK_ROOT=str(empty), PDK="sky130A")
    assert result.returncode != 0
    assert "models_fet.spice" in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("case", [
    "models_fet_no_lmax.spice",
    "models_fet_bad_number.spice",
    "models_fet_no_ends.spice",
])
def test_garbled_model_file(tmp_path, case):
    models = tmp_path / "sky130A" / MODELS
    models.parent.mkdir(parents=True)
    shutil.copy(CASES / case, models)
    out = tmp_path / "bins.py"

    result = run_tool(out, PDK_ROOT=str(tmp_path), PDK="sky130A")
    assert result.returncode != 0
    assert not out.exists()
    assert "nfet_01v8_lvt" in result.stderr
    assert "Traceback" not in result.stderr


# least L, greatest L, least W, greatest W in nm, read off the kit's model cards
@pytest.mark.parametrize("model, expected", [
    ("nfet_01v8_lvt", (150, 20200, 420, 1010000)),
    ("pfet_01v8_lvt", (350, 20200, 420, 1010000)),
    ("nfet_03v3_nvt", (500, 908, 420, 101000)),
])
def test_limits(model, expected):
    assert limits(model) == expected
