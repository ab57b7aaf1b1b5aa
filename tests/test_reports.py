"""The committed reports are the build's: a change in layout or figures must be committed
with its report (make reports-update), so the reports read true in a diff."""
import pathlib

import pytest

from signoff import goals

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = ["pal_buf.txt", "not_yet_met.txt", "pal_chain8.txt", "grid.txt"]


@pytest.mark.parametrize("name", NAMES)
def test_committed_report_is_current(build, name):
    built = (build / "reports" / name).read_text()
    committed = (ROOT / "reports" / name).read_text()
    assert built == committed, f"reports/{name} is stale: make reports-update"


def test_not_yet_met_list_names_its_figures(build):
    text = (build / "reports" / "not_yet_met.txt").read_text()
    for gid in goals.OPEN:
        g = goals.BY_ID[gid]
        assert f"{gid}: {g.figure}" in text and g.bound in text
