import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OPTERN = ROOT / "build" / "cmake" / "optern"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def optern():
    # The binary comes from `make`; a missing one is a failure, never a skip
    assert OPTERN.is_file(), f"{OPTERN} is missing; run make first"
    return OPTERN


@pytest.fixture(scope="session")
def built_cells():
    folder = ROOT / "build" / "cells"
    assert (folder / "sti.gds").is_file(), "build/cells/sti.gds is missing; run make first"
    return folder


def run(command, **kwargs):
    env = kwargs.pop("env", None)
    return subprocess.run([str(c) for c in command], capture_output=True, text=True, cwd=ROOT,
                          env=env if env is not None else os.environ.copy(), **kwargs)


@pytest.fixture
def fake_ngspice(tmp_path):
    """A stand-in for ngspice that runs a shell script, for runs that must fail."""
    def make(script):
        path = tmp_path / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        return path
    return make
