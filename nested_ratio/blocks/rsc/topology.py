"""The three-stage recursive SC converter as a switch network, and its charge flow in exact fractions.

Reading of "A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85% System Peak
Power Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020), Sec. II.B-C and Fig. 4 (the Fig. 3
table itself is not in the text copy):
- stage 1 sits between VIN and GND and makes node A;
- stage 2 sits between VIN (top) and A (bottom) and makes node mid;
- the bridge puts mid on the top or the bottom of stage 3, whose output is VOUT;
- stage 3's other terminal is a rail ("series": GND under a bridged top, VIN over a bridged bottom,
  the classic recursive chain) or node A ("parallel": Fig. 4, where stages 2 and 3 both hang on A).

Every stage is the same cell (the paper sizes all stages alike): two flying caps (c1, c2, half the
stage's capacitance each) and nine switch positions, which give the three ratios of the brief:
  2:1  M = (T+B)/2   both caps in parallel, T->M in phase 1 and M->B in phase 2   (8 switches)
  3:1  M = (T+2B)/3  caps in series T->M in phase 1, in parallel M->B in phase 2  (7 switches)
  3:2  M = (2T+B)/3  caps in parallel T->M in phase 1, in series M->B in phase 2  (7 switches)
Stage 3's terminals reach mid, A and the rails through six static positions (on for a whole state).

Charge flow (Sec. II.C, Seeman's method): per period one unit delivers q_out = 1 to VOUT. Every cap
gains a_c in phase 1 and gives it back in phase 2; KCL holds per phase at every cap terminal and
static-switch node, and over the period at the DC nodes A and mid (the other units, in the opposite
phase, hold them: Sec. II.C). Where KCL leaves a split open (two caps of a 2:1 stage in parallel), the
minimum-dissipation solution is taken, which is what KVL gives for equal branches. All in Fractions.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from fractions import Fraction as F
from functools import cached_property, lru_cache

from ...errors import NestedError

# one stage cell: position -> (terminal a, terminal b); T/B/M are the stage's top, bottom and output
CELL_SWITCHES = {
    "t1": ("T", "c1t"), "t2": ("T", "c2t"),
    "m1t": ("c1t", "M"), "m2t": ("c2t", "M"),
    "m1b": ("c1b", "M"), "m2b": ("c2b", "M"),
    "b1": ("c1b", "B"), "b2": ("c2b", "B"),
    "x": ("c1b", "c2t"),
}
CELL_CAPS = {"c1": ("c1t", "c1b"), "c2": ("c2t", "c2b")}
CAP_SHARE = F(1, 2)  # each cap is half of its stage's capacitance

# mode -> (positions on in phase 1, positions on in phase 2, (weight of T, weight of B) in M)
MODES = {
    "2:1": ({"t1", "t2", "m1b", "m2b"}, {"m1t", "m2t", "b1", "b2"}, (F(1, 2), F(1, 2))),
    "3:1": ({"t1", "x", "m2b"}, {"m1t", "m2t", "b1", "b2"}, (F(1, 3), F(2, 3))),
    "3:2": ({"t1", "t2", "m1b", "m2b"}, {"m1t", "x", "b2"}, (F(2, 3), F(1, 3))),
}
# cap voltage as a fraction of (T - B) in each mode (no load)
CAP_FRACTION = {"2:1": F(1, 2), "3:1": F(1, 3), "3:2": F(1, 3)}

# stage 3's static positions: name -> (stage-3 terminal, node it reaches)
STATIC_SWITCHES = {
    "mid_t3": ("T3", "mid"), "mid_b3": ("B3", "mid"),
    "vin_t3": ("T3", "vin"), "gnd_b3": ("B3", "gnd"),
    "a_t3": ("T3", "a"), "a_b3": ("B3", "a"),
}
DC_NODES = ("vin", "gnd", "a", "mid", "out")

# the configuration spaces: the paper's Fig. 3 (what its text allows) and this design's cell
SPACES = {
    "paper": (("2:1", "3:2"), ("2:1", "3:1"), ("2:1", "3:1")),
    "cell": (tuple(MODES),) * 3,
}
BRIDGES = ("top", "bottom")
SPS = ("series", "parallel")


@dataclass(frozen=True)
class Config:
    """One configuration: the three stage modes, the bridge, series or parallel use."""
    s1: str
    s2: str
    s3: str
    bridge: str
    sp: str

    @property
    def modes(self) -> tuple[str, str, str]:
        return (self.s1, self.s2, self.s3)

    @property
    def name(self) -> str:
        return f"{self.s1}/{self.s2}/{self.s3} {self.bridge[0]}{self.sp[0]}"

    def in_space(self, space: str) -> bool:
        return all(m in allowed for m, allowed in zip(self.modes, SPACES[space]))

    @property
    def static_on(self) -> tuple[str, str]:
        """The two static positions this configuration closes (stage 3's top and bottom)."""
        if self.bridge == "top":
            return ("mid_t3", "gnd_b3" if self.sp == "series" else "a_b3")
        return ("mid_b3", "vin_t3" if self.sp == "series" else "a_t3")

    def stage_terminals(self) -> list[tuple[str, str, str]]:
        """(T, B, M) node of each stage."""
        return [("vin", "gnd", "a"), ("vin", "a", "mid"), ("T3", "B3", "out")]

    # -- no-load voltages, as fractions of VIN ----------------------------------------------
    @cached_property
    def dc(self) -> dict[str, F]:
        v = {"vin": F(1), "gnd": F(0)}
        for (t, b, m), mode in zip(self.stage_terminals(), self.modes):
            if t == "T3":
                for s in self.static_on:
                    term, node = STATIC_SWITCHES[s]
                    v[term] = v[node]
            wt, wb = MODES[mode][2]
            v[m] = wt * v[t] + wb * v[b]
        return v

    @property
    def cr(self) -> F:
        return self.dc["out"]

    def node_voltages(self, phase: int) -> dict[str, F]:
        """No-load voltage of every node (DC, stage terminals, cap plates) in phase 1 or 2."""
        return dict(_node_voltages(self, phase))

    def _node_voltages(self, phase: int) -> dict[str, F]:
        v = dict(self.dc)
        for i, ((t, b, m), mode) in enumerate(zip(self.stage_terminals(), self.modes), 1):
            on = MODES[mode][phase - 1]
            local = {"T": v[t], "B": v[b], "M": v[m]}
            vc = CAP_FRACTION[mode] * (v[t] - v[b])
            # walk from the stage terminals through closed switches and across the caps
            for _ in range(4):
                for sw in on:
                    a, bb = CELL_SWITCHES[sw]
                    if a in local and bb not in local:
                        local[bb] = local[a]
                    elif bb in local and a not in local:
                        local[a] = local[bb]
                for top, bot in CELL_CAPS.values():
                    if top in local and bot not in local:
                        local[bot] = local[top] - vc
                    elif bot in local and top not in local:
                        local[top] = local[bot] + vc
            missing = [n for c in CELL_CAPS.values() for n in c if n not in local]
            if missing:
                raise NestedError(f"{self.name}: stage {i} leaves {missing} floating in phase {phase}")
            for n in ("c1t", "c1b", "c2t", "c2b"):
                v[f"s{i}.{n}"] = local[n]
        return v


@lru_cache(maxsize=None)
def _node_voltages(cfg: Config, phase: int) -> dict[str, F]:
    # exact fractions are slow and the state list asks for every configuration many times
    return cfg._node_voltages(phase)


def enumerate_configs(space: str = "paper") -> list[Config]:
    """Every configuration of a space, in a fixed order."""
    if space not in SPACES:
        raise NestedError(f"unknown configuration space '{space}'; known: {', '.join(SPACES)}")
    m1, m2, m3 = SPACES[space]
    return [Config(a, b, c, br, sp) for a, b, c, br, sp in itertools.product(m1, m2, m3, BRIDGES, SPS)]


# ---------------------------------------------------------------------------------------------
# the switch network of one unit


@dataclass(frozen=True)
class Switch:
    name: str            # s<stage>.<position> or a static position name
    a: str
    b: str
    phases: tuple        # phases it is on in: (1,), (2,) or (1, 2) for a static switch


@dataclass(frozen=True)
class Cap:
    name: str            # s<stage>.c1 / s<stage>.c2
    top: str
    bot: str
    share: F             # fraction of the converter's total flying capacitance


def network(cfg: Config) -> tuple[list[Cap], list[Switch]]:
    """The caps and the operated switches of one unit in configuration `cfg` (node names global)."""
    caps, sws = [], []
    for i, ((t, b, m), mode) in enumerate(zip(cfg.stage_terminals(), cfg.modes), 1):
        glob = {"T": t, "B": b, "M": m, **{n: f"s{i}.{n}" for n in ("c1t", "c1b", "c2t", "c2b")}}
        for cname, (top, bot) in CELL_CAPS.items():
            caps.append(Cap(f"s{i}.{cname}", glob[top], glob[bot], CAP_SHARE / 3))
        p1, p2, _ = MODES[mode]
        for pos, (a, bb) in CELL_SWITCHES.items():
            ph = tuple(k for k, on in ((1, pos in p1), (2, pos in p2)) if on)
            if ph:
                sws.append(Switch(f"s{i}.{pos}", glob[a], glob[bb], ph))
    for s in cfg.static_on:
        a, bb = STATIC_SWITCHES[s]
        sws.append(Switch(s, a, bb, (1, 2)))
    return caps, sws


@dataclass(frozen=True)
class ChargeFlow:
    """Charge multipliers of one configuration, per unit of output charge per period."""
    config: Config
    a_c: dict            # cap name -> charge it moves per phase (physical caps)
    a_c_share: dict      # cap name -> its fraction of the total flying capacitance
    a_s: dict            # (switch name, phase) -> charge through it in that phase
    static: tuple        # names of the static switches among a_s
    elements: list       # caps merged where they are in parallel in both phases: (names, a_c, share)

    @cached_property
    def rho_norm(self) -> F:
        """sum a_c^2 / C_i with C in units of the total flying capacitance: R_SSL = rho_norm/(f C_tot)."""
        return sum((q * q / self.a_c_share[c] for c, q in self.a_c.items()), F(0))

    @cached_property
    def k_fsl(self) -> F:
        """Eq. 8 with one R_on for every position: R_FSL = k_fsl * R_on (2 a^2 a phase a switch)."""
        return sum((2 * q * q for q in self.a_s.values()), F(0))

    @property
    def n_switching(self) -> int:
        """Switches that toggle every period (Eq. 15's n); static positions do not."""
        return len({s for s, _ in self.a_s if s not in self.static})

    @property
    def a_c_vector(self) -> list[F]:
        """The paper's a_c (Eqs. 9-10): one entry per flying-cap element, stage by stage."""
        return [q for _, q, _ in self.elements]

    @property
    def input_charge(self) -> F:
        return self.config.cr  # lossless: q_in * VIN = q_out * VOUT


def charge_flow(cfg: Config) -> ChargeFlow:
    """The configuration's charge multipliers (exact; computed once a configuration: see _charge_flow)."""
    return _charge_flow(cfg)


@lru_cache(maxsize=None)
def _charge_flow(cfg: Config) -> ChargeFlow:
    caps, sws = network(cfg)
    var = [("cap", c.name) for c in caps] + [("sw", s.name, k) for s in sws for k in s.phases]
    idx = {v: i for i, v in enumerate(var)}
    rows, rhs = [], []

    def row():
        return [F(0)] * len(var)

    internal = {n for c in caps for n in (c.top, c.bot)} | {"T3", "B3"}
    for k in (1, 2):
        sign = 1 if k == 1 else -1          # charge into a top plate: +a_c in phase 1, -a_c in 2
        for n in sorted(internal):
            r = row()
            for c in caps:
                if c.top == n:
                    r[idx[("cap", c.name)]] -= sign
                if c.bot == n:
                    r[idx[("cap", c.name)]] += sign
            for s in sws:
                if k in s.phases:
                    if s.b == n:
                        r[idx[("sw", s.name, k)]] += 1   # switch charge flows a -> b
                    if s.a == n:
                        r[idx[("sw", s.name, k)]] -= 1
            rows.append(r)
            rhs.append(F(0))
    for n, net in (("a", F(0)), ("mid", F(0)), ("out", F(1))):
        r = row()
        for s in sws:
            for k in s.phases:
                if s.b == n:
                    r[idx[("sw", s.name, k)]] += 1
                if s.a == n:
                    r[idx[("sw", s.name, k)]] -= 1
        rows.append(r)
        rhs.append(net)
    # minimum dissipation: caps weigh 1/C (SSL), switches weigh R_on = 1 (FSL); equal branches
    # split equally under either, which is all the freedom KCL leaves in this cell
    weight = [1 / c.share for c in caps] + [F(1)] * (len(var) - len(caps))
    x = min_weighted_norm(rows, rhs, weight)
    a_c = {c.name: abs(x[idx[("cap", c.name)]]) for c in caps}
    a_s = {(s.name, k): abs(x[idx[("sw", s.name, k)]]) for s in sws for k in s.phases}
    share = {c.name: c.share for c in caps}
    return ChargeFlow(cfg, a_c, share, a_s, tuple(cfg.static_on), _merge_parallel(cfg, caps, a_c))


def _merge_parallel(cfg: Config, caps: list[Cap], a_c: dict) -> list:
    """Caps whose plates meet the same nodes in both phases act as one element (2:1 stages)."""
    v1, v2 = cfg.node_voltages(1), cfg.node_voltages(2)
    out = []
    for i, mode in enumerate(cfg.modes, 1):
        pair = [c for c in caps if c.name.startswith(f"s{i}.")]
        if mode == "2:1":
            # both caps of a 2:1 stage see the same plate voltages in each phase: one element
            assert all(v[pair[0].top] == v[pair[1].top] and v[pair[0].bot] == v[pair[1].bot]
                       for v in (v1, v2)), f"{cfg.name}: stage {i} caps are not in parallel"
            out.append(([c.name for c in pair], sum(a_c[c.name] for c in pair), sum(c.share for c in pair)))
        else:
            out.extend(([c.name], a_c[c.name], c.share) for c in pair)
    return out


# ---------------------------------------------------------------------------------------------
# exact linear algebra (sparse rows: the KCL matrix is mostly zeros, and Fractions are slow)


def _rref(rows: list[dict], ncol: int) -> tuple[list[dict], list[int]]:
    """Reduced row echelon form of sparse rows {column: Fraction}; column `ncol` is the right side."""
    rows = [dict(r) for r in rows]
    done, pivots = [], []
    for c in range(ncol + 1):
        p = next((r for r in rows if r.get(c, 0) != 0), None)
        if p is None:
            continue
        rows.remove(p)
        pv = p[c]
        p = {k: v / pv for k, v in p.items()}
        for r in rows + done:
            f = r.get(c, 0)
            if f != 0:
                for k, v in p.items():
                    nv = r.get(k, 0) - f * v
                    if nv == 0:
                        r.pop(k, None)
                    else:
                        r[k] = nv
        done.append(p)
        pivots.append(c)
    return done, pivots


def solve_exact(a: list[list[F]], b: list[F]) -> list[F]:
    """The unique solution of a square, non-singular system."""
    n = len(a)
    rows = [{k: F(v) for k, v in enumerate(r) if v != 0} | ({n: F(rhs)} if rhs != 0 else {})
            for r, rhs in zip(a, b)]
    done, piv = _rref(rows, n)
    if piv != list(range(n)):
        raise NestedError("singular system in the charge-flow solve")
    return [r.get(n, F(0)) for r in done]


def min_weighted_norm(a: list[list[F]], b: list[F], w: list[F]) -> list[F]:
    """argmin sum w_i x_i^2 subject to A x = b (A may have dependent rows; b must be consistent).

    x = x_p + N z over the null space N of A (small here: the parallel splits), z from the normal
    equations (N^T W N) z = -N^T W x_p.
    """
    n = len(w)
    rows = [{k: F(v) for k, v in enumerate(r) if v != 0} | ({n: F(rhs)} if rhs != 0 else {})
            for r, rhs in zip(a, b)]
    done, piv = _rref(rows, n)
    if n in piv:
        raise NestedError("inconsistent charge-flow constraints (the network cannot deliver q_out)")
    free = [c for c in range(n) if c not in piv]
    xp = [F(0)] * n
    for r, c in zip(done, piv):
        xp[c] = r.get(n, F(0))
    basis = []
    for j in free:
        v = [F(0)] * n
        v[j] = F(1)
        for r, c in zip(done, piv):
            v[c] = -r.get(j, F(0))
        basis.append(v)
    if not basis:
        return xp
    g = [[sum((w[k] * u[k] * v[k] for k in range(n) if u[k] and v[k]), F(0)) for v in basis] for u in basis]
    h = [-sum((w[k] * u[k] * xp[k] for k in range(n) if u[k] and xp[k]), F(0)) for u in basis]
    z = solve_exact(g, h)
    return [xp[k] + sum((zi * v[k] for zi, v in zip(z, basis)), F(0)) for k in range(n)]
