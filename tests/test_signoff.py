"""Sign-off wrappers on a kit stand-in (sg13g2_inv_1), each shown to pass and to catch a miss.

    $PYTHON_EXE -m unittest discover -s tests -p 'test_signoff.py'     (from the repo root)

Everything is written under a temp folder, never into the repo.  DRC/LVS take ~15 s/~5 s
a run.
"""
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from acorn import kit                                       # noqa: E402
from signoff import drc, kit_xor, lvs, netgen_lvs, pex     # noqa: E402

CELL = "sg13g2_inv_1"


def _standin(tmp):
    """inv_1 GDS and CDL copied out of the kit into tmp; plus faulty variants."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(kit.path(kit.STDCELL_GDS)))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(CELL).copy_tree(src.cell(CELL))
    ly.write(str(tmp / "inv.gds"))
    bad = ly.dup()
    bad.top_cell().shapes(bad.layer(8, 0)).insert(db.DBox(0.5, 5.0, 0.6, 6.0))   # 0.10 um Metal1
    bad.write(str(tmp / "inv_drcbad.gds"))
    lines = kit.path(kit.STDCELL_CDL).read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.split()[:2] == [".SUBCKT", CELL])
    j = next(k for k in range(i, len(lines)) if lines[k].startswith(".ENDS"))
    cdl = "\n".join(lines[i:j + 1]) + "\n"
    (tmp / "inv.cdl").write_text(cdl)
    assert "w=740.00n" in cdl
    (tmp / "inv_badw.cdl").write_text(cdl.replace("w=740.00n", "w=700.00n"))


class SignoffOnKitInv(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = pathlib.Path(tempfile.mkdtemp(prefix="acorn_signoff_"))
        _standin(cls.tmp)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def test_kit_xor_finds_copy(self):
        (r,) = kit_xor.run(self.tmp / "inv.gds")
        self.assertEqual(r.equal_to, [(CELL, "R0")])
        self.assertFalse(r.ok)

    def test_pex_and_netgen(self):
        r = pex.run(self.tmp / "inv.gds", CELL, self.tmp / "pex", cdl=self.tmp / "inv.cdl")
        self.assertTrue(r.ok, r.text())
        self.assertEqual(r.ports, ["Y", "A", "VDD", "VSS"])
        self.assertGreater(r.caps, 0)
        good = netgen_lvs.run(r.netlist, self.tmp / "inv.cdl", CELL, self.tmp / "ng")
        self.assertTrue(good.ok, good.text())
        bad = netgen_lvs.run(r.netlist, self.tmp / "inv_badw.cdl", CELL, self.tmp / "ng_bad")
        self.assertFalse(bad.ok, bad.text())

    def test_pex_wrong_port_list(self):
        r = pex.run(self.tmp / "inv.gds", CELL, self.tmp / "pex_bad", ports=["Y", "A", "VDD", "VSS", "NOPE"])
        self.assertFalse(r.ok)

    def test_lvs_match_and_wrong_w(self):
        good = lvs.run(self.tmp / "inv.gds", self.tmp / "inv.cdl", CELL, self.tmp / "lvs")
        self.assertTrue(good.ok, good.text())
        bad = lvs.run(self.tmp / "inv.gds", self.tmp / "inv_badw.cdl", CELL, self.tmp / "lvs_bad")
        self.assertFalse(bad.ok, bad.text())
        self.assertIn("MISMATCH", (self.tmp / "lvs_bad" / "summary.txt").read_text())

    def test_drc_clean_and_flagged(self):
        good, bad = drc.run_many([(self.tmp / "inv.gds", CELL, self.tmp / "drc"),
                                  (self.tmp / "inv_drcbad.gds", CELL, self.tmp / "drc_bad")], workers=2)
        self.assertTrue(good.ok, good.text())
        self.assertFalse(bad.ok)
        self.assertIn("M1.a", bad.counts)


if __name__ == "__main__":
    unittest.main()
