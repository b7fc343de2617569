import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "pcells"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))


@pytest.fixture
def ngspice_prints(tmp_path, monkeypatch):
    """Puts an ngspice on the PATH that prints a prepared output and exits with a chosen code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$FAKE_NGSPICE_OUTPUT"\nexit "${FAKE_NGSPICE_EXIT:-0}"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def answer(output, code=0):
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(output))
        monkeypatch.setenv("FAKE_NGSPICE_EXIT", str(code))

    return answer
