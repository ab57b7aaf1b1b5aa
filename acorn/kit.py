"""Where the kit and its tools are. Every step that touches the kit goes through here."""
import os
import pathlib

KIT_NAME = "ihp-sg13g2"


class NoKit(RuntimeError):
    """Raised when PDK_ROOT holds no ihp-sg13g2 kit. The message starts with 'nokit'."""


def root() -> pathlib.Path:
    """The kit folder, or NoKit naming what was looked at."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit = pathlib.Path(pdk_root) / KIT_NAME
    if not pdk_root or not (kit / "libs.tech").is_dir():
        raise NoKit(f"nokit: no {KIT_NAME} under PDK_ROOT={pdk_root!r} (looked for {kit}/libs.tech)")
    return kit


def path(rel: str) -> pathlib.Path:
    p = root() / rel
    if not p.exists():
        raise NoKit(f"nokit: {KIT_NAME} under PDK_ROOT lacks {rel}")
    return p


def env() -> dict:
    """Environment for any kit tool: PDK set to our kit, one thread."""
    e = dict(os.environ)
    e["PDK"] = KIT_NAME
    e["PDK_ROOT"] = str(root().parent)
    e["OMP_NUM_THREADS"] = "1"
    return e


TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DRC_RUNNER = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_RUNNER = "libs.tech/klayout/tech/lvs/run_lvs.py"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
NETGEN_SETUP = "libs.tech/netgen/ihp-sg13g2_setup.tcl"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
