"""An unknown kit (no ihp-sg13g2 under PDK_ROOT) fails and says nokit; the committed rule
table is what the kit's tech JSON gives."""
import os
import subprocess
import sys
import pathlib

from acorn import library

ROOT = pathlib.Path(__file__).resolve().parents[1]
FORM = library.forms()[0]          # any registered phase form: the tool stops at the kit


def _run(args, **env):
    e = dict(os.environ, PYTHONPATH=str(ROOT), **env)
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=ROOT, env=e)


def test_unknown_kit_says_nokit_in_a_tool():
    p = _run(["-m", "signoff.drc", f"build/gds/{FORM}.gds", FORM, "/tmp/acorn_nokit_drc"],
             PDK_ROOT="/nonexistent/pdk")
    assert p.returncode != 0
    assert "nokit" in p.stdout + p.stderr


def test_unknown_kit_says_nokit_in_the_tests():
    p = _run(["-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_kit.py::test_rule_table_is_the_kits"],
             PDK_ROOT="/nonexistent/pdk")
    assert p.returncode != 0
    assert "nokit" in p.stdout + p.stderr


def test_rule_table_is_the_kits(tmp_path):
    out = tmp_path / "rules_kit.py"
    p = _run(["scripts/make_rules.py", str(out)])
    assert p.returncode == 0, p.stderr
    assert out.read_text() == (ROOT / "acorn/rules_kit.py").read_text()
