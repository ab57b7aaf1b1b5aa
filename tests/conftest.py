"""Shared test set-up. Tests read the build that `make lib` made (build/); an unknown kit
(no ihp-sg13g2 under PDK_ROOT) stops the whole run with a failure that says nokit."""
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OMP_NUM_THREADS", "1")

from acorn import kit  # noqa: E402

BUILD = ROOT / "build"


def pytest_sessionstart(session):
    try:
        kit.root()
    except kit.NoKit as e:
        pytest.exit(str(e), returncode=1)


@pytest.fixture(scope="session")
def build():
    if not (BUILD / "reports" / "not_yet_met.txt").is_file():
        pytest.fail(f"{BUILD}: no sign-off build (run `make lib` first)")
    return BUILD
