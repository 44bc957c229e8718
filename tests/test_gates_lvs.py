"""LVS gates just past their limits, on a generated cell against edited
copies of its reference: a transistor W or L just past netgen's property
tolerance fails and just inside it matches, on both sides; a port missing,
extra or renamed fails; every text of BAD_TEXT fails a run.

The layout is extracted once; each case is one netgen run of a fraction of
a second.
"""
from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import pytest

from conftest import need_tool

from busizer.cdl import subckt
from busizer.layout.cells import build_library, circuit, gds_name
from busizer.signoff import extract
from busizer.signoff.lvs import BAD_TEXT, lvs, netgen_setup, parse_netgen, verdict

CELL = "pfal_buf_1"
TOP = gds_name(CELL)
STEP_UM = Fraction(1, 10000)   # 0.1 nm: the finest step a reference W/L is written in here


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """The cell's extracted LVS netlist, in a build folder of this module's own."""
    need_tool("magic")
    need_tool("netgen")
    d = tmp_path_factory.mktemp("gates_lvs")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("BUSIZER_BUILD", str(d / "build"))
        gds = build_library([CELL], outdir=d / "gds", libname="lib")[CELL]
        e = extract(gds, TOP, pex=False)
        assert e.passed, e.summary()
        yield d, e.details["lvs_spice"]


@pytest.fixture(scope="module")
def reference() -> str:
    return subckt(circuit(CELL))


def run(layout, text: str, tag: str):
    d, spice = layout
    ref = d / f"{tag}.ref.spice"
    ref.write_text(text)
    return lvs(spice, TOP, ref, TOP)


def test_reference_matches(layout, reference, kit):
    r = run(layout, reference, "good")
    assert r.passed, r.report.read_text()
    assert r.details["port_differences"] == [] and r.details["bad_text"] == []


# ---------------------------------------------------------------- MOSFET W and L tolerance

def mos_tolerance() -> dict[str, Fraction]:
    """netgen's W and L tolerance for the kit's MOSFETs, as its setup file sets it."""
    text = netgen_setup().read_text()
    section = text.split("# (MOS) transistors", 1)[1].split("#----------", 2)[1]
    tols = set(re.findall(r"tolerance\s+\{w\s+([\d.]+)\}\s+\{l\s+([\d.]+)\}", section))
    assert len(tols) == 1, f"the MOSFET section sets several tolerances: {tols}"
    (w, l), = tols
    return {"w": Fraction(w), "l": Fraction(l)}


def test_kit_mosfet_tolerance_is_one_percent(kit):
    """The cases below are built on this value; a kit that changes it must be looked at."""
    assert mos_tolerance() == {"w": Fraction(1, 100), "l": Fraction(1, 100)}


def _outside(value: Fraction, tol: Fraction, sign: int) -> Fraction:
    """The first value, in steps of STEP_UM away from `value`, that netgen
    rejects: it compares |a - b| with tol times the mean of a and b."""
    k = 1
    while True:
        v = value + sign * k * STEP_UM
        if abs(v - value) > tol * (v + value) / 2:
            return v
        k += 1


# the device whose W or L the reference changes: a tree switch of the cell
DEVICE = "XT0"


def _device(reference: str) -> tuple[str, dict[str, Fraction]]:
    line = next(ln for ln in reference.splitlines() if ln.split()[:1] == [DEVICE])
    props = {k.lower(): Fraction(v) for k, v in re.findall(r"\b([WL])=([\d.]+)", line)}
    return line, props


def _um(v: Fraction) -> str:
    return f"{float(v):.4f}"


@pytest.mark.parametrize("case", ["inside", "outside"])
@pytest.mark.parametrize("side", ["wider", "narrower"])
@pytest.mark.parametrize("prop", ["w", "l"])
def test_mos_property_tolerance(layout, reference, prop, side, case, kit):
    line, props = _device(reference)
    sign = 1 if side == "wider" else -1
    out = _outside(props[prop], mos_tolerance()[prop], sign)
    v = out if case == "outside" else out - sign * STEP_UM
    key = prop.upper()
    edited = re.sub(rf"\b{key}=[\d.]+", f"{key}={_um(v)}", line)
    r = run(layout, reference.replace(line, edited), f"{prop}-{side}-{case}")
    if case == "inside":
        assert r.passed, (v, r.report.read_text())
    else:
        assert not r.passed, v
        assert "Property errors were found" in r.details["bad_text"]
        assert r.details["property_errors"] == 1
        assert DEVICE[1:] in str(r.details["cells"][0]["properties"]), r.details["cells"]


# ---------------------------------------------------------------- pin list

def _ports_line(reference: str) -> str:
    return next(ln for ln in reference.splitlines() if ln.startswith(".subckt"))


PIN_FAULTS = {
    # VPWR reaches no device of a PFAL cell: netgen drops it and matches; the
    # port-name check of lvs.py does not
    "missing-VPWR": (lambda ref, p: ref.replace(p, p.replace(" VPWR", "")), "layout only: VPWR", False),
    "missing-A": (lambda ref, p: ref.replace(p, p.replace(" A ", " ")), "layout only: A", True),
    "extra": (lambda ref, p: ref.replace(p, p + " EXTRA"), "reference only: EXTRA", True),
    "renamed": (lambda ref, p: re.sub(r"\bA_N\b", "B_N", ref), "reference only: B_N", True),
}


@pytest.mark.parametrize("fault", list(PIN_FAULTS))
def test_pin_list_fault_fails(layout, reference, fault, kit):
    edit, difference, netgen_sees_it = PIN_FAULTS[fault]
    r = run(layout, edit(reference, _ports_line(reference)), f"pins-{fault}")
    assert not r.passed
    assert difference in r.details["port_differences"], r.details["port_differences"]
    assert ("failed pin matching" in r.details["bad_text"]) == netgen_sees_it, r.details["bad_text"]


# ---------------------------------------------------------------- BAD_TEXT

REAL_FAULTS = {
    # the two tree switches' gates exchanged: A drives the Y_N side
    "swapped-nets": (lambda ref: ref.replace("XT0 Y A PC", "XT0 Y A_N PC")
                     .replace("XT1 Y_N A_N PC", "XT1 Y_N A PC"), "Netlists do not match"),
    "extra-device": (lambda ref: ref.replace(".ends", "XT2 Y_N A VGND VNB sky130_fd_pr__nfet_01v8_lvt"
                                                      " W=0.84 L=0.15\n.ends"), "Netlists do not match"),
    # in parallel with XT0: netgen adds the widths, so W doubles
    "parallel-device": (lambda ref: ref.replace(".ends", "XT2 Y A PC VNB sky130_fd_pr__nfet_01v8_lvt"
                                                         " W=0.84 L=0.15\n.ends"),
                        "Property errors were found"),
    "extra-port": (lambda ref: ref.replace(_ports_line(ref), _ports_line(ref) + " EXTRA"),
                   "Final result: Top level cell failed pin matching"),
}


@pytest.mark.parametrize("fault", list(REAL_FAULTS))
def test_real_fault_fails(layout, reference, fault, kit):
    edit, text = REAL_FAULTS[fault]
    r = run(layout, edit(reference), fault)
    assert not r.passed
    for t in BAD_TEXT:
        if t in text:
            assert t in r.details["bad_text"], r.details["bad_text"]


def test_real_faults_produce_bad_text():
    """Every BAD_TEXT string a cheap real fault produces has its real case;
    the others ("have no pins", "contains no devices") are synthetic only."""
    produced = {t for t in BAD_TEXT if any(t in text for _, text in REAL_FAULTS.values())}
    assert set(BAD_TEXT) - produced == {"have no pins", "contains no devices"}


@pytest.fixture(scope="module")
def clean_report(layout, reference):
    """A real matching report (text and JSON) to add one line to."""
    import json
    r = run(layout, reference, "clean")
    assert r.passed
    return Path(r.details["report_file"]).read_text(), json.loads(Path(r.details["json_file"]).read_text())


def test_clean_report_passes_the_parser(clean_report):
    text, js = clean_report
    assert verdict(parse_netgen(text, js)) == (True, 0)


@pytest.mark.parametrize("bad", BAD_TEXT)
def test_bad_text_fails(clean_report, bad):
    """The same matching report with one line of BAD_TEXT added fails,
    though it still ends with 'Circuits match uniquely.'."""
    text, js = clean_report
    lines = text.splitlines()
    i = max(k for k, ln in enumerate(lines) if "Final result" in ln)
    lines.insert(i, f"Cell {TOP}: {bad}.")
    p = parse_netgen("\n".join(lines) + "\n", js)
    assert p["matched_line"]
    passed, count = verdict(p)
    assert not passed and count >= 1
