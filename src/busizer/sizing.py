"""Sizing records: the widths each PFAL cell's CDL and layout are drawn with.

``DEFAULT`` is the starting point every cell had before the sizing loop
(``busizer size``, busizer.sizeloop); ``sizing_record.json`` beside this file
holds the point the loop chose for a cell and drive, and ``for_cell`` is the
one place the rest of busizer asks. Integer nanometres.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

RECORD = Path(__file__).with_name("sizing_record.json")


@dataclass(frozen=True)
class Sizing:
    tree_w_nm: int = 840      # nfet_01v8_lvt tree switches (W >= 420: model bins, diff/tap.2)
    latch_n_w_nm: int = 420   # cross-coupled nfet_01v8 pull-downs to VGND
    load_p_w_nm: int = 840    # cross-coupled pfet_01v8 loads from PC
    l_nm: int = 150           # every device: minimum drawn length (poly.1a)

    def key(self) -> str:
        """'t840_n420_p840' (file names, CSV rows)."""
        return f"t{self.tree_w_nm}_n{self.latch_n_w_nm}_p{self.load_p_w_nm}"

    def scaled(self, k: int) -> "Sizing":
        return Sizing(k * self.tree_w_nm, k * self.latch_n_w_nm, k * self.load_p_w_nm, self.l_nm)


DEFAULT = Sizing()


# Drive strengths of the PFAL cells without a record of their own: x2
# doubles every width of the default.
DRIVES: dict[int, Sizing] = {1: DEFAULT, 2: DEFAULT.scaled(2)}


def load_record(path: Path = RECORD) -> dict[str, dict]:
    """{'pfal_xor2_1': {'tree_w_nm': .., 'latch_n_w_nm': .., 'load_p_w_nm': ..,
    'l_nm': .., 'chosen_by': ..}} ({} when there is no record)."""
    if not path.exists():
        return {}
    return json.loads(path.read_text())


def for_cell(base: str, drive: int) -> Sizing:
    """The sizing of PFAL cell `base` ('xor2') at `drive`: its record, else
    the drive's default."""
    rec = load_record().get(f"pfal_{base}_{drive}")
    if rec:
        return Sizing(**{k: int(rec[k]) for k in ("tree_w_nm", "latch_n_w_nm", "load_p_w_nm", "l_nm")})
    if drive not in DRIVES:
        raise KeyError(f"no sizing for pfal_{base}_{drive}")
    return DRIVES[drive]


def write_record(entries: dict[str, tuple[Sizing, str]], path: Path = RECORD) -> Path:
    """Merge {short name: (sizing, how it was chosen)} into the record (under
    a lock: two `busizer size` runs on different cells may finish together)."""
    import fcntl
    with open(path.with_suffix(".json.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        rec = load_record(path)
        for name, (s, how) in entries.items():
            rec[name] = dict(asdict(s), chosen_by=how)
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(dict(sorted(rec.items())), indent=1) + "\n")
        tmp.replace(path)
    path.with_suffix(".json.lock").unlink(missing_ok=True)
    return path
