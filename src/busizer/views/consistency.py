"""Consistency of the committed views with the source:

* compare_text: a committed Liberty (or LEF) against the one regenerated
  now. Normalisation stated: the text with every number taken out must be
  identical byte for byte, and every number must agree within REL_TOL of
  the larger of the two, or within one unit of the last digit the number
  is printed with (a delay of 0.051 ns printed from 0.0505 may read 0.050
  next time). A nonzero number that changes sign is a change. No absolute
  tolerance: in the files' units (pF, pJ) one would hide several per cent
  on a small capacitance or energy. That absorbs ngspice's last-digit
  noise between machines and nothing a re-characterisation would notice.
  The last-digit unit is the finer of the two numbers' (%g drops trailing
  zeros: 0.0024 beside 0.002448 was printed to at least 1e-6), and none
  in a Liberty file, whose numbers carry 5 significant digits (a last-digit
  difference is 0.01 % there; a stated 0.05 pF printed short would
  otherwise let 0.06 through).
* resim_agrees: one arc per cell simulated afresh by `busizer check`
  (spotcheck: the first point of the cell's tt tables, the load stage
  alone, the bench's fast accuracy) against the committed record's figure
  there, within RESIM_TOL.
"""
from __future__ import annotations

import re
from pathlib import Path

from liberty.parser import parse_liberty

from .. import names

REL_TOL = 0.01
RESIM_TOL = 0.10

_NUM = re.compile(r"(?<![\w.])-?\d+\.?\d*(?:[eE][-+]?\d+)?(?![\w.])")


def _split(text: str):
    nums = [m.group() for m in _NUM.finditer(text)]
    return _NUM.sub("#", text), nums


def _last_digit(tok: str) -> float:
    """One unit in the last printed digit of a number without exponent."""
    if "e" in tok.lower() or "." not in tok:
        return 0.0
    return 10.0 ** -len(tok.split(".")[1])


def numbers_agree(tx: str, ty: str, last_digit: bool = True) -> bool:
    """Two printed numbers are the same figure (compare_text's rule)."""
    x, y = float(tx), float(ty)
    if x * y < 0:
        return False
    # a number printed with few digits may round either way on a last-digit difference
    unit = min(_last_digit(tx), _last_digit(ty)) if last_digit else 0.0
    return abs(x - y) <= max(REL_TOL * max(abs(x), abs(y)), unit * (1 + 1e-9))


def resim_agrees(table: float, fresh: float) -> bool:
    """A re-simulated value agrees with the committed table within RESIM_TOL of the table's."""
    return abs(fresh - table) <= RESIM_TOL * abs(table)


def compare_text(committed: str, regenerated: str, what: str = "file",
                 last_digit: bool = True) -> list[str]:
    """Differences beyond the stated normalisation; [] when equal.
    last_digit=False: no last-digit allowance (a Liberty file)."""
    a, na = _split(committed)
    b, nb = _split(regenerated)
    if a != b:
        la, lb = a.splitlines(), b.splitlines()
        for i, (x, y) in enumerate(zip(la, lb)):
            if x != y:
                return [f"{what}: text differs at line {i + 1}: {x.strip()!r} vs {y.strip()!r}"]
        return [f"{what}: text differs in length ({len(la)} vs {len(lb)} lines)"]
    out = []
    lines = committed.splitlines()
    pos = [m for ln, text in enumerate(lines) for m in [(ln, x) for x in _NUM.findall(text)]]
    for k, (tx, ty) in enumerate(zip(na, nb)):
        if not numbers_agree(tx, ty, last_digit):
            x, y = float(tx), float(ty)
            ln = pos[k][0] if k < len(pos) else -1
            out.append(f"{what} line {ln + 1}: committed {x:g}, regenerated {y:g}: "
                       f"{lines[ln].strip()[:80]!r}")
    return out


def table_value(lib_text: str, cell: str, pin: str, related: str, table: str,
                i: int = 0, j: int = 0) -> float:
    """One entry of a timing table of the Liberty text (liberty-parser)."""
    lib = parse_liberty(lib_text)
    for c in lib.get_groups("cell"):
        if c.args[0] != cell:
            continue
        for p in c.get_groups("pin"):
            if p.args[0] != pin:
                continue
            for t in p.get_groups("timing"):
                if str(t["related_pin"]).strip('"') == related:
                    arr = t.get_group(table).get_array("values")
                    return float(arr[i][j])
    raise KeyError(f"{cell}/{pin} has no {table} related to {related}")


def damage_liberty(lib_text: str, cell: str, pin: str, table: str = "cell_rise") -> str:
    """A copy of the Liberty with the first value of one delay table halved
    (the mutation the checks must catch)."""
    start = lib_text.index(f'cell ("{cell}")')
    p = lib_text.index(f'pin ("{pin}")', start)
    t = lib_text.index(f"{table} (", p)
    v = lib_text.index('"', lib_text.index("values", t)) + 1
    m = _NUM.match(lib_text, v)
    half = f"{float(m.group()) / 2:.5g}"
    return lib_text[:v] + half + lib_text[m.end():]


def check_committed(root: Path, regenerated: dict[str, Path]) -> list[str]:
    """Committed lib/ files against their regenerated copies (same names)."""
    out = []
    for name, p in regenerated.items():
        c = Path(root) / "lib" / Path(p).name
        if not c.exists():
            out.append(f"{c} is not committed")
            continue
        if Path(p).suffix == ".lef":
            if c.read_bytes() != Path(p).read_bytes():
                out.append(f"{c.name}: differs from the regenerated LEF")
        else:
            out += compare_text(c.read_text(), Path(p).read_text(), c.name,
                                last_digit=Path(p).suffix != ".lib")
    return out
