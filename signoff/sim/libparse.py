"""Minimal Liberty reader: enough for our files and the kit's (groups, simple and complex
attributes, quoted strings, comments, backslash-newline continuations)."""
import pathlib
import re
from dataclasses import dataclass, field

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> str
    complex: dict = field(default_factory=dict)    # complex: name -> list of arg lists
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None):
        g = self.find(kind, name)
        return g[0] if g else None


class LibertyError(SystemExit):
    pass


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(path) -> Group:
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    text = path.read_text(errors="replace")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    toks = _TOK.findall(text)
    pos = 0

    def err(msg):
        raise LibertyError(f"{path}: {msg} (token {pos})")

    def statement(parent: Group):
        nonlocal pos
        name = toks[pos]
        pos += 1
        if pos >= len(toks):
            err(f"unexpected end after {name!r}")
        if toks[pos] == ":":
            pos += 1
            val = []
            while pos < len(toks) and toks[pos] not in (";", "}"):
                val.append(toks[pos])
                pos += 1
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            parent.attrs[name] = _unq(" ".join(val))
            return
        if toks[pos] != "(":
            err(f"expected ':' or '(' after {name!r}, got {toks[pos]!r}")
        pos += 1
        args, cur = [], []
        while toks[pos] != ")":
            if toks[pos] == ",":
                args.append(" ".join(cur))
                cur = []
            else:
                cur.append(_unq(toks[pos]))
            pos += 1
            if pos >= len(toks):
                err("unclosed '('")
        if cur:
            args.append(" ".join(cur))
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                statement(g)
                if pos >= len(toks):
                    err(f"unclosed group {name}")
            pos += 1
            parent.groups.append(g)
        else:
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            parent.complex.setdefault(name, []).append(args)

    top = Group("<file>", [])
    while pos < len(toks):
        statement(top)
    libs = top.find("library")
    if len(libs) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libs)}")
    return libs[0]


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace('"', " ").replace(",", " ").split()]


def table(g: Group, templates: dict) -> dict:
    """A timing table group -> {'index_1': [...], 'index_2': [...], 'values': [[...]]}.
    Indices come from the group, else from its lu_table_template."""
    tmpl = templates.get(g.args[0]) if g.args else None
    out = {}
    for ix in ("index_1", "index_2"):
        src = g.complex.get(ix) or (tmpl.complex.get(ix) if tmpl else None)
        out[ix] = floats(src[0][0]) if src else []
    vals = g.complex.get("values", [[]])[0]
    out["values"] = [floats(r) for r in vals]
    return out


def templates(lib: Group) -> dict:
    return {g.args[0]: g for g in lib.find("lu_table_template")}
