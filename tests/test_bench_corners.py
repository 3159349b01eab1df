"""Every bench runs at condition triples (device corner, RC corner, temperature) and at the values of
its own table, read back from the decks it writes.

- The composed model library (kit/models.py) is the kit's own section wherever the kit has one: the
  same files in the same order with the same params, and the same op point to the last digit on a
  deck with an nfet, a MiM and a res_xhigh_po (mismatch on included).
- Names: every corner of every table is one of the kit's; an unknown or misplaced name is refused.
- Blocks: sc21_unit and wcomp run at the typical triple and at least two extremes.
- Decks: each bench (sc21_unit, wcomp corner bench and Monte Carlo, the matched Monte Carlo, the
  ladder's DC and Monte Carlo and its unit benches, the capbank's cap step, the unit figures and
  the MiM unit of `nested size`) is rendered the way it runs, with ngspice replaced by a recorder,
  and its library corners, .temp, sources, loads and parameters are read back from the deck text
  and compared with its table. The comparison itself is shown to catch a deck one step off.
- Limits: the figures the gates hold are the tables' own, at the limit passing and just past failing.
"""
from __future__ import annotations

import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import record_check

from nested_ratio import schematic
from nested_ratio.bench.ngspice import RunResult, run_deck, spice_number
from nested_ratio.errors import NestedError
from nested_ratio.kit import get_kit, models
from nested_ratio.spec import PKG, load
from nested_ratio.spec.gate import bench_conditions, condition_problems, gate, row_conditions

BLOCKS = ("sc21_unit", "wcomp")
REL = 1e-9


def _toml(rel: str) -> dict:
    return tomllib.loads((PKG / rel).read_text())


# --------------------------------------------------------------------------------------------- the library


# (device corner, RC corner) -> the kit's own section with the same models
KIT_SAME = {("tt", "tt"): "tt", ("ss", "tt"): "ss", ("tt", "ll"): "ll", ("tt", "hh"): "hh",
            ("tt_mm", "tt"): "tt_mm", ("tt_mm", "ll"): "ll_mm"}

PROBE = """* composed library against the kit's section: one nfet, one MiM, one res_xhigh_po
{lib}
.temp 27
Vg g 0 1.0
Vd d 0 0.5
Xn d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
Vc c 0 DC 0.5 AC 1
Xc c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Vr r 0 1.0
Xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
.control
set numdgt=15
setseed 11
mc_source
op
let i_nfet = -i(Vd)
let i_res = -i(Vr)
print i_nfet
print i_res
ac lin 1 1e6 1e6
let c_mim = imag(-i(Vc)) / (2 * pi * 1e6)
print c_mim
quit
.endc
.end
"""
PROBED = ["i_nfet", "i_res", "c_mim"]


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    """The probe deck on the kit's section and on the composed library of each pair of KIT_SAME."""
    base = tmp_path_factory.mktemp("library_probe")
    kit = get_kit().model_lib

    def one(job):
        (corner, rc), how = job
        folder = base / f"{how}_{corner}_{rc}"
        folder.mkdir()
        lib = f".lib {kit} {KIT_SAME[(corner, rc)]}" if how == "kit" else models.library_line(folder, corner, rc)
        return job, run_deck(PROBE.format(lib=lib), folder, "probe", expect_meas=PROBED).meas

    jobs = [(pair, how) for pair in KIT_SAME for how in ("kit", "composed")]
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), len(os.sched_getaffinity(0))))) as ex:
        return dict(ex.map(one, jobs))


@pytest.mark.parametrize("pair", list(KIT_SAME), ids=lambda p: f"{p[0]}-{p[1]}")
def test_composed_library_gives_the_kits_op_point(probes, pair):
    kit, mine = probes[(pair, "kit")], probes[(pair, "composed")]
    for k in PROBED:
        assert math.isfinite(kit[k]) and kit[k] != 0, k
        assert mine[k] == pytest.approx(kit[k], rel=REL, abs=0), (pair, k)


def test_probe_tells_the_corners_apart(probes):
    """The probe sees what the corners change: slow devices move the nfet, the RC corners the resistor
    and the MiM (low: less R and less C), mismatch the nfet."""
    tt, ss = probes[(("tt", "tt"), "kit")], probes[(("ss", "tt"), "kit")]
    ll, hh = probes[(("tt", "ll"), "kit")], probes[(("tt", "hh"), "kit")]
    mm = probes[(("tt_mm", "tt"), "kit")]
    assert ss["i_nfet"] < tt["i_nfet"] and ss["c_mim"] == tt["c_mim"]
    assert ll["i_res"] > tt["i_res"] > hh["i_res"] and ll["c_mim"] < tt["c_mim"] < hh["c_mim"]
    assert ll["i_nfet"] == tt["i_nfet"] and mm["i_nfet"] != tt["i_nfet"]


def _absolute(lines: list[str]) -> list[str]:
    root = get_kit().model_lib.parent
    return [re.sub(r"^(\.include\s+)(?!/)(\S+)$", lambda m: f"{m.group(1)}{root / m.group(2)}", ln) for ln in lines]


def test_composed_sections_are_the_kits_wherever_it_has_one():
    """Every section of the kit's library but its process Monte Carlo is one device corner with one RC
    corner; composed, it is the kit's section line for line (files made absolute)."""
    kit = models._kit_sections()
    assert set(models.device_corners()) == {"tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm"}
    assert set(models.rc_corners()) == {"tt", "ll", "hh", "hl", "lh"}
    seen = 0
    for name, lines in kit.items():
        if name == "mc":
            continue
        dev = name if name in models.device_corners() else ("tt_mm" if name.endswith("_mm") else "tt")
        rc = name.removesuffix("_mm") if name.removesuffix("_mm") in models.rc_corners() else "tt"
        text = models.section_text(dev, rc)
        body = [ln for ln in text.splitlines() if ln and not ln.startswith("*")][1:-1]
        assert body == _absolute(lines), name
        seen += 1
    assert seen == len(kit) - 1 == 18


def test_library_is_read_back_from_the_deck(tmp_path):
    for corner in models.device_corners():
        for rc in models.rc_corners():
            line = models.library_line(tmp_path, corner, rc)
            assert models.library_corner(f"* deck\n{line}\n.end\n") == (corner, rc)
            assert Path(line.split()[1]).parent == tmp_path.resolve()     # in the run's own folder
    # the kit's own library is read back too: its sections are compositions of themselves
    assert models.library_corner(f".lib {get_kit().model_lib} ss\n") == ("ss", "tt")
    assert models.library_corner(f".lib {get_kit().model_lib} hl_mm\n") == ("tt_mm", "hl")


@pytest.mark.parametrize("corner, rc, temp, words", [
    ("ss", "xx", 27, "unknown RC corner 'xx'"),            # a name the kit does not have
    ("ss", "ss", 27, "unknown RC corner 'ss'"),            # a device corner where the RC corner goes
    ("ll", "tt", 27, "unknown device corner 'll'"),        # an RC corner where the device corner goes
    ("mc", "tt", 27, "unknown device corner 'mc'"),        # the process Monte Carlo: neither
    ("ss_ll", "tt", 27, "unknown device corner 'ss_ll'"),  # a composed name is not a kit corner
    ("TT", "tt", 27, "unknown device corner 'TT'"),
    ("tt", "tt", "27", "not a number of degrees C"),
    ("tt", "tt", math.nan, "not a number of degrees C"),
])
def test_unknown_names_are_refused(corner, rc, temp, words, tmp_path):
    with pytest.raises(NestedError, match=re.escape(words)):
        models.check(corner, rc, temp)
    if temp == 27:
        with pytest.raises(NestedError) as e:
            models.library_line(tmp_path, corner, rc)
        assert "tt, ll, hh, hl, lh" in str(e.value) or "tt, sf, ff, ss, fs" in str(e.value)  # names what is known
        assert not list(tmp_path.iterdir())           # nothing written


def test_a_library_that_is_no_composition_is_refused(tmp_path):
    line = models.library_line(tmp_path, "ss", "ll")
    path = Path(line.split()[1])
    text = path.read_text()
    path.write_text(text.replace("parameters_fet_ss.spice", "parameters_fet_ff.spice", 1)
                    .replace("corners/ss.spice", "corners/tt.spice", 1))
    with pytest.raises(NestedError, match="is not one of the kit's device corners"):
        models.library_corner(line)
    with pytest.raises(NestedError, match="2 .lib lines"):
        models.library_corner(line + "\n" + line)


# --------------------------------------------------------------------------------------------- the tables


@pytest.mark.parametrize("block", BLOCKS)
def test_block_conditions_are_typical_and_extremes_of_kit_names(block):
    spec = load(block)
    assert condition_problems(bench_conditions(spec)) == []
    if "mc" in spec.bench:
        mc = spec.bench["mc"]
        models.check(mc["corner"], mc["rc"], mc["temp"])
        assert mc["corner"].endswith("_mm")                # a mismatch Monte Carlo needs mismatch on


SHORT_FORM_BLOCKS = ("sc21_unit", "wcomp", "rsc_noc", "drive_rail", "rsc_stage")


@pytest.mark.parametrize("block", SHORT_FORM_BLOCKS)
def test_short_form_is_the_typical_and_two_extremes(block):
    """CI's short form of every block bench: the typical triple and the two extremes that bind its
    rows, no more (the brief: typical and at least two extremes); the full form (NESTED_FULL=1) holds
    every triple of the short form and more."""
    spec = load(block)
    short = bench_conditions(spec)
    assert condition_problems(short) == [] and len(short) == 3, short
    full = bench_conditions(spec.full_form())
    assert "conditions_full" in spec.bench and set(short) < set(full), (short, full)
    assert condition_problems(full) == []


def test_the_full_form_of_a_table_without_one_is_its_short_form():
    spec = load("sc21_unit")
    bare = type(spec)(spec.block, spec.title, spec.path, spec.rows,
                      {k: v for k, v in spec.bench.items() if k != "conditions_full"}, spec.operating)
    assert bare.full_form() is bare
    assert bench_conditions(spec.full_form()) != bench_conditions(spec)


def test_condition_problems_each_side():
    typ, ss, ff = ("tt", "tt", 27.0), ("ss", "ll", -40.0), ("ff", "lh", 125.0)
    assert condition_problems([typ, ss, ff]) == []
    assert condition_problems([typ, ss])                              # one extreme
    assert condition_problems([ss, ff])                               # no typical
    assert condition_problems([typ, ss, ("ff", "lh", 27.0)])          # an extreme device corner at 27 C
    assert condition_problems([typ, ss, ("tt", "hh", 125.0)])         # an extreme temperature at tt
    assert condition_problems([typ, ss, ff, ss])                      # run twice
    assert condition_problems([typ, ss, ("ff", "lx", 125.0)])         # no kit name


def test_conditions_must_be_triples(tmp_path):
    spec = load("sc21_unit")
    for bad in ([["tt", 27]], [["tt", "tt", "27"]], [["tt", 27, "tt"]], [], [["tt", "tt", 27, 1]]):
        s = type(spec)(spec.block, spec.title, spec.path, spec.rows, dict(spec.bench, conditions=bad))
        with pytest.raises(NestedError, match="triple|names no conditions"):
            bench_conditions(s)
    w = load("wcomp")
    mc = {k: v for k, v in w.bench["mc"].items() if k != "rc"}
    s = type(w)(w.block, w.title, w.path, w.rows, dict(w.bench, mc=mc))
    with pytest.raises(NestedError, match=r"\[bench.mc\]"):
        row_conditions(s, w.row("offset_3sigma_lo"))


PRIM_TABLES = {
    "matched mc": ("prims/matched/bench.toml", "run", ("corner", "rc", "temp_c")),
    "matched gm/id": ("prims/matched/bench.toml", "run", ("nominal_corner", "rc", "temp_c")),
    "ladder dc": ("prims/ladder/bench.toml", "dc", ("corner", "rc", "temp_c")),
    "ladder mc": ("prims/ladder/bench.toml", "mc", ("corner", "rc", "temp_c")),
    "capbank cap": ("prims/capbank/bench.toml", "cap", ("corner", "rc", "temp_c")),
}


@pytest.mark.parametrize("name", sorted(PRIM_TABLES))
def test_primitive_bench_conditions_are_kit_names(name):
    path, table, keys = PRIM_TABLES[name]
    t = _toml(path)[table]
    models.check(*(t[k] for k in keys))


def test_unit_figure_conditions_are_kit_names():
    t = _toml("kit/unit_figures.toml")
    design = _toml("blocks/rsc/design.toml")
    for c in design["switch"]["corners"]:
        models.check(c, t["switch"]["rc"], t["switch"]["temp_c"])
    for rc in t["mim"]["rc_corners"]:
        models.check(t["mim"]["corner"], rc, t["mim"]["temp_c"])


# --------------------------------------------------------------------------------------------- reading a deck back


def read_deck(deck: str, folder: Path) -> dict:
    """Every condition a deck states, read back from its text (and the files it includes from its own
    run folder), as a flat dict: corner and rc (of its one model library), temp, param.<name> and
    csparam.<name> (numbers), V.<source> / I.<source> (DC value), C.<name> (F), pulse.<source>
    (its PULSE arguments), ac (the single AC frequency), setseed. Lines inside subcircuits are skipped."""
    def inline(text: str, depth: int = 0) -> str:
        out = []
        for ln in text.splitlines():
            m = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", ln, re.I)
            p = folder / m.group(1) if m and not Path(m.group(1)).is_absolute() else None
            out.append(inline(p.read_text(), depth + 1) if p is not None and p.is_file() and depth < 3 else ln)
        return "\n".join(out)

    text = inline(deck)
    got: dict = {}
    got["corner"], got["rc"] = models.library_corner(text)
    depth, control = 0, False
    for ln in ngspice_cards(text):
        tok = ln.split()
        key = tok[0].lower()
        if key in (".subckt", ".ends", ".control", ".endc"):
            depth += {".subckt": 1, ".ends": -1}.get(key, 0)
            control = key == ".control" or (control and key != ".endc")
            continue
        if depth:
            continue
        if control:     # of the control block, the seed and the AC frequency
            if key == "ac" and len(tok) >= 5:
                got["ac"] = spice_number(tok[3])
            elif key == "setseed":     # a number, or the .csparam it names ($&seed)
                got["setseed"] = int(tok[1]) if tok[1].isdigit() else tok[1]
            continue
        if key == ".temp":
            assert "temp" not in got, "two .temp lines"
            got["temp"] = spice_number(tok[1])
        elif key in (".param", ".csparam"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln[len(key):]):
                try:
                    got[f"{key[1:]}.{k.lower()}"] = spice_number(v)
                except ValueError:
                    got[f"{key[1:]}.{k.lower()}"] = v
        elif key[0] in "vi" and not key.startswith(".") and len(tok) >= 4:
            rest = " ".join(tok[3:])
            m = re.match(r"(?i)pulse\s*\(([^)]*)\)", rest)
            if m:
                got[f"pulse.{key}"] = [_number(x) for x in m.group(1).split()]
                continue
            val = tok[4] if tok[3].lower() == "dc" and len(tok) > 4 else tok[3]
            try:
                got[f"{key[0].upper()}.{key}"] = spice_number(val)
            except ValueError:
                pass
        elif key[0] == "c" and len(tok) >= 4:
            try:
                got[f"C.{key}"] = spice_number(tok[3])
            except ValueError:
                got[f"C.{key}"] = tok[3]
    return got


def _number(x: str):
    """A SPICE number, or the text itself where it is an expression ({tclk})."""
    try:
        return spice_number(x)
    except ValueError:
        return x


def ngspice_cards(text: str) -> list[str]:
    """The deck's lines with continuations joined and comments dropped."""
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def mismatches(got: dict, want: dict) -> list[str]:
    """Where a deck read back (`got`) differs from its table (`want`): names exactly, numbers within
    1e-9 relative; a value the deck does not state is a mismatch too."""
    out = []
    for k, w in want.items():
        g = got.get(k)
        if g is None:
            out.append(f"{k}: not in the deck (table {w!r})")
        elif isinstance(w, str) or isinstance(g, str):
            if g != w:
                out.append(f"{k}: deck {g!r}, table {w!r}")
        elif isinstance(w, (list, tuple)):
            if len(g) != len(w) or any(not math.isclose(a, b, rel_tol=REL, abs_tol=1e-30) for a, b in zip(g, w)):
                out.append(f"{k}: deck {g!r}, table {w!r}")
        elif not math.isclose(g, w, rel_tol=REL, abs_tol=1e-30):
            out.append(f"{k}: deck {g!r}, table {w!r}")
    return out


def test_the_comparison_catches_a_deck_one_step_off(tmp_path):
    """The read-back and the comparison catch a .temp, a corner, a source and a parameter changed by
    a step, on either side, and a missing value; the same deck passes as written."""
    lib = models.library_line(tmp_path, "ss", "ll")
    deck = f"* t\n{lib}\n.temp 125\n.param vref=1.2\nVvin vin 0 DC 1.8\nIL vout 0 DC 100u\n.end\n"
    want = {"corner": "ss", "rc": "ll", "temp": 125.0, "param.vref": 1.2, "V.vvin": 1.8, "I.il": 100e-6}
    assert mismatches(read_deck(deck, tmp_path), want) == []
    for old, new, key in ((".temp 125", ".temp 124.9999", "temp"), (".temp 125", ".temp 125.0001", "temp"),
                          ("vref=1.2", "vref=1.2000001", "param.vref"), ("DC 1.8", "DC 1.7999999", "V.vvin"),
                          ("DC 100u", "DC 101u", "I.il")):
        bad = mismatches(read_deck(deck.replace(old, new), tmp_path), want)
        assert len(bad) == 1 and bad[0].startswith(key), (old, new, bad)
    other = models.library_line(tmp_path, "ss", "lh")
    bad = mismatches(read_deck(deck.replace(lib, other), tmp_path), want)
    assert bad == ["rc: deck 'lh', table 'll'"]
    assert mismatches(read_deck(deck.replace(".temp 125\n", ""), tmp_path), want)[0].startswith("temp: not in")


# --------------------------------------------------------------------------------------------- benches rendered


class Recorder:
    """Stands for ngspice: records each deck a bench hands to run_deck (with its run folder) and
    answers with every `meas` asked at 1.0 and the sample lines a Monte Carlo parser wants; a bench
    whose results it cannot make up stops with Recorded."""

    class Recorded(Exception):
        pass

    def __init__(self, log=None):
        self.runs: list[tuple[str, Path, str]] = []
        self.log = log

    def __call__(self, deck, rundir, name, *, expect_meas=None):
        self.runs.append((deck, Path(rundir).resolve(), name))
        log = self.log(deck, Path(rundir), name) if self.log else None
        if expect_meas is None or (not expect_meas and log is None):
            raise Recorder.Recorded(name)
        return RunResult(log=log or "", raw=None, wall=0.0, meas={m.lower(): 1.0 for m in expect_meas})


def _record(monkeypatch, module, log=None) -> Recorder:
    rec = Recorder(log)
    monkeypatch.setattr(module, "run_deck", rec)
    return rec


@pytest.fixture(scope="module")
def sim_netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("bench_corners_netlists")
    return {b: schematic.netlist(b, out / b, lvs=False) for b in BLOCKS}


def test_sc21_decks_are_its_spec(sim_netlists, tmp_path, monkeypatch):
    from nested_ratio.blocks.sc21_unit import bench
    spec = load("sc21_unit")
    b = spec.bench
    rec = _record(monkeypatch, bench)
    for cond in bench_conditions(spec.full_form()):     # the short form's triples and the full form's
        with pytest.raises(Recorder.Recorded):
            bench.run(sim_netlists["sc21_unit"], *cond, tmp_path)
        deck, folder, _ = rec.runs[-1]
        got = read_deck(deck, folder)
        want = {"corner": cond[0], "rc": cond[1], "temp": cond[2], "V.vvin": b["vin"], "I.il": b["il"],
                "C.cl": b["cl"]}
        assert mismatches(got, want) == [], cond
        pulses = {k: v for k, v in got.items() if k.startswith("pulse.")}
        assert len(pulses) == 8
        for p in pulses.values():   # PULSE(v1 v2 delay rise fall width period): rails, edges, 1/f_SW
            assert mismatches({"levels": sorted(p[:2]), "edges": p[3:5], "period": p[6]},
                              {"levels": [0.0, b["drive_high"]], "edges": [b["edge_time"]] * 2,
                               "period": 1 / b["fsw"]}) == []
    # one folder a condition: no two runs share a folder
    assert len({f for _, f, _ in rec.runs}) == len(rec.runs) == len(bench_conditions(spec.full_form()))
    record_check("bench_spec_values:sc21_unit", True)   # the run's evidence (reached only when all held)


def test_wcomp_decks_are_its_spec(sim_netlists, tmp_path, monkeypatch):
    from nested_ratio.blocks.wcomp import bench
    spec = load("wcomp")
    b, op = spec.bench, spec.operating
    rec = _record(monkeypatch, bench)
    common = {"param.vref": op["ref"], "param.period": 1 / op["f_clk"], "param.edge": b["clk_edge"],
              "param.cload": b["cload"]}
    for cond in bench_conditions(spec.full_form()):          # the short form's triples and the full form's
        bench.run(sim_netlists["wcomp"], *cond, tmp_path)     # the recorder answers its meas
        deck, folder, _ = rec.runs[-1]
        want = {"corner": cond[0], "rc": cond[1], "temp": cond[2]} | common
        assert mismatches(read_deck(deck, folder), want) == [], cond
    mc = b["mc"]
    for chunk in (0, 1):
        with pytest.raises(Recorder.Recorded):
            bench.run_mc_chunk(sim_netlists["wcomp"], tmp_path / "mc", chunk, int(mc["chunk"]))
        deck, folder, _ = rec.runs[-1]
        want = {"corner": mc["corner"], "rc": mc["rc"], "temp": mc["temp"], "setseed": mc["seed"] + chunk} | common
        assert mismatches(read_deck(deck, folder), want) == []
    assert len({f for _, f, _ in rec.runs}) == len(rec.runs)
    record_check("bench_spec_values:wcomp", True)   # the run's evidence (reached only when all held)


def _mc_log(n_taps: int = 0):
    """A Monte Carlo log of as many samples as the run's settings ask (mcsample k value...)."""
    def log(deck, rundir, name):
        settings = rundir / "mc_settings.spice"
        n = int(re.search(r"nsamples=(\d+)", settings.read_text()).group(1)) if settings.is_file() else 0
        lines = [f"mcsample {k} " + " ".join(f"{1e-3 * (k % 3 - 1) + j:g}" for j in range(max(1, n_taps)))
                 for k in range(n)]
        return "\n".join(lines + ["gmdv 0.01", "opvgs 0.5"])
    return log


def test_matched_decks_are_its_table(tmp_path, monkeypatch):
    from nested_ratio.prims.matched import mc
    t = _toml("prims/matched/bench.toml")
    run = t["run"]
    rec = _record(monkeypatch, mc, _mc_log())
    dev = "nfet_01v8"
    d = t["device"][dev]
    pair = mc.dut_text("pair", dev, 2.0, 0.5, 4, 4, 1)
    r = mc.run_pair_mc(pair, dev, 2.0, 0.5, 4, rundir=tmp_path / "pair")
    decks = {name: read_deck(deck, folder) for deck, folder, name in rec.runs}
    bias = {"rc": run["rc"], "temp": run["temp_c"], "param.i_side": 4 * d["i_unit"], "param.v_rail": d["rail"]}
    assert mismatches(decks["pair_mc"], bias | {"corner": run["corner"], "csparam.nsamples": run["n"],
                                                "csparam.seed": run["seed"]}) == []
    if "pair_gmid" in decks:       # the pair's bias point: the nominal op pair
        assert mismatches(decks["pair_gmid"], bias | {"corner": run["nominal_corner"],
                                                      "csparam.gm_delta": run["gm_delta"]}) == []
    assert (r["corner"], r["rc"], r["temp_c"]) == (run["corner"], run["rc"], run["temp_c"])
    dev = "pfet_01v8"
    d = t["device"][dev]
    mirror = mc.dut_text("mirror", dev, 2.0, 1.0, 1, 4, 1)
    r = mc.run_mirror_mc(mirror, dev, 2.0, 1.0, 1, 4, n=10, seed=3, rundir=tmp_path / "mirror")
    (mdeck, mfolder, _), (gdeck, gfolder, _) = rec.runs[-2:]
    bias = {"temp": run["temp_c"], "rc": run["rc"], "param.i_ref": -d["i_unit"],
            "param.v_out": d["rail"] - d["vds_out"], "param.v_rail": d["rail"]}
    assert mismatches(read_deck(mdeck, mfolder), bias | {"corner": run["corner"], "csparam.gm_delta": 0.0}) == []
    assert mismatches(read_deck(gdeck, gfolder), bias | {"corner": run["nominal_corner"],
                                                         "csparam.gm_delta": run["gm_delta"]}) == []
    assert mfolder != gfolder and r["gm_id_corner"] == run["nominal_corner"]
    record_check("bench_spec_values:matched", True)   # the run's evidence (reached only when all held)


@pytest.fixture(scope="module")
def ladder_component(tmp_path_factory):
    from nested_ratio.prims import catalog
    return catalog.make(catalog.builds()["ladder_window"], workdir=tmp_path_factory.mktemp("ladder_units"))


def test_ladder_decks_are_its_table(ladder_component, tmp_path, monkeypatch):
    from nested_ratio.prims.ladder import bench as lb
    t = _toml("prims/ladder/bench.toml")
    dc, m = t["dc"], t["mc"]
    c = ladder_component
    rec = _record(monkeypatch, lb)
    r = lb.dc_run(c, None, tmp_path / "dc")
    deck, folder, _ = rec.runs[-1]
    assert mismatches(read_deck(deck, folder), {"corner": dc["corner"], "rc": dc["rc"], "temp": dc["temp_c"],
                                                "V.vschtop": dc["vref"], "V.vschbot": 0.0}) == []
    assert r["sch"]["r_total_ohm"] == pytest.approx(dc["vref"])     # the recorder's 1 A: R = V_REF / 1 A
    with pytest.raises(Recorder.Recorded):
        lb.mc_run(c, tmp_path / "mc")
    deck, folder, _ = rec.runs[-1]
    assert mismatches(read_deck(deck, folder), {"corner": m["corner"], "rc": m["rc"], "temp": m["temp_c"],
                                                "V.vtop": dc["vref"], "setseed": m["seed"]}) == []
    for fn, table in ((lambda: lb.unit_sweep(c.info["device"], 10.0, 0.1, tmp_path / "us"), dc),
                      (lambda: lb.unit_mc(c.info["device"], 10.0, 0.1, tmp_path / "um", 5, 7), m)):
        with pytest.raises(Recorder.Recorded):
            fn()
        deck, folder, _ = rec.runs[-1]
        assert mismatches(read_deck(deck, folder), {"corner": table["corner"], "rc": table["rc"],
                                                    "temp": table["temp_c"], "V.vd": 0.1}) == []
    record_check("bench_spec_values:ladder", True)   # the run's evidence (reached only when all held)


def test_capbank_deck_is_its_table(tmp_path, monkeypatch):
    from nested_ratio.prims.capbank import capacitance as cap
    t = _toml("prims/capbank/bench.toml")["cap"]
    rec = _record(monkeypatch, cap)
    net = tmp_path / "bank.cap.spice"
    net.write_text(".subckt bank top_a bot_a dummy\nC1 top_a bot_a 1p\nC2 bot_a VSUBS 10f\n.ends\n")
    with pytest.raises(Recorder.Recorded):
        cap.cap_matrix(net, "bank", tmp_path / "bench")
    deck, folder, _ = rec.runs[-1]
    assert mismatches(read_deck(deck, folder), {"corner": t["corner"], "rc": t["rc"], "temp": t["temp_c"],
                                                "ac": t["f_hz"]}) == []
    record_check("bench_spec_values:capbank", True)   # the run's evidence (reached only when all held)


def test_unit_figure_decks_are_their_table(tmp_path, monkeypatch):
    from nested_ratio.kit import unit_figures as uf
    t = _toml("kit/unit_figures.toml")
    design = _toml("blocks/rsc/design.toml")
    rec = _record(monkeypatch, uf)
    corners = tuple(design["switch"]["corners"])
    uf.measure(tmp_path / "mos", corners, ("nfet_01v8", "pfet_01v8"), design["switch"]["drive_vgs"])
    seen = set()
    for deck, folder, _ in rec.runs:
        got = read_deck(deck, folder)
        want = {"rc": t["switch"]["rc"], "temp": t["switch"]["temp_c"],
                "V.vrg_nfet_01v8": design["switch"]["drive_vgs"], "V.vrg_pfet_01v8": -design["switch"]["drive_vgs"],
                "V.vrd_nfet_01v8": uf.VDS_PROBE, "V.vrd_pfet_01v8": -uf.VDS_PROBE}
        assert mismatches(got, want) == []
        seen.add(got["corner"])
    assert seen == set(corners)
    rec.runs.clear()
    uf.measure_mim(tmp_path / "mim", uf.MIM_CORNERS, 30.0, 30.0)
    got = [read_deck(deck, folder) for deck, folder, _ in rec.runs]
    for g in got:
        assert mismatches(g, {"corner": t["mim"]["corner"], "temp": t["mim"]["temp_c"]}) == []
    assert sorted(g["rc"] for g in got) == sorted(t["mim"]["rc_corners"]) == sorted(uf.MIM_CORNERS)
    record_check("bench_spec_values:unit_figures", True)   # the run's evidence (reached only when all held)


# --------------------------------------------------------------------------------------------- limits


def _synthetic_runs(spec, value_for) -> list[dict]:
    runs = []
    for row in spec.rows:
        for c, rc, t in row_conditions(spec, row):
            for k in spec.bench["netlists"]:
                bench_kind = "mc" if row.bench == "mc" else "tran"
                r = next((x for x in runs if (x["netlist"], x["corner"], x["rc"], x["temp"], x["bench"])
                          == (k, c, rc, t, bench_kind)), None)
                if r is None:
                    r = {"netlist": k, "corner": c, "rc": rc, "temp": t, "bench": bench_kind,
                         "figures": {}, "numpy": {}}
                    runs.append(r)
                r["figures"][row.name] = r["numpy"][row.name] = value_for(row)
    return runs


@pytest.mark.parametrize("block", BLOCKS)
def test_gate_holds_the_tables_limits_at_every_condition(block):
    """The limits the gate holds are the spec table's own (read here from the TOML file): every row
    at its limit at every condition passes, and one row one step past at one condition fails."""
    spec = load(block)
    raw = {r["name"]: r for r in tomllib.loads(spec.path.read_text())["row"]}
    cells = [r for r in spec.rows if r.kind == "cell"]
    for r in cells:
        assert (r.min, r.max) == (raw[r.name].get("min"), raw[r.name].get("max")), r.name

    def at(row):
        return raw[row.name]["min"] if raw[row.name].get("min") is not None else raw[row.name]["max"]

    assert gate(spec, _synthetic_runs(spec, at)).ok
    for row in cells:
        for side in ("min", "max"):
            lim = raw[row.name].get(side)
            if lim is None:
                continue
            past = lim - max(abs(lim) * 1e-6, 1e-15) if side == "min" else lim + max(abs(lim) * 1e-6, 1e-15)
            runs = _synthetic_runs(spec, at)
            c, rc, t = row_conditions(spec, row)[-1]
            hit = next(x for x in runs if (x["netlist"], x["corner"], x["rc"], x["temp"]) ==
                       (spec.bench["gated_netlist"], c, rc, t) and row.name in x["figures"])
            hit["figures"][row.name] = hit["numpy"][row.name] = past
            v = gate(spec, runs)
            assert not v.ok and any(f"MISS {row.name} {c} {rc} {t:g}C" in d for d in v.details), (row.name, side)
    record_check(f"bench_spec_values:gate_limits:{block}", True)


def test_primitive_gates_hold_their_tables_limits():
    """Each primitive bench's gate at its table's limit passes and one step past fails."""
    from nested_ratio.prims.capbank.capacitance import ratio_gate
    from nested_ratio.prims.ladder import bench as lb
    from nested_ratio.prims.matched import mc
    lad = {r["name"]: r for r in _toml("prims/ladder/limits.toml")["limit"]}
    lim = lad["tap_ratio_error"]
    assert lb.gate_ratio(0.5 * (1 + lim["max"] / 100), 0.5)[0] and lb.gate_ratio(0.5 * (1 + lim["min"] / 100), 0.5)[0]
    assert not lb.gate_ratio(0.5 * (1 + lim["max"] / 100 * 1.0001), 0.5)[0]
    assert not lb.gate_ratio(0.5 * (1 + lim["min"] / 100 * 1.0001), 0.5)[0]
    p = lad["power"]["max"]
    assert lb.gate_power(p)[0] and not lb.gate_power(p * 1.0001)[0]
    cb = {r["name"]: r for r in _toml("prims/capbank/limits.toml")["limit"]}["ratio_error"]["max"]
    assert ratio_gate({"a": 1.0, "b": 1 + cb / 100})[0]
    assert not ratio_gate({"a": 1.0, "b": 1 + cb / 100 * 1.0001})[0]
    mt = _toml("prims/matched/bench.toml")["limits"]
    hi = mt["pelgrom_max"]
    assert mc.gate_pelgrom(hi, 1.0, 200)[0] and not mc.gate_pelgrom(hi * 1.0001, 1.0, 200)[0]
    low = 1 - mt["sampling_sigmas"] / math.sqrt(2 * 199)
    assert mc.gate_pelgrom(low, 1.0, 200)[0] and not mc.gate_pelgrom(low * 0.9999, 1.0, 200)[0]
    record_check("bench_spec_values:primitive_gates", True)   # the run's evidence (reached only when all held)
