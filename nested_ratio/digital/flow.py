"""The digital path on one design, each step in a folder of its own under `out_dir`:

    synth/      Yosys onto the library's cells with the typical corner's Liberty (synth.py)
    rtl/        Icarus on the RTL with the case's vectors (icarus.py)
    xspice/     the mapped netlist in XSPICE, delays from the typical Liberty (xspice.py)
    tran/       the mapped netlist of the cells' subcircuits in ngspice at the typical condition
                (transistor.py); it runs beside the others (two processes at most)
    sta_setup/  OpenSTA at [sdc] setup_corner, sta_hold/ at hold_corner (sta.py), the SDC from sdc.py

The three simulations are compared cycle by cycle on every output, and the STA figures held against
spec.toml's rows.

    >>> r = run(Path("counter4.v"), "counter4", Path("counter4_vectors.toml"), lib_dir, Path("/tmp/run"))
    >>> r.agreement.ok, r.verdict.line()
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..signoff.common import Verdict
from . import config, icarus, liberty, sdc, sta, stimulus, synth, transistor, xspice


@dataclass
class PathRun:
    spec: config.DigitalSpec
    stim: stimulus.Stimulus
    synth: synth.SynthResult
    rtl: icarus.IcarusResult
    xspice: xspice.XspiceResult
    tran: transistor.TranResult
    agreement: stimulus.Agreement
    sdc: Path
    sdc_values: sdc.SdcValues
    setup: sta.StaReport
    hold: sta.StaReport
    verdict: Verdict          # the STA rows (and the registers' checks the Liberty must carry)
    liberty: dict             # "typical" | "setup" | "hold" -> the Liberty file

    @property
    def ok(self) -> bool:
        return self.agreement.ok and self.verdict.ok


def run(verilog: Path, top: str, vectors: Path, lib_dir: Path, out_dir: Path, cells_file: Path | None = None,
        spec: config.DigitalSpec | None = None) -> PathRun:
    spec = spec or config.load()
    out = Path(out_dir).resolve()
    libs = {"typical": sta.liberty_file(lib_dir, spec.typical),
            "setup": sta.liberty_file(lib_dir, spec.setup_corner),
            "hold": sta.liberty_file(lib_dir, spec.hold_corner)}
    stim = stimulus.load(vectors, spec)
    if stim.top and stim.top != top:
        from ..errors import NestedError
        raise NestedError(f"the vectors {vectors} are {stim.top}'s, not {top}'s")
    syn = synth.synthesise(verilog, top, libs["typical"], out / "synth")
    nl = syn.netlist
    with ThreadPoolExecutor(max_workers=1) as ex:
        tran_job = ex.submit(transistor.run, nl, spec, stim, out / "tran", cells_file)
        rtl = icarus.run_rtl(verilog, stim, list(nl.ports), out / "rtl", vectors_file=str(vectors))
        xs = xspice.run(nl, liberty.read(libs["typical"]), spec, stim, out / "xspice")
        sdc_path, sdc_values = sdc.write(spec, nl, out / "sta" / f"{top}.sdc")
        setup = sta.run(syn.verilog, top, libs["setup"], sdc_path, out / "sta_setup", "setup", spec.setup_corner)
        hold = sta.run(syn.verilog, top, libs["hold"], sdc_path, out / "sta_hold", "hold", spec.hold_corner)
        tran = tran_job.result()
    agreement = stimulus.compare({"rtl": rtl.trace, "xspice": xs.trace, "transistor": tran.trace})
    missing = sta.missing_checks(nl, liberty.read(libs["setup"])) + sta.missing_checks(nl, liberty.read(libs["hold"]))
    verdict = sta.gate(spec, setup, hold, top, missing)
    return PathRun(spec=spec, stim=stim, synth=syn, rtl=rtl, xspice=xs, tran=tran, agreement=agreement,
                   sdc=sdc_path, sdc_values=sdc_values, setup=setup, hold=hold, verdict=verdict, liberty=libs)
