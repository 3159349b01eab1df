"""Threshold-voltage mismatch of the kit's MOS devices, read from the kit's own model files.

Nothing here is typed from the kit: the figures are read where the kit installed them.

- `vt_mismatch_coefficient(dev)`: the matching constant A (V*um) of `sw_mm_vth0_<model>` in
  `combined/continuous/models_global.spice`. It is the ONE-device figure, sigma(VT) = A/sqrt(W*L*mult);
  the file's own note says the mismatch between two devices is A * sqrt(2/dimension).
- `vt_sigma_one_device(dev, w, l)`: the kit's one-device sigma(VT) at that size, found by evaluating
  the device subcircuit's `.param` and `delvto` expressions of `combined/continuous/models_fet.spice`
  in Python, with AGAUSS(...) = +-1, mismatch_factor = MC_MM_SWITCH = mult = 1 and every other
  `sw_*` corner/MC parameter 0. For nfet_01v8 the mismatch term sits inside an empirical size factor;
  for pfet_01v8 and the g5v0d10v5 devices it is added outside it.
- `size_factor(dev, w, l)`: that sigma over the plain Pelgrom A/sqrt(W*L).

The expressions are evaluated by a small walker over Python's `ast` that knows numbers, names, + - * /
**, unary signs and the functions sqrt and agauss; anything else is refused.
"""
from __future__ import annotations

import ast
import math
import re
from functools import lru_cache
from pathlib import Path

from ..errors import NestedError
from ..spice import logical_lines
from . import get_kit
from .devices import device

# the kit's switches of a mismatch run (sky130.lib.spice's *_mm sections set them so), and the
# one-unit multiplier: the figure asked for is one device's
_MISMATCH_ON = {"mismatch_factor": 1.0, "mc_mm_switch": 1.0, "mult": 1.0}
# names of corner / process-MC parameters that are 0 for the figure when the files leave them open
_CORNER_NAMES = ("mc_pr_switch", "corner_factor", "process_mc_factor")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ASSIGN = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")


def _continuous(name: str) -> Path:
    p = get_kit().tech / "combined" / "continuous" / name
    if not p.is_file():
        raise NestedError(f"kit model file {p} does not exist: the kit install is not whole")
    return p


def _model(dev: str) -> str:
    d = device(dev)   # NestedError on a device the library does not know
    if d.kind != "mos":
        raise NestedError(f"'{dev}' is not a MOS device: threshold mismatch is defined for MOS only")
    return d.model


@lru_cache(maxsize=None)
def global_params() -> dict[str, float]:
    """Every `name = number` of models_global.spice's `.param` blocks (lower-case names)."""
    out: dict[str, float] = {}
    for line in logical_lines(_continuous("models_global.spice").read_text()):
        if line.lower().startswith(".param"):
            for name, val in _ASSIGN.findall(line[len(".param"):]):
                if re.fullmatch(_NUM, val):
                    out[name.lower()] = float(val)
    return out


def vt_mismatch_coefficient(dev: str) -> float:
    """The kit's matching constant A of VT (V*um) for `dev`: one-device sigma(VT) = A/sqrt(W*L*mult)."""
    key = f"sw_mm_vth0_{_model(dev)}".lower()
    params = global_params()
    if key not in params:
        raise NestedError(f"the kit's models_global.spice has no '{key}' (no VT mismatch for {dev})")
    return params[key]


@lru_cache(maxsize=None)
def _subckt(dev: str) -> tuple[dict[str, str], str]:
    """(the subcircuit's `.param` assignments, its `delvto` expression) from models_fet.spice."""
    model = _model(dev)
    lines = logical_lines(_continuous("models_fet.spice").read_text())
    start = next((i for i, ln in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(model)}\s", ln + " ", re.I)), None)
    if start is None:
        raise NestedError(f"the kit's models_fet.spice has no subcircuit {model}")
    params: dict[str, str] = {}
    delvto = None
    for ln in lines[start + 1:]:
        low = ln.lower()
        if low.startswith(".ends"):
            break
        if low.startswith(".param"):
            for name, val in _ASSIGN.findall(ln[len(".param"):]):
                params[name.lower()] = val
        elif low.startswith("m"):
            for name, val in _ASSIGN.findall(ln):
                if name.lower() == "delvto":
                    delvto = val
    if delvto is None:
        raise NestedError(f"subcircuit {model} of the kit has no delvto expression")
    return params, delvto


def _strip(val: str) -> str:
    v = val.strip()
    if (v.startswith("{") and v.endswith("}")) or (v.startswith("'") and v.endswith("'")):
        v = v[1:-1]
    return v


class _Evaluator:
    """A restricted evaluator of SPICE parameter expressions (case-insensitive names)."""

    def __init__(self, local: dict[str, str], fixed: dict[str, float], glob: dict[str, float],
                 agauss: float):
        self.local, self.fixed, self.glob, self.agauss = local, fixed, glob, agauss
        self.cache: dict[str, float] = {}
        self.busy: set[str] = set()

    def name(self, n: str) -> float:
        n = n.lower()
        if n in self.fixed:
            return self.fixed[n]
        if n in self.cache:
            return self.cache[n]
        if n in self.local:
            if n in self.busy:
                raise NestedError(f"kit parameter '{n}' refers to itself")
            self.busy.add(n)
            v = self.expr(_strip(self.local[n]))
            self.busy.discard(n)
            self.cache[n] = v
            return v
        if n.startswith("sw_mm_"):
            if n in self.glob:
                return self.glob[n]
            raise NestedError(f"kit mismatch constant '{n}' is not in models_global.spice")
        if n.startswith("sw_") or n in _CORNER_NAMES:
            return 0.0   # a corner or process-MC parameter: 0 for the mismatch figure
        raise NestedError(f"kit expression uses '{n}', which the mismatch evaluator does not know")

    def expr(self, text: str) -> float:
        if re.fullmatch(_NUM, text.strip()):
            return float(text)
        try:
            tree = ast.parse(text.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise NestedError(f"kit expression is not one the evaluator reads: {text!r}") from None
        return self._node(tree.body, text)

    def _node(self, node, text: str) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.name(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = self._node(node.operand, text)
            return -v if isinstance(node.op, ast.USub) else v
        if isinstance(node, ast.BinOp):
            a, b = self._node(node.left, text), self._node(node.right, text)
            if isinstance(node.op, ast.Add):
                return a + b
            if isinstance(node.op, ast.Sub):
                return a - b
            if isinstance(node.op, ast.Mult):
                return a * b
            if isinstance(node.op, ast.Div):
                return a / b
            if isinstance(node.op, ast.Pow):
                return a ** b
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            fn = node.func.id.lower()
            args = [self._node(x, text) for x in node.args]
            if fn == "sqrt" and len(args) == 1:
                return math.sqrt(args[0])
            if fn == "agauss" and len(args) == 3:
                return self.agauss   # the normalised draw: the figure is the term's coefficient
        raise NestedError(f"kit expression has a part the evaluator refuses: "
                          f"{ast.unparse(node)!r} in {text!r}")


def _delvto(dev: str, w: float, l: float, agauss: float) -> float:
    local, expr = _subckt(dev)
    fixed = dict(_MISMATCH_ON, w=float(w), l=float(l))
    return _Evaluator(local, fixed, global_params(), agauss).expr(_strip(expr))


def _size(w, l) -> tuple[float, float]:
    for v, what in ((w, "W"), (l, "L")):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise NestedError(f"{what} must be a positive number of um, got {v!r}")
    return float(w), float(l)


def vt_sigma_one_device(dev: str, w: float, l: float) -> float:
    """The kit's one-device sigma(VT) in V of `dev` at W x L (um), mult 1: delvto's coefficient of AGAUSS."""
    w, l = _size(w, l)
    plus, zero, minus = (_delvto(dev, w, l, g) for g in (1.0, 0.0, -1.0))
    sigma = (plus - minus) / 2
    # the mismatch term must enter delvto linearly for its coefficient to be the sigma
    if abs(plus + minus - 2 * zero) > 1e-9 * max(abs(sigma), 1e-30):
        raise NestedError(f"{dev}: the kit's delvto is not linear in its mismatch draw; "
                          "no single sigma(VT) can be read from it")
    return abs(sigma)


def size_factor(dev: str, w: float, l: float) -> float:
    """The kit's sigma(VT) at W x L over the plain Pelgrom A/sqrt(W*L) (1.0 for a pure Pelgrom term)."""
    w, l = _size(w, l)
    return vt_sigma_one_device(dev, w, l) / (vt_mismatch_coefficient(dev) / math.sqrt(w * l))
