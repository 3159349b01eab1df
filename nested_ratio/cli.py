"""`nested`: a thin shell over the library's functions (see the README for the flow)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2

from .errors import NestedError


def _print(v) -> int:
    print(v.line(), flush=True)
    for d in v.details:
        print(f"  {d}")
    return 0 if v.ok else 1


# the evidence keys of the converter and its parts: the open checklist items that name one of them
# are what `nested build rsc` and `nested check rsc` wait on
CONVERTER = "rsc"
# what the converter's layout is made of: its build waits on the items that need one of these
CONVERTER_PARTS = ("block:rsc", "prim:switch", "block:fsm", "block:clock_divider", "check:soa:rsc",
                   "check:rsc_laid_out_whole", "check:rsc_interleaved_units", "check:ron_flat_over_pvt")
# and its check also on its rows, its planted faults and its corners
CONVERTER_CHECK = CONVERTER_PARTS + ("row:rsc.", "case:rsc.", "check:corners:rsc")


def _converter_gate(a, what: str) -> None:
    """`nested build|check rsc ...` as the brief types them: until the converter exists, stop in one
    line naming the open checklist items it waits on (exit 2, nothing written). Another block takes
    none of the converter's options."""
    from .blocks import BLOCKS
    given = [f"--{k}" for k in ("stages", "units", "corners", "mc") if getattr(a, k, None) is not None]
    if a.block != CONVERTER:
        if given:
            raise NestedError(f"{' '.join(given)}: only the converter ({CONVERTER}) takes "
                              f"{'this option' if len(given) == 1 else 'these options'}; block "
                              f"{a.block} is built and checked at its spec table's conditions")
        return
    if CONVERTER not in BLOCKS:
        from .spec.checklist import blocking
        ids = ", ".join(s.item.id for s in blocking(CONVERTER_PARTS if what == "build" else CONVERTER_CHECK))
        raise NestedError(f"{what} {CONVERTER}: the converter is not built yet; open checklist items "
                          f"block it: {ids} (see `nested unmet`)")


def cmd_build(a) -> int:
    from .blocks import block_name
    from .files import atomic_write
    _converter_gate(a, "build")
    cell = block_name(a.block)
    text = jinja2.Template((Path(__file__).with_name("make") / "block.mk.j2").read_text(),
                           keep_trailing_newline=True).render(cell=cell, kit=a.kit)
    out = Path(a.dir) / "Makefile"
    atomic_write(out, text)
    print(f"BUILD {cell}: wrote {out} (targets: gds drc lvs pex geometry sim check unmet)")
    return 0


def cmd_step(a) -> int:
    from .flow import Flow
    fl = Flow(a.block, a.dir)
    if a.cmd == "gds":
        v = fl.gds()
    elif a.cmd == "drc":
        v = fl.drc(a.gds)
    elif a.cmd == "lvs":
        v = fl.lvs(a.gds)
    elif a.cmd == "pex":
        v, _ = fl.pex(a.gds)
    elif a.cmd == "geometry":
        v = fl.geometry(a.gds)
    else:
        raise NestedError(f"unknown step {a.cmd}")
    fl.save_verdict(v)
    return _print(v)


def cmd_sim(a) -> int:
    from .flow import Flow
    fl = Flow(a.block, a.dir)
    corners = a.corners.split(",") if a.corners else None
    runs = fl.sim(corners=corners, jobs=a.jobs)
    for r in runs:
        figs = "  ".join(f"{k} {v:.4g}" for k, v in r["figures"].items())
        soa = (f"  SOA {'PASS' if r['soa']['ok'] else 'FAIL'} ({r['soa']['counts'].get('worst', '')})"
               if "soa" in r else "")
        print(f"SIM {fl.cell} {r['netlist']:9s} {r['corner']} {r.get('rc', '')} {r['temp']:g}C: {figs}{soa}  [{r['wall_s']:.1f} s]")
    return 0


def cmd_check(a) -> int:
    from .flow import Flow
    from .spec.checklist import print_unmet
    _converter_gate(a, "check")
    fl = Flow(a.block, a.dir)
    v = fl.check()
    rc = _print(v)
    fl.save_verdict(v)
    sheet = fl.write_datasheet()
    if sheet:
        print(f"wrote {sheet} (the block's datasheet: rows, worst corners, margins, sign-off)")
    fl.record_evidence(v)
    print_unmet()
    return rc


def _range(text: str, what: str) -> tuple[float, float]:
    from .bench.ngspice import spice_number
    parts = text.split(":")
    try:
        vals = [spice_number(p) for p in parts]
    except ValueError:
        raise NestedError(f"{what} '{text}' is not a number or a range like 1.3:2.2 / 50u:200u") from None
    if len(vals) == 1:
        vals *= 2
    if len(vals) != 2:
        raise NestedError(f"{what} '{text}' is not a range like 1.3:2.2 / 50u:200u")
    return vals[0], vals[1]


def cmd_size(a) -> int:
    import json
    import tempfile
    from .bench.ngspice import spice_number
    from .files import atomic_write
    if a.converter != "rsc":
        raise NestedError(f"unknown converter '{a.converter}'; `nested size` knows: rsc")
    from .blocks.rsc import sizing
    # an option not given takes its value from the spec table (VIN, IL, VOUT) or sizing (R_S)
    try:
        given = {k: spice_number(v) for k, v in (("vout", a.vout), ("rs", a.rs)) if v is not None}
    except ValueError as e:
        raise NestedError(str(e)) from None
    if a.vin is not None:
        given["vin"] = _range(a.vin, "--vin")
    if a.il is not None:
        given["il"] = _range(a.il, "--il")
    ld = sizing.load_from_spec(**given)
    design = sizing.load_design()
    with tempfile.TemporaryDirectory(prefix="nested_size_") as tmp:
        mos, mim = sizing.measured_figures(Path(a.dir) if a.dir else Path(tmp), design)
    sz = sizing.size(ld, design, mos, mim, grid="grid_full" if a.full else "grid")
    paper = sizing.paper_case()
    print("\n".join(sizing.report(sz, paper)), flush=True)
    if a.json:
        atomic_write(Path(a.json), json.dumps(sizing.to_json(sz, paper), indent=1) + "\n")
        print(f"wrote {a.json}")
    return 0


def _points(text: str) -> list[tuple[float, float]]:
    """A path typed as x,y:x,y:... (um)."""
    try:
        pts = [tuple(float(v) for v in p.split(",")) for p in text.split(":")]
    except ValueError:
        raise NestedError(f"--path '{text}' is not a list of points like 0,0:40,0:40,30 (um)") from None
    if any(len(p) != 2 for p in pts):
        raise NestedError(f"--path '{text}': every point is x,y (um)")
    return pts


def _taps(text: str) -> tuple[int, ...]:
    try:
        return tuple(int(v) for v in text.split(","))
    except ValueError:
        raise NestedError(f"--taps '{text}' is not a list of unit counts like 38,42") from None


def _given(a, names: dict) -> dict:
    """The primitive's keyword arguments the user gave; the rest keep the library's defaults (no
    default is typed twice)."""
    out = {}
    for opt, (kw, conv) in names.items():
        v = getattr(a, opt, None)
        if v is not None:
            out[kw] = conv(v) if conv else v
    return out


# option -> (keyword of the primitive, conversion); every primitive's own defaults apply when unset
PRIM_OPTIONS = {
    "pair": {"w": ("w", None), "l": ("l", None), "m": ("m", None), "pattern": ("pattern", None),
             "dummies": ("dummies", None)},
    "mirror": {"ratio": ("ratio", None), "w": ("w", None), "l": ("l", None), "m": ("m", None),
               "pattern": ("pattern", None), "dummies": ("dummies", None)},
    "capbank": {"dev": ("dev", None), "units": ("units", None), "pattern": ("pattern", None),
                "dummies": ("dummies", None), "caps": ("caps", None), "w": ("w", None), "l": ("l", None)},
    "flycap": {"dev": ("dev", None), "units": ("units", None), "w": ("w", None), "l": ("l", None),
               "cols": ("cols", None)},
    "clockline": {"path": ("path", _points), "metal": ("metal", None), "width": ("width", None),
                  "space": ("space", None), "shield_width": ("shield_width", None),
                  "tie_pitch": ("tie_pitch", None), "clock": ("clock", None), "ground": ("ground", None)},
    "ladder": {"dev": ("dev", None), "l": ("l", None), "units": ("units", None), "taps": ("taps", _taps),
               "dummies": ("dummies", None)},
    "switch": {"dev": ("dev", None), "w": ("w", None), "kind": ("kind", None), "l": ("l", None),
               "nf": ("nf", None)},
    "stdcell": {"name": ("name", None)},
}


def cmd_prim(a) -> int:
    """Build a primitive, sign it off and write its views and datasheet into --dir."""
    from .prims.guard_ring import guard_ring, ring_kind
    from .prims.kinds import hooks
    from .prims.matched import mc
    from .prims.signoff import signoff
    if getattr(a, "mc", None) is not None:    # a bad Monte Carlo request stops before anything is built
        mc.check_n_seed(a.mc, mc.bench()["run"]["seed"] if a.seed is None else a.seed)
    if a.prim == "stdcell" and a.name == "all":
        # every cell of the library, one after the other into --dir; 1 when one failed
        from .prims.stdcell.cells import names
        rcs = []
        for n in names():
            a.name = n
            rcs.append(cmd_prim(a))
        a.name = "all"
        return max(rcs)
    kwargs = _given(a, PRIM_OPTIONS[a.prim])
    if a.prim in ("pair", "mirror"):
        kwargs = {"dev": a.dev, **kwargs}
    c = getattr(hooks(a.prim), a.prim)(**kwargs)
    ring = getattr(a, "ring", "none")
    if ring == "auto":
        ring = ring_kind(c.devices[0].model)
    if ring != "none":
        guard_ring(c, ring)
    # a Monte Carlo runs only when asked for with --mc N, for every kind (pair, mirror, ladder);
    # the catalog's datasheets run each kind's at its bench's default count (prims/catalog.py)
    _, verdicts = signoff(c, Path(a.dir), mc=getattr(a, "mc", None), seed=getattr(a, "seed", None),
                          echo=lambda s: print(s, flush=True))
    from .prims.kinds import gating
    if not all(v.ok for v in gating(c.info["kind"], verdicts)):
        return 1     # signoff printed where the failed run's views and work are kept
    print(f"wrote {Path(a.dir) / (c.name + '.json')} (views {c.name}.gds .spice .sim.spice beside it; "
          f"the steps' work in {c.name}.signoff/)")
    return 0


def cmd_liberty(a) -> int:
    """Every corner's Liberty of the cells, then the independent check at spec.toml [check]'s corners:
    one line a corner, every missed comparison printed; 1 when one missed."""
    import time
    from .views.liberty import build_liberty, default_netlists, lib_name, load_spec
    from .views.liberty_check import check_liberty, read_spec
    out = Path(a.dir)
    t0 = time.perf_counter()
    netlists = default_netlists(out / ".liberty_work" / "netlists_extracted", "extracted")
    paths = build_liberty(out, full=a.full, netlists=netlists)
    for p in paths:
        print(f"LIBERTY {p.name}: written ({'full' if a.full else 'short'} form)", flush=True)
    print(f"liberty: {len(paths)} corners in {time.perf_counter() - t0:.0f} s", flush=True)
    if a.no_check:
        return 0
    spec, missed = load_spec(), 0
    for c in read_spec()["check_corners"]:
        name = lib_name(spec, spec.corner(*c))
        comps = check_liberty(out / f"{name}.lib", netlists, points="full" if a.full else "short")
        bad = [x for x in comps if not x.ok]
        missed += len(bad)
        worst = max((x.error for x in comps), default=0.0)
        print(f"CHECK {name}: {'PASS' if not bad else 'FAIL'} ({len(comps) - len(bad)}/{len(comps)} within "
              f"tolerance, worst {worst * 100:.2f} %)", flush=True)
        for x in bad:
            print(f"  {x.line()}")
    return 1 if missed else 0


def cmd_digital(a) -> int:
    """The digital path on one design (nested_ratio.digital: flow.run), one line a step; 1 when the
    simulations disagree or a timing row fails."""
    from .digital.__main__ import main as digital_main
    argv = [a.verilog, "--top", a.top, "--vectors", a.vectors, "--lib-dir", a.lib_dir, "--out", a.dir]
    if a.cells:
        argv += ["--cells", a.cells]
    return digital_main(argv)


def cmd_unmet(a) -> int:
    """The brief's checklist against this run's evidence, the unmet list last; exit 1 only when a
    release (version 1.0.0 on) still holds an open item."""
    from .spec.checklist import print_unmet
    return 0 if print_unmet() else 1


def cmd_profile(a) -> int:
    """The profile table of one run of the tests (kit/tool.py): CPU and wall a heavy run. A missing,
    unfinished or garbled profile is an error."""
    from .kit.tool import profile_table, read_profile
    print(profile_table(*read_profile(Path(a.file))))
    return 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="nested", description=__doc__)
    p.add_argument("--kit", default="sky130A", help="process kit (only sky130A is known)")
    sub = p.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write the flow's Makefile for a block into a folder")
    b.add_argument("block")
    b.add_argument("--dir", default=".")
    b.add_argument("--stages", type=int, default=None, help="converter stages (rsc: 3)")
    b.add_argument("--units", type=int, default=None, help="interleaved converter units (rsc: 8)")
    for step in ("gds", "drc", "lvs", "pex", "geometry"):
        s = sub.add_parser(step, help=f"{step} of a block in its build folder")
        s.add_argument("block")
        s.add_argument("--dir", default=".")
        s.add_argument("--gds", default=None, help="GDS to check instead of <dir>/<cell>.gds")
    s = sub.add_parser("sim", help="run the block's benches (schematic and extracted, every corner)")
    s.add_argument("block")
    s.add_argument("--dir", default=".")
    s.add_argument("--corners", default=None)
    s.add_argument("--jobs", type=int, default=None)
    c = sub.add_parser("check", help="hold the simulated figures against the spec; print the unmet list")
    c.add_argument("block")
    c.add_argument("--dir", default=".")
    c.add_argument("--corners", default=None, help="converter corners, e.g. tt,ss,ff (rsc)")
    c.add_argument("--mc", type=int, default=None, help="converter Monte Carlo samples (rsc)")
    sub.add_parser("unmet", help="print the one unmet list")
    pf = sub.add_parser("profile", help="print the CPU and wall table of a run from its profile file")
    pf.add_argument("file", help="the file $NESTED_PROFILE named during the run")
    lb = sub.add_parser("liberty", help="characterise the library's cells (extracted) with ngspice into one Liberty "
                                        "a corner of prims/stdcell/spec.toml, and check it independently")
    lb.add_argument("--dir", default=".", help="the folder the Liberty files are written into")
    lb.add_argument("--full", action="store_true", help="every table point (default: the short form)")
    lb.add_argument("--no-check", action="store_true", help="skip the independent check")
    d = sub.add_parser("digital", help="a Verilog design onto the library's cells: Yosys, then RTL (Icarus), "
                                       "XSPICE and transistor simulations compared cycle by cycle, then OpenSTA")
    d.add_argument("verilog", help="the design's Verilog file")
    d.add_argument("--top", required=True, help="its top module")
    d.add_argument("--vectors", required=True, help="the stimulus: one row a clock cycle (TOML)")
    d.add_argument("--lib-dir", required=True, help="the folder of the corners' Liberty files (nested liberty)")
    d.add_argument("--dir", default=".", help="the run folder (its step folders are emptied)")
    d.add_argument("--cells", default=None, help="a SPICE file of the cells' subcircuits (default: cells.py's)")
    z = sub.add_parser("size", help="size a converter from the paper's equations (Sec. II of urso2020)")
    z.add_argument("converter", help="rsc")
    z.add_argument("--vin", default=None, help="VIN range, V, e.g. 1.3:2.2 (default: the spec's)")
    z.add_argument("--vout", default=None, help="VOUT, V (default: the spec's)")
    z.add_argument("--il", default=None, help="load current range, A, e.g. 50u:200u (default: the spec's)")
    z.add_argument("--rs", default=None, help="the R_S Eq. 2 is evaluated with, ohm (default 500, the brief's)")
    z.add_argument("--json", default=None, help="write the whole table (every configuration) here")
    z.add_argument("--dir", default=None, help="keep the device-figure runs here (default: a temporary folder)")
    z.add_argument("--full", action="store_true",
                   help="choose the state list on design.toml's full VIN x IL grid (CI: the short one)")
    pr = sub.add_parser("prim", help="build a primitive, sign it off, write GDS, netlists and datasheet")
    psub = pr.add_subparsers(dest="prim", required=True)
    for kind in ("pair", "mirror"):
        q = psub.add_parser(kind, help=f"a matched {kind}")
        q.add_argument("--dev", required=True, help="nfet_01v8, pfet_01v8, nfet_g5v0d10v5 or pfet_g5v0d10v5")
        q.add_argument("--w", type=float, default=None, help="unit width, um")
        q.add_argument("--l", type=float, default=None, help="unit length, um")
        if kind == "pair":
            q.add_argument("--m", type=int, default=None, help="units a device")
            q.add_argument("--pattern", default=None, help="ABBA/BAAB, AB/BA, ABBA or ABAB")
        else:
            q.add_argument("--ratio", default=None, help="REF:OUT in units, e.g. 1:4")
            q.add_argument("--m", type=int, default=None, help="units a ratio unit (default: the least that fits)")
            q.add_argument("--pattern", default=None, help="centroid or interdigitated")
        q.add_argument("--dummies", type=int, default=None, help="dummy units at each row end")
        q.add_argument("--ring", default="auto", choices=("auto", "p", "n", "none"),
                       help="guard ring kind (auto: p around NMOS, n around PMOS)")
        q.add_argument("--mc", type=int, default=None, help="run the matching Monte Carlo with N samples")
        q.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the bench's)")
        q.add_argument("--dir", default=".", help="output folder")
    q = psub.add_parser("capbank", help="a common-centroid bank of MiM units split into k capacitors")
    q.add_argument("--dev", default=None, help="cap_mim_m3_1")
    q.add_argument("--units", type=int, default=None, help="active units (dummies not counted)")
    q.add_argument("--caps", type=int, default=None, help="capacitors the units are split into")
    q.add_argument("--pattern", default=None, help="centroid")
    q.add_argument("--dummies", default=None, help="edge (a ring of dummy units) or none")
    q.add_argument("--w", type=float, default=None, help="unit width, um")
    q.add_argument("--l", type=float, default=None, help="unit length, um")
    q.add_argument("--dir", default=".", help="output folder")
    q = psub.add_parser("flycap", help="a flying capacitor: a dense array of MiM units in parallel (top, bot)")
    q.add_argument("--dev", default=None, help="cap_mim_m3_1")
    q.add_argument("--units", type=int, default=None, help="MiM units in parallel")
    q.add_argument("--w", type=float, default=None, help="unit width, um")
    q.add_argument("--l", type=float, default=None, help="unit length, um")
    q.add_argument("--cols", type=int, default=None, help="columns (default: as square as the units allow)")
    q.add_argument("--dir", default=".", help="output folder")
    q = psub.add_parser("clockline", help="a clock line shielded on both sides and from below")
    q.add_argument("--path", default=None, help="route as x,y:x,y:... in um (Manhattan)")
    q.add_argument("--metal", default=None, help="met2, met3 or met4 (the strip is on the metal below)")
    q.add_argument("--width", type=float, default=None, help="clock width, um")
    q.add_argument("--space", type=float, default=None, help="clock to shield spacing, um")
    q.add_argument("--shield-width", dest="shield_width", type=float, default=None, help="shield width, um")
    q.add_argument("--tie-pitch", dest="tie_pitch", type=float, default=None, help="shield-to-strip via pitch, um")
    q.add_argument("--clock", default=None, help="clock net name")
    q.add_argument("--ground", default=None, help="ground net name")
    q.add_argument("--dir", default=".", help="output folder")
    q = psub.add_parser("ladder", help="a res_xhigh_po string with taps, interdigitated, dummies at the ends")
    q.add_argument("--dev", default=None, help="res_xhigh_po_0p35 (or another xhigh_po width)")
    q.add_argument("--l", type=float, default=None, help="unit length, um")
    q.add_argument("--units", type=int, default=None, help="units in the string")
    q.add_argument("--taps", default=None, help="taps as units below each, e.g. 38,42")
    q.add_argument("--dummies", type=int, default=None, help="dummy units at each end")
    q.add_argument("--ring", default="auto", choices=("auto", "p", "none"), help="guard ring (auto: p)")
    q.add_argument("--mc", type=int, default=None, help="run the tap-ratio Monte Carlo with N samples")
    q.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the bench's)")
    q.add_argument("--dir", default=".", help="output folder")
    q = psub.add_parser("switch", help="a switch position: nfet(s) in an isolated p-well with the constant-Ron "
                                       "driver and level shifter; extracted and benched (R_on, timing, energy, SOA)")
    q.add_argument("--dev", default=None, help="nfet_01v8 or nfet_g5v0d10v5")
    q.add_argument("--w", type=float, default=None, help="width of one device (one interleaved unit's), um")
    q.add_argument("--kind", default=None, choices=("single", "b2b"), help="one device, or two back to back")
    q.add_argument("--l", type=float, default=None, help="channel length, um (default: the device's minimum)")
    q.add_argument("--nf", type=int, default=None, help="fingers a device (default: about square)")
    q.add_argument("--mc", type=int, default=None, help="run the R_on Monte Carlo with N samples")
    q.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the bench's)")
    q.add_argument("--dir", default=".", help="output folder")
    q = psub.add_parser("stdcell", help="one of the library's digital cells (prims/stdcell/cells.toml): laid out "
                                        "in the row, signed off, extracted, with its LEF")
    q.add_argument("--name", required=True, help="the cell, e.g. nand2_x1, or all")
    q.add_argument("--dir", default=".", help="output folder")
    return p


def _outputs_writable(a) -> None:
    """Every folder the command will write into can be written, checked before any work is done."""
    from .files import require_writable
    if getattr(a, "dir", None) is not None:
        require_writable(Path(a.dir), "--dir")
    if getattr(a, "json", None) is not None:
        if Path(a.json).is_dir():
            raise NestedError(f"--json {a.json} is a folder; name the file to write")
        require_writable(Path(a.json).parent, "--json")


def _record_command(argv: list[str], rc: int) -> None:
    """The run's evidence that this command ran to its end (spec/evidence.py; nothing without a
    NESTED_EVIDENCE folder). The checklist's command items look for their usage line as typed."""
    if argv[:1] in (["unmet"], ["profile"]):
        return          # the readers of a run's records are no evidence
    from .spec import evidence
    from .spec.checklist import command_key, normalize_command
    evidence.record(command_key(normalize_command(["nested", *argv])), rc == 0, rc=rc, argv=argv)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    a = parser().parse_args(argv)
    rc = None
    try:
        from .kit import get_kit
        get_kit(a.kit)
        _outputs_writable(a)
        fn = {"build": cmd_build, "sim": cmd_sim, "check": cmd_check, "unmet": cmd_unmet,
              "profile": cmd_profile, "size": cmd_size, "prim": cmd_prim,
              "digital": cmd_digital, "liberty": cmd_liberty}.get(a.cmd, cmd_step)
        rc = fn(a)
        sys.stdout.flush()   # a closed pipe shows here, inside the handler, not at interpreter exit
        _record_command(argv, rc)
        return rc
    except NestedError as e:
        print(f"nested: error: {e}", file=sys.stderr)
        _record_command(argv, 2)
        return 2
    except KeyboardInterrupt:
        # Ctrl-C (or SIGINT from a script): one line, the shell's 128 + SIGINT, no traceback; every
        # output is staged under a temporary name, so nothing left behind looks finished
        print("nested: interrupted", file=sys.stderr)
        return 130
    except BrokenPipeError:
        # the reader went away (`nested unmet | head`): stop quietly, as a filter does; point stdout
        # at /dev/null so the interpreter's final flush does not raise again
        import os
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 0


if __name__ == "__main__":
    sys.exit(main())
