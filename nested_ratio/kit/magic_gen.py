"""Kit devices from Magic's own sky130 generators, run as batch Tcl."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from ..errors import FlowStepFailed, NestedError
from . import get_kit, require_tool
from .tool import run_tool
from .devices import check_size, device

TCL = Path(__file__).with_name("tcl") / "gen_device.tcl"


def _tcl_dict(params: dict) -> str:
    return " ".join(f"{k} {v}" for k, v in params.items())


def generate(name: str, params: dict, out_gds: Path, cell: str, kit: str | None = None) -> Path:
    """Draw kit device `name` (e.g. nfet_01v8) with `params` into `out_gds` as cell `cell`.

    Sizes are checked before Magic runs; the GDS appears only when Magic finished cleanly.
    """
    k = get_kit(kit)
    d = device(name)
    if d.kind in ("mos", "mim"):
        # Magic's w is one finger's width: the device's W is w x nf
        nf = int(params.get("nf", 1))
        check_size(name, float(params["w"]) * nf, float(params["l"]), nf)
    elif d.kind == "res":
        # the resistor generator takes l (and nx, m, guard ...); its width is the name's
        if "l" not in params:
            raise NestedError(f"{name}: the resistor length l (um) must be given")
        check_size(name, float(params.get("w", d.wmin)), float(params["l"]))
    magic = require_tool("magic")
    out_gds = Path(out_gds).resolve()
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="magicgen_") as tmp:
        tmp_gds = Path(tmp) / f"{cell}.gds"
        script = Path(tmp) / "run.tcl"
        script.write_text(
            f"set dev {d.model}\nset params {{{_tcl_dict(params)}}}\nset cell {cell}\n"
            f"set out {tmp_gds}\nsource {TCL}\n")
        proc = run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(k.magicrc), str(script)], tmp, short=True)
        log = proc.out + proc.err
        if "NESTED_DONE" not in log or not tmp_gds.is_file():
            err = [ln for ln in log.splitlines() if "NESTED_ERROR" in ln or "rror" in ln]
            raise FlowStepFailed(f"Magic generator for {name} {params} failed: {' | '.join(err[-3:]) or log[-400:]}")
        drawn = next((ln for ln in log.splitlines() if ln.startswith("NESTED_PARAMS")), "")
        _refuse_clamp(name, params, drawn)
        os.replace(tmp_gds, out_gds)
    return out_gds


def _refuse_clamp(name: str, asked: dict, drawn_line: str) -> None:
    """The generator clamps silently; a device drawn other than asked is an error."""
    toks = drawn_line.split()[1:]
    drawn = dict(zip(toks[0::2], toks[1::2]))
    for key in ("w", "l", "nf", "nx", "ny"):
        if key in asked and key in drawn:
            try:
                if abs(float(drawn[key]) - float(asked[key])) > 1e-6:
                    raise FlowStepFailed(
                        f"Magic's generator drew {name} with {key}={drawn[key]} instead of {asked[key]}")
            except ValueError:
                pass
