"""milestone.md is rendered from `nested size rsc`'s own results (blocks/rsc/milestone.py fills
milestone.md.j2 from sizing.size()): the committed file must equal the rendering from this session's
sized converter, so a figure that drifts, or a sentence that says what the code does not compute,
fails here. The two sentences the review caught are checked against the table by brute force."""
from __future__ import annotations

import copy
import difflib

import pytest

from nested_ratio.blocks.rsc import milestone as M
from nested_ratio.blocks.rsc import sizing as S


@pytest.fixture(scope="module")
def paper():
    return S.paper_case()


@pytest.fixture(scope="module")
def rendered(rsc_sized, paper):
    return M.render(rsc_sized, paper)


def test_committed_milestone_is_the_rendering(rendered):
    committed = M.OUT.read_text()
    diff = "\n".join(difflib.unified_diff(committed.splitlines(), rendered.splitlines(), "milestone.md (committed)",
                                          "milestone.md (rendered)", n=0, lineterm=""))
    from conftest import record_check
    record_check("milestone_is_the_sizing", committed == rendered, why="" if committed == rendered else "stale")
    assert committed == rendered, ("milestone.md differs from its rendering; run `python -m "
                                   "nested_ratio.blocks.rsc.milestone` after editing milestone.md.j2\n" + diff)


def test_top_state_sentence_is_the_tables_high_case(rsc_sized, rendered):
    """'The top state gives X V at VIN,min and IL,max in the high-R_S case': X from the top state's
    CR and high-case R_S (Eq. 1), not another state's or case's."""
    ld, top = rsc_sized.load, rsc_sized.states[-1]
    v = float(top.cr) * ld.vin_min - top.r_s("high") * ld.il_max
    assert (f"The top state ({top.cr}) gives {v:.3f} V at {ld.vin_min:g} V and {ld.il_max * 1e6:g} uA in the "
            "high-R_S case") in rendered
    # the figure the review found (state 13 at the nominal case) is another one
    other = rsc_sized.states[-2].vout(ld.vin_min, ld.il_max, "nom")
    assert f"{other:.3f}" != f"{v:.3f}"


def test_step_range_sentence_spans_every_case(rsc_sized, paper, rendered):
    """'Every step lies between X and Y mV at all four corners in every case': X and Y over all three
    cases, by brute force; the nominal case alone gives a narrower range."""
    ld, st = rsc_sized.load, rsc_sized.states
    steps = {k: [b.vout(v, i, k) - a.vout(v, i, k) for a, b in zip(st, st[1:]) for v, i in ld.corners]
             for k in S.CASES}
    lo, hi = min(map(min, steps.values())), max(map(max, steps.values()))
    assert f"Every step lies between {lo * 1e3:.1f} mV and {hi * 1e3:.0f} mV at all four corners in every case" in rendered
    assert (min(steps["nom"]), max(steps["nom"])) != (lo, hi)
    # `nested size` prints the same range
    assert f"over the three cases {lo * 1e3:.1f}..{hi * 1e3:.1f} mV" in "\n".join(S.report(rsc_sized, paper))


def test_a_drifted_figure_changes_the_rendering(rsc_sized, paper, rendered):
    """A state's high-case R_S moved by 5 %, or the nominal MiM C by 1 %, shows in the text."""
    sz = copy.deepcopy(rsc_sized)
    ssl, fsl = sz.states[-1].r["high"]
    sz.states[-1].r["high"] = (ssl * 1.05, fsl * 1.05)
    assert M.render(sz, paper) != rendered
    sz = copy.deepcopy(rsc_sized)
    sz.c_tot["nom"] *= 1.01
    assert M.render(sz, paper) != rendered


def test_rounding_as_the_text_prints():
    assert [M.sig(x, n) for x, n in ((135.7, 2), (2.0647, 3), (18.96, 3), (370.2, 3), (9.96, 2), (1.0, 2))] == [
        "140", "2.06", "19.0", "370", "10", "1.0"]


def test_command_checks_and_writes(rsc_sized, rendered, tmp_path, monkeypatch):
    """`python -m nested_ratio.blocks.rsc.milestone --check` exits 0 on the rendering and 1 on a stale
    file, writing nothing; without --check it writes the rendering (device figures: the session's)."""
    monkeypatch.setattr(M, "sized", lambda rundir: rsc_sized)
    out = tmp_path / "milestone.md"
    monkeypatch.setattr(M, "OUT", out)
    out.write_text(rendered)
    assert M.main(["--check"]) == 0
    out.write_text(rendered.replace("confirmed", "confirmd", 1))
    assert M.main(["--check"]) == 1 and out.read_text() != rendered
    assert M.main([]) == 0 and out.read_text() == rendered
