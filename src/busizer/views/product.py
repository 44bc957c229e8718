"""The product statement (busizer/product.json) against what a build shows.

Every item of the statement is built when each check of its evidence holds;
an item that is not makes a row of reports/unmet.md saying what is missing.
The evidence is read, never assumed: the records `make library` left under
build/records (a missing or stale record is no evidence), the views just
rendered, build/ files and committed files. The statement says what the
product is; only building an item removes its row.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import names, records
from ..signoff.common import build_dir

STATEMENT = Path(__file__).resolve().parents[1] / "product.json"
REPO = Path(__file__).resolve().parents[3]
WHERE = "src/busizer/product.json"
# how many problems a row names before it counts the rest
SHOWN = 3


def load(path: Path = STATEMENT) -> dict:
    return json.loads(Path(path).read_text())


def expand(patterns: list[str], lists: dict) -> list[str]:
    """'pfal_{f}_1' -> one name per entry of lists['f']; other names as they are."""
    out = []
    for p in patterns:
        keys = re.findall(r"\{(\w+)\}", p)
        if not keys:
            out.append(p)
            continue
        key = keys[0]
        out += expand([p.replace("{" + key + "}", v) for v in lists[key]], lists)
    return out


def _shown(cell: str) -> str:
    return cell if cell.startswith("(") else names.full(cell)


class Evidence:
    """What one build shows: records and files under build/ (build_dir(),
    BUSIZER_BUILD), the views rendered under views_root, and the checkout.
    Files are read once."""

    def __init__(self, views_root: Path, repo: Path = REPO):
        self.roots = {"views": Path(views_root), "build": build_dir(), "repo": Path(repo)}
        self._text: dict[Path, str | None] = {}
        self._gds: dict[Path, set | None] = {}
        self._records: dict[str, tuple] = {}

    def path(self, where: str) -> Path:
        root, _, rel = where.partition(":")
        return self.roots[root] / rel

    def text(self, p: Path) -> str | None:
        if p not in self._text:
            self._text[p] = p.read_text(errors="replace") if p.is_file() else None
        return self._text[p]

    def gds_cells(self, p: Path) -> set | None:
        if p not in self._gds:
            import gdstk
            self._gds[p] = set(gdstk.read_rawcells(str(p))) if p.is_file() else None
        return self._gds[p]

    def record(self, name: str):
        """(data, None) or (None, why there is none)."""
        if name not in self._records:
            if not records.path(name).exists():
                self._records[name] = (None, f"no record {name}")
            elif not records.fresh(name):
                self._records[name] = (None, f"record {name} was made from other inputs")
            else:
                self._records[name] = (records.load(name), None)
        return self._records[name]


def _in_view(ev: Evidence, view: str, where: str, cell: str, corners: list[str]) -> list[str]:
    """Where the view does not name the cell ([] when it does)."""
    full = names.full(cell)
    targets = [where.replace("{corner}", k) for k in corners] if "{corner}" in where else [where]
    missing = []
    for w in targets:
        w = w.replace("{cell}", cell)
        p = ev.path(w)
        rel = w.partition(":")[2]
        if view == "datasheet":
            ok = p.is_file()
        elif view == "gds":
            ok = full in (ev.gds_cells(p) or set())
        else:
            t = ev.text(p) or ""
            if view == "cdl":
                ok = re.search(rf"(?im)^\.subckt {re.escape(full)}\s", t) is not None
            elif view == "lef":
                ok = re.search(rf"(?m)^MACRO {re.escape(full)}\s*$", t) is not None
            elif view == "lib":
                ok = f'cell ("{full}")' in t
            elif view == "verilog":
                ok = re.search(rf"(?m)^module {re.escape(full)}\b", t) is not None
            elif view == "specify":
                m = re.search(rf"(?ms)^module {re.escape(full)}\b.*?^endmodule", t)
                ok = m is not None and "specify" in m.group(0)
            else:
                raise ValueError(f"unknown view {view!r}")
        if not ok:
            missing.append(rel if view != "specify" else f"a specify block in {rel}")
    return missing


def _cells(check: dict, st: dict, ev: Evidence) -> list[tuple[bool, str]]:
    """What a `cells` check misses: (absent, text) each; absent is False only
    for a cell that is drawn and fails busizer check."""
    pats = check["cells"]
    want = expand(pats, st.get("lists", {}))
    signoff = check.get("signoff", True)
    rows = {}
    if signoff:
        data, why = ev.record("harness")
        if data is None:
            return [(True, f"{why} (busizer check)")]
        rows = {r["cell"]: r for r in data}
    explicit = [c for c in want if "*" not in c]
    if len(explicit) > 1 and signoff and not any(c in rows for c in explicit):
        return [(True, f"no {_shown(_glob(pats))} cell drawn")]     # a family not there at all
    cells, probs = [], []
    for c in want:
        if "*" in c:
            rx = re.compile(re.escape(c).replace(r"\*", r"[A-Za-z0-9_]+") + "$")
            got = [x for x in rows if rx.match(x)] if signoff else []
            if not got:
                probs.append((True, f"no {_shown(c)} cell drawn"))
            cells += got
        else:
            cells.append(c)
    first_view = {}
    for c in cells:
        if signoff and c not in rows:
            probs.append((True, f"{_shown(c)} not drawn"))
            continue
        if signoff and not rows[c].get("passed"):
            fails = rows[c].get("failures") or ["failed"]
            why = str(fails[0]).split(" (see ")[0][:80]        # the list is committed: no build paths
            probs.append((False, f"{_shown(c)} fails busizer check ({why})"))
            continue
        for v in check.get("views", []):
            miss = _in_view(ev, v, st["views"][v], c, st["corners"])
            if miss:
                first_view[c] = miss[0]
                probs.append((True, f"{_shown(c)} not in {', '.join(miss)}"))
                break
    if len(explicit) > 1 and not signoff and len(first_view) == len(explicit) \
            and len(set(first_view.values())) == 1:
        return [(True, f"{_shown(_glob(pats))} ({len(explicit)} names) not in {first_view[explicit[0]]}")]
    return probs


def _glob(patterns: list[str]) -> str:
    """The one pattern of a family with its placeholders as '*'."""
    return re.sub(r"\{\w+\}", "*", patterns[0]) if len(patterns) == 1 else ", ".join(patterns)


def _walk(data, path: str):
    for part in path.split("/"):
        if not isinstance(data, dict) or part not in data:
            return False, None
        data = data[part]
    return True, data


def judge(value, cond: str) -> bool:
    """One record condition: '== v', '<= v', '>= v', 'number', 'file', 'has v'."""
    op, _, arg = cond.partition(" ")
    num = isinstance(value, (int, float)) and not isinstance(value, bool)
    if op == "number":
        return num
    if op == "file":
        return isinstance(value, str) and bool(value) and Path(value).is_file()
    if op == "has":
        return isinstance(value, list) and arg in [str(x) for x in value]
    want = json.loads(arg)
    if op == "==" and isinstance(want, bool):
        return value is want
    if op == "==":
        return num and value == want
    if op == "<=":
        return num and value <= want
    if op == ">=":
        return num and value >= want
    raise ValueError(f"unknown condition {cond!r}")


def _record(check: dict, ev: Evidence) -> list[tuple[bool, str]]:
    """A missing record or key is absent; a value that fails its condition is not."""
    data, why = ev.record(check["record"])
    if data is None:
        return [(True, why)]
    probs, absent = [], []
    for key, cond in check["want"].items():
        there, value = _walk(data, key)
        if not there or value is None:          # null: the step ran but did not measure it
            absent.append(key)
        elif not judge(value, cond):
            shown = "".join(f"; {k}: {json.dumps(_walk(data, k)[1])[:80]}" for k in check.get("show", []))
            probs.append((False, f"{check['record']} {key} = {json.dumps(value)} (want {cond}{shown})"))
    return ([(True, f"{check['record']} has no {', '.join(absent)}")] if absent else []) + probs


def _file(check: dict, ev: Evidence) -> list[tuple[bool, str]]:
    rel = check["file"].partition(":")[2]
    p = ev.path(check["file"])
    if not p.exists():
        return [(True, f"no {rel}")]
    if "has" in check and re.search(check["has"], ev.text(p) or "") is None:
        return [(True, f"{rel} has no {check.get('as', repr(check['has']))}")]
    return []


def problems(item: dict, st: dict, ev: Evidence) -> tuple[bool, list[str]]:
    """(True when all that is wrong is missing rather than failing, what is
    wrong) over the item's checks."""
    probs: list[tuple[bool, str]] = []
    for check in item["evidence"]:
        if "measured" in check:
            return True, []             # its figure makes its own rows (busizer.views.unmet)
        if "cells" in check:
            probs += _cells(check, st, ev)
        elif "record" in check:
            probs += _record(check, ev)
        elif "file" in check:
            probs += _file(check, ev)
        else:
            raise ValueError(f"{item['id']}: unknown evidence {check}")
    texts = list(dict.fromkeys(t for _, t in probs))
    return all(a for a, _ in probs), texts


def rows(views_root: Path, statement: dict | None = None, repo: Path = REPO) -> list:
    """A row for every item of the statement this build does not show."""
    from .unmet import Row
    st = statement or load()
    ev = Evidence(views_root, repo)
    out = []
    for item in st["items"]:
        absent, probs = problems(item, st, ev)
        if not probs:
            continue
        state = ("not measured" if item.get("kind") == "figure" else "not built") if absent else "not met"
        more = f" (+{len(probs) - SHOWN} more)" if len(probs) > SHOWN else ""
        text = f"{state}: " + "; ".join(probs[:SHOWN]) + more
        out.append(Row(item["what"], item.get("target", "built"), text.replace("|", "/"),
                       item.get("cell", "-"), item.get("corner", "-"), f"{WHERE}: {item['id']}"))
    return out


def measured_functions(statement: dict | None = None) -> list[str]:
    st = statement or load()
    return [c["measured"] for it in st["items"] for c in it["evidence"] if "measured" in c]
