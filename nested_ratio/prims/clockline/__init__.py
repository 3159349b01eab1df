"""The shielded clock line: a clock net routed along a Manhattan path on one metal, a grounded shield
line on each side on the same metal, a grounded strip on the metal below under all three, the shields
tied to the strip every `tie_pitch`; and the library's shield rule (shield.py), which every layout
goes through.

    >>> from nested_ratio.prims.clockline import clockline
    >>> c = clockline(path=((0, 0), (40, 0), (40, 30)), metal="met2")

Ports: `clk vss` (the names given as clock and ground; they must follow the rule's naming
convention, shield.CLOCK_NAME / GROUND_NAME, or the rule would not see the line). The clock's pin is
at both ends of the route (one net), the ground pin on a shield at the start. No devices.
"""
from __future__ import annotations

from pathlib import Path

from ...errors import NestedError
from ...kit.layers import CUT, CUT_SPACE
from ..component import Component, Pin
from .layout import (BELOW, METAL_RULES, NM, TIE_CUT, TIE_ENC_ACROSS, Faults, draw, nm, parse_path)
from .shield import CLOCK_NAME, GROUND_NAME, is_clock, is_ground, measure, shield_problems, shield_reach_um, \
    unshielded_max_um

DEFAULT_PATH = ((0, 0), (40, 0), (40, 30))


def _grid(what: str, v, step_nm: int = 5) -> int:
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise NestedError(f"clockline {what} must be a number in um, got {v!r}") from None
    n = round(x * NM)
    if abs(x * NM - n) > 1e-6 or n % step_nm:
        raise NestedError(f"clockline {what} {x:g} um is off the {step_nm} nm grid"
                          + (" (the wire is centred on the path, so its half width must be on the 5 nm grid)"
                             if step_nm == 10 else ""))
    return n


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def clockline(path=DEFAULT_PATH, metal: str = "met2", width: float = 0.4, space: float = 0.3,
              shield_width: float | None = None, tie_pitch: float = 5.0, clock: str = "clk", ground: str = "vss", *,
              faults: Faults | None = None, workdir: Path | None = None) -> Component:
    """A clock line along `path` (points in um) on `metal` (met2, met3 or met4): the clock `width`
    wide, shields `shield_width` wide at `space` from it on both sides, a strip on the metal below,
    shield-to-strip ties every `tie_pitch`. `workdir` is unused (no device cells). shield_width None:
    the narrowest shield that holds its tie via on that metal (0.26 um on met2, 0.33 um on met3 and met4)."""
    f = faults or Faults()
    if metal not in BELOW:
        raise NestedError(f"clockline metal must be one of {', '.join(BELOW)} (shields beside it, a strip on "
                          f"the metal below), got {metal!r}")
    if not isinstance(clock, str) or not is_clock(clock):
        raise NestedError(f"clock net name {clock!r} does not follow the clock naming convention "
                          f"{CLOCK_NAME.pattern} (the shield rule finds clocks by it)")
    if not isinstance(ground, str) or not is_ground(ground):
        raise NestedError(f"ground net name {ground!r} does not follow the ground naming convention "
                          f"{GROUND_NAME.pattern} (the shield rule finds ground by it)")
    pts = parse_path(path)
    rule, below_rule = METAL_RULES[metal], METAL_RULES[BELOW[metal]]
    w = _grid("width", width, 10)
    s = _grid("space", space)
    pitch = _grid("tie_pitch", tie_pitch)
    cut = TIE_CUT[metal]
    cut_nm, cut_space = nm(CUT[cut][0]), nm(CUT_SPACE[cut])
    sw_min = max(rule.width, cut_nm + 2 * TIE_ENC_ACROSS[cut])
    sw = sw_min if shield_width is None else _grid("shield_width", shield_width)
    if w < rule.width:
        raise NestedError(f"clockline width {w / NM:g} um is below {metal}'s minimum width {rule.width / NM:g} um")
    if s < rule.space:
        raise NestedError(f"clockline space {s / NM:g} um is below {metal}'s minimum spacing {rule.space / NM:g} um")
    reach = nm(shield_reach_um())
    if s > reach:
        raise NestedError(f"clockline space {s / NM:g} um is beyond the shield rule's reach {reach / NM:g} um "
                          f"(limits.toml shield_reach): a shield that far does not count")
    if (sw - cut_nm) // 2 // 5 * 5 < TIE_ENC_ACROSS[cut] or sw < rule.width:
        raise NestedError(f"clockline shield_width {sw / NM:g} um cannot hold a tie {cut} ({cut_nm / NM:g} um) with "
                          f"its enclosure: at least {sw_min / NM:g} um")
    if pitch < cut_nm + cut_space:
        raise NestedError(f"clockline tie_pitch {pitch / NM:g} um cannot hold one {cut} a tie: at least "
                          f"{(cut_nm + cut_space) / NM:g} um ({cut} size plus spacing)")
    h = w // 2 + s + sw
    seg_min = 2 * h + max(rule.space, below_rule.wide_space)
    for k, (p, q) in enumerate(zip(pts, pts[1:])):
        seg = abs(q[0] - p[0]) + abs(q[1] - p[1])
        if seg < seg_min:
            raise NestedError(
                f"clockline path segment {k} ({p[0] / NM:g}, {p[1] / NM:g}) -> ({q[0] / NM:g}, {q[1] / NM:g}) is "
                f"{seg / NM:g} um long, too short for the shields and the strip at a bend: at least "
                f"{seg_min / NM:g} um (the band's width {2 * h / NM:g} um and the spacing of a notch)")
    bends = len(pts) - 2
    route = sum(abs(q[0] - p[0]) + abs(q[1] - p[1]) for p, q in zip(pts, pts[1:]))
    name = (f"clockline_{metal}_w{_tag(w / NM)}_s{_tag(s / NM)}_sh{_tag(sw / NM)}_len{_tag(route / NM)}"
            f"_b{bends}")
    d = draw(name, pts, metal, w, s, sw, pitch, clock, ground, f)
    info = {"kind": "clockline",
            "summary": (f"{clock} on {metal}, {w / NM:g} um wide, along {route / NM:g} um with {bends} bend(s); "
                        f"{ground} shields {sw / NM:g} um wide at {s / NM:g} um both sides, {ground} strip on "
                        f"{BELOW[metal]} below, {d.ties} tie {cut}s"),
            "path_um": [[x / NM, y / NM] for x, y in d.points_nm],
            "metal": metal, "strip_metal": BELOW[metal], "clock": clock, "ground": ground,
            "width_um": w / NM, "space_um": s / NM, "shield_width_um": sw / NM, "strip_width_um": 2 * h / NM,
            "tie_pitch_um": pitch / NM, "ties": d.ties, "route_length_um": route / NM, "bends": bends,
            "unshielded_max_um": unshielded_max_um(), "shield_reach_um": shield_reach_um()}
    if f.label() != "none":
        info["faults"] = f.label()
    pins = {}
    for net, boxes in d.pins.items():
        pins[net] = Pin(net, boxes[0][0], boxes[0][1])
        for k, (m, b) in enumerate(boxes[1:], 1):
            pins[f"{net}#{k}"] = Pin(net, m, b)
    return Component(name, d.layout, d.cell, ports=[clock, ground], pins=pins, devices=[], info=info)


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    return {"kind": "clockline", "clock": c.info["clock"], "ground": c.info["ground"],
            "route_length_um": c.info["route_length_um"]}


def geometry_rule(layout, cell, expect: dict):
    """The line's own check, beside the shield rule every layout gets: the rule must have found this
    line's clock (a clock label lost would make the rule pass on nothing), with its ground, along the
    whole route asked for (to the nm)."""
    m = measure(layout, cell)
    problems = []
    if m is None or expect["clock"] not in m["clock_names"]:
        return {}, [f"the shield rule found no clock net {expect['clock']!r} in the layout"]
    if expect["ground"] not in m["ground_names"]:
        problems.append(f"the shield rule found no ground net {expect['ground']!r} in the layout")
    measured = m["route_length_nm"] * m["dbu"]
    if abs(measured - expect["route_length_um"]) > m["dbu"] / 2:
        problems.append(f"the clock's shielded route measures {measured:.3f} um, the request's path "
                        f"{expect['route_length_um']:.3f} um")
    return {"clockline": {"clock_net": expect["clock"], "route_length_um": round(measured, 4),
                          "route_length_asked_um": expect["route_length_um"]}}, problems


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """None: the line has no figure beyond its geometry that an independent check could hold
    (its extracted capacitance is not reported)."""
    return []


__all__ = ["clockline", "Faults", "shield_problems", "measure", "geometry_expect", "geometry_rule",
           "extra_steps"]
