"""Checks that several test files share: refusals of a cell and of python -m louver."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from louver import LouverError

ROOT = Path(__file__).resolve().parents[1]


def refused(build, field, value):
    """`build` raises a LouverError that starts with the field and quotes the value."""
    with pytest.raises(LouverError) as caught:
        build()
    message = str(caught.value)
    assert re.match(rf"{field}\b", message), message
    assert value in message, message


def run(*args: str, root: Path = ROOT) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "louver", *args], cwd=root, env=env,
                          capture_output=True, text=True, timeout=120)


def rejected(result: subprocess.CompletedProcess, *words: str) -> None:
    """python -m louver failed with one `louver:` line holding every word, and no output."""
    assert result.returncode != 0, result.stdout
    assert "Traceback" not in result.stderr, result.stderr
    assert not result.stdout.strip(), result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("louver: "), result.stderr
    for word in words:
        assert word in lines[0], lines[0]
