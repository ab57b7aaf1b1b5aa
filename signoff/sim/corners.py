"""Corner table. The sign-off corners are the kit's cornerMOSlv.lib sections mos_tt and
mos_ss; they set process parameters only (no temperature, no supply). Both run at the
models' nominal temperature, 27 C, so a corner is the process corner and nothing we chose.
Temperature is not a free gift for PAL: cold is the bad side (measured: ss at -40 C fails
at 10 MHz, ss at 125 C passes 100 MHz); the cold figures are rows of the not-yet-met list
(reports/not_yet_met.txt), never folded into a corner. The power-clock peak and VDD are
1.2 V at both corners."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str       # tt / ss
    section: str    # .lib section in cornerMOSlv.lib
    temp_c: float   # simulation temperature (.temp)
    vpeak: float    # power-clock peak and VDD, V
    process: float  # Liberty nom_process
    char_mhz: tuple = (10, 20, 35, 50)   # Liberty index_1 frequencies: every point must pass


CORNERS = {
    "tt": Corner("tt", "mos_tt", 27.0, 1.2, 1.0),
    "ss": Corner("ss", "mos_ss", 27.0, 1.2, 1.0, (2.5, 5, 7.5, 10)),   # extracted: 20 MHz fails
    "ff": Corner("ff", "mos_ff", 27.0, 1.2, 1.0),
    "sf": Corner("sf", "mos_sf", 27.0, 1.2, 1.0),
    "fs": Corner("fs", "mos_fs", 27.0, 1.2, 1.0),
}


def get(name: str, temp_c: float | None = None) -> Corner:
    if name not in CORNERS:
        raise SystemExit(f"corner {name!r}: unknown (known: {', '.join(CORNERS)})")
    c = CORNERS[name]
    if temp_c is not None:
        c = Corner(c.name, c.section, float(temp_c), c.vpeak, c.process, c.char_mhz)
    return c


@dataclass(frozen=True)
class LibCorner:
    """A Liberty corner: a process corner at a temperature, named as the kit names its
    Liberty files (process, supply, temperature: tt_1p20V_27C, ss_1p20V_m40C)."""
    process: str                  # key of CORNERS
    temp_c: float
    table_mhz: tuple = (5, 10, 14, 20, 30, 50, 70, 100)   # delay/power table rows (index_1)
    window_mhz: tuple = (1, 3, 10, 30, 100)               # setup/hold table rows

    @property
    def name(self) -> str:
        v = f"{CORNERS[self.process].vpeak:.2f}".replace(".", "p")
        t = f"m{-self.temp_c:g}" if self.temp_c < 0 else f"{self.temp_c:g}"
        return f"{self.process}_{v}V_{t}C"

    def corner(self) -> Corner:
        return get(self.process, self.temp_c)


# the sign-off Liberty corners: nominal, and the slow and fast process at both ends of the
# temperature range (cold is PAL's slow side, hot its leaky side)
LIB_CORNERS = {lc.name: lc for lc in (
    LibCorner("tt", 27.0), LibCorner("ss", -40.0), LibCorner("ss", 125.0),
    LibCorner("ff", -40.0), LibCorner("ff", 125.0))}


def lib_corner(name: str) -> LibCorner:
    if name not in LIB_CORNERS:
        raise SystemExit(f"Liberty corner {name!r}: unknown (known: {', '.join(LIB_CORNERS)})")
    return LIB_CORNERS[name]
