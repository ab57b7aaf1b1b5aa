"""What a Liberty file of ours predicts, read as a timer reads it: table values interpolated
(bilinear, as OpenSTA does inside a table), pin attributes, and the arrival window that the
setup/hold arcs give between two PAL stages on square clocks at the sines' 50 % crossings.

Window semantics (a stage on clock C, its driver on the other clock; the driver's launching
rise is C's falling edge, half a period before C's rising edge):
  setup_rising   the input rise must lead C's rise by `setup`: late slack = T/2 - d - setup
  setup_falling  ... C's fall: late slack = T - d - setup
  hold_falling   the input rise must come `hold` after C's fall: early slack = d - hold
  hold_rising    ... after C's rise (the one before): early slack = T/2 + d - hold
d = the driver's cell_rise at its own clock's transition and the load it drives."""
import bisect
from dataclasses import dataclass

from . import libcompare, libparse


class ModelError(SystemExit):
    pass


def interp(idx1, idx2, values, x, y=None) -> float:
    """Bilinear interpolation (linear for 1-D; linear extrapolation at the edges)."""
    def pos(idx, v):
        if len(idx) == 1:
            return 0, 0.0
        i = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
        return i, (v - idx[i]) / (idx[i + 1] - idx[i])
    i, fx = pos(idx1, x)
    if y is None:
        row = values if not isinstance(values[0], list) else values[0]
        return row[i] + fx * (row[i + 1] - row[i]) if len(idx1) > 1 else row[0]
    j, fy = pos(idx2, y)
    def v(a, b):
        return values[a][b]
    i1 = i + 1 if len(idx1) > 1 else i
    j1 = j + 1 if len(idx2) > 1 else j
    top = v(i, j) + fy * (v(i, j1) - v(i, j))
    bot = v(i1, j) + fy * (v(i1, j1) - v(i1, j))
    return top + fx * (bot - top)


@dataclass
class Cell:
    name: str
    own: str
    group: libparse.Group
    tmpl: dict

    @property
    def inputs(self) -> list:
        """Data input pins (direction input, not a clock), in file order."""
        return [g.args[0] for g in self.group.find("pin")
                if g.attrs.get("direction") == "input" and g.attrs.get("clock") != "true"]

    @property
    def outputs(self) -> list:
        return [g.args[0] for g in self.group.find("pin") if g.attrs.get("direction") == "output"]

    def pin(self, name):
        p = self.group.one("pin", name)
        if p is None:
            raise ModelError(f"cell {self.name}: no pin {name}")
        return p

    def attr(self, pin, key) -> float:
        p = self.pin(pin)
        if key not in p.attrs:
            raise ModelError(f"{self.name}/{pin}: no {key}")
        return float(p.attrs[key])

    def timing(self, pin, ttype):
        gs = [g for g in self.pin(pin).find("timing") if g.attrs.get("timing_type") == ttype]
        if not gs:
            return None
        if gs[0].attrs.get("related_pin") != self.own:
            raise ModelError(f"{self.name}/{pin} {ttype}: related_pin {gs[0].attrs.get('related_pin')}, "
                             f"not the own clock {self.own}")
        return gs[0]

    def table(self, pin, ttype, kind):
        g = self.timing(pin, ttype)
        t = g.one(kind) if g else None
        if t is None:
            raise ModelError(f"{self.name}/{pin}: no {kind} in a {ttype} arc")
        return libparse.table(t, self.tmpl)

    def arc(self, pin, kind, tr, load) -> float:
        ttype = "rising_edge" if kind in ("cell_rise", "rise_transition") else "falling_edge"
        t = self.table(pin, ttype, kind)
        return interp(t["index_1"], t["index_2"], t["values"], tr, load)

    def constraint(self, pin, side: str):
        """(timing_type, table) of the setup (side 'setup') or hold arc of an input pin."""
        for g in self.pin(pin).find("timing"):
            tt = g.attrs.get("timing_type", "")
            if tt.startswith(side + "_"):
                kind = "rise_constraint" if g.one("rise_constraint") else "fall_constraint"
                if g.attrs.get("related_pin") != self.own:
                    raise ModelError(f"{self.name}/{pin} {tt}: related to {g.attrs.get('related_pin')}")
                return tt, kind, libparse.table(g.one(kind), self.tmpl)
        raise ModelError(f"{self.name}/{pin}: no {side} arc")

    def energy(self, tr, load) -> float:
        """Energy a cycle (fJ): the own clock pin's rise+fall power + one output's (the first
        output pin's) rise+fall power (one winning output rises and falls a cycle)."""
        tot = 0.0
        ip = self.pin(self.own).one("internal_power")
        if ip is None:
            raise ModelError(f"{self.name}/{self.own}: no internal_power")
        for k in ("rise_power", "fall_power"):
            t = libparse.table(ip.one(k), self.tmpl)
            tot += interp(t["index_1"], [], t["values"], tr)
        if not self.outputs:
            raise ModelError(f"{self.name}: no output pin")
        out = self.outputs[0]
        op = self.pin(out).one("internal_power")
        if op is None:
            raise ModelError(f"{self.name}/{out}: no internal_power")
        for k in ("rise_power", "fall_power"):
            t = libparse.table(op.one(k), self.tmpl)
            tot += interp(t["index_1"], t["index_2"], t["values"], tr, load)
        return tot

    def leakage(self) -> dict:
        out = {}
        for g in self.group.find("leakage_power"):
            out[g.attrs.get("when", "")] = float(g.attrs["value"])
        return out


class Library:
    def __init__(self, path):
        self.path = path
        self.lib = libparse.parse(path)
        self.tunit, self.cunit = libcompare.units(self.lib)
        if abs(self.tunit - 1e-9) > 1e-18 or abs(self.cunit - 1e-15) > 1e-27:
            raise ModelError(f"{path}: expected ns and fF units")
        self.tmpl = {**libparse.templates(self.lib),
                     **{g.args[0]: g for g in self.lib.find("power_lut_template")}}
        self.cells = {}
        for g in self.lib.find("cell"):
            ff = g.one("ff")
            own = (ff.attrs.get("clocked_on", "") if ff else "").strip('"')
            if own not in ("PC", "PCB"):
                raise ModelError(f"{path}: cell {g.args[0]}: clocked_on {own!r} is not PC/PCB")
            self.cells[g.args[0]] = Cell(g.args[0], own, g, self.tmpl)

    def threshold(self, key) -> float:
        if key not in self.lib.attrs:
            raise ModelError(f"{self.path}: no {key}")
        return float(self.lib.attrs[key]) / 100

    def cell(self, name) -> Cell:
        if name not in self.cells:
            raise ModelError(f"{self.path}: no cell {name}")
        return self.cells[name]


def window_slack(ttype: str, value: float, T: float, d_rise: float) -> float:
    """Slack (ns) that a timer finds for the check `ttype` (module text)."""
    if ttype == "setup_rising":
        return T / 2 - d_rise - value
    if ttype == "setup_falling":
        return T - d_rise - value
    if ttype == "hold_falling":
        return d_rise - value
    if ttype == "hold_rising":
        return T / 2 + d_rise - value
    raise ModelError(f"timing_type {ttype}: not a setup/hold check")
