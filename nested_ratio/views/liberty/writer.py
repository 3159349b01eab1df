"""The Liberty text of one corner, from the characterised figures (deterministic: fixed order, fixed
number format)."""
from __future__ import annotations

from .logic import parse

FMT = "{:.6g}"


def _n(x: float) -> str:
    s = FMT.format(x)
    return "0" if s in ("-0", "0") else s


def _q(s: str) -> str:
    return f'"{s}"'


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def attr(self, k, v):
        self.lines.append("  " * self.depth + f"{k} : {v};")

    def complex(self, k, *args):
        self.lines.append("  " * self.depth + f"{k} ({', '.join(args)});")

    def open(self, k, name=""):
        self.lines.append("  " * self.depth + f"{k} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("  " * self.depth + "}")

    def comment(self, text):
        self.lines.append("  " * self.depth + f"/* {text} */")

    def table(self, kind, template, rows):
        self.open(kind, template)
        ind = "  " * self.depth
        body = (", \\\n" + ind + "  ").join(_q(", ".join(_n(x) for x in r)) for r in rows)
        self.lines.append(f"{ind}values ( \\\n{ind}  {body} \\\n{ind});")
        self.close()


def _index(w, name, values):
    w.complex(name, _q(", ".join(_n(x) for x in values)))


def write_liberty(name: str, corner, spec, axes, cells: dict, meta: dict) -> str:
    """cells: cell name -> its characterised record (see characterise.py); meta: notes for the header."""
    w = _W()
    w.lines.append(f"/* {name}: the nested_ratio control-domain cells at {corner}.")
    for ln in meta.get("notes", []):
        w.lines.append(f"   {ln}")
    w.lines.append("*/")
    w.open("library", name)
    w.attr("delay_model", "table_lookup")
    w.complex("technology", "cmos")
    w.attr("time_unit", _q(f"{spec.time_unit_ns:g}ns"))
    w.attr("voltage_unit", _q("1V"))
    w.attr("current_unit", _q("1mA"))
    w.attr("pulling_resistance_unit", _q("1kohm"))
    w.attr("leakage_power_unit", _q(f"{spec.leakage_unit_nw:g}nW"))
    w.complex("capacitive_load_unit", f"{spec.cap_unit_pf:g}", "pf")
    w.attr("nom_process", "1")
    w.attr("nom_temperature", _n(corner.temp))
    w.attr("nom_voltage", _n(corner.vdd))
    w.open("operating_conditions", corner.tag)
    w.attr("process", "1")
    w.attr("temperature", _n(corner.temp))
    w.attr("voltage", _n(corner.vdd))
    w.attr("tree_type", "balanced_tree")
    w.close()
    w.attr("default_operating_conditions", corner.tag)
    w.complex("voltage_map", "VPWR", _n(corner.vdd))
    w.complex("voltage_map", "VGND", "0")
    for edge in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{edge}", _n(spec.delay_pct))
        w.attr(f"output_threshold_pct_{edge}", _n(spec.delay_pct))
        w.attr(f"slew_lower_threshold_pct_{edge}", _n(spec.slew_lo_pct))
        w.attr(f"slew_upper_threshold_pct_{edge}", _n(spec.slew_hi_pct))
    w.attr("slew_derate_from_library", "1")
    w.attr("default_max_transition", _n(axes.slew_ns[-1]))
    w.attr("default_max_capacitance", _n(axes.load_pf[-1]))
    w.attr("default_fanout_load", "1")
    w.attr("default_input_pin_cap", "0")
    w.attr("default_output_pin_cap", "0")
    w.attr("default_inout_pin_cap", "0")
    w.attr("default_cell_leakage_power", "0")
    w.attr("default_leakage_power_density", "0")
    dt = f"delay_{len(axes.slew_ns)}x{len(axes.load_pf)}"
    ct = f"constraint_{len(axes.constraint_ns)}x{len(axes.constraint_ns)}"
    for name, (var_1, index_1), (var_2, index_2) in (
            (dt, ("input_net_transition", axes.slew_ns), ("total_output_net_capacitance", axes.load_pf)),
            (ct, ("constrained_pin_transition", axes.constraint_ns), ("related_pin_transition", axes.constraint_ns))):
        w.open("lu_table_template", name)
        w.attr("variable_1", var_1)
        w.attr("variable_2", var_2)
        _index(w, "index_1", index_1)
        _index(w, "index_2", index_2)
        w.close()
    for cname, rec in cells.items():
        _cell(w, cname, rec, axes, dt, ct)
    w.close()
    return "\n".join(w.lines) + "\n"


def _pg(w):
    w.open("pg_pin", "VPWR")
    w.attr("voltage_name", "VPWR")
    w.attr("pg_type", "primary_power")
    w.close()
    w.open("pg_pin", "VGND")
    w.attr("voltage_name", "VGND")
    w.attr("pg_type", "primary_ground")
    w.close()


def _leak(w, rec):
    states = rec.get("leakage", [])
    avg = sum(v for _, v in states) / len(states) if states else 0.0
    w.attr("cell_leakage_power", _n(avg))
    for when, v in states:
        w.open("leakage_power")
        if when:
            w.attr("when", _q(when))
        w.attr("value", _n(v))
        w.close()


def _in_pin(w, pin, caps, axes, clock=False):
    w.open("pin", pin)
    w.attr("direction", "input")
    if clock:
        w.attr("clock", "true")
    w.attr("related_power_pin", "VPWR")
    w.attr("related_ground_pin", "VGND")
    c = caps[pin]
    w.attr("capacitance", _n((c["rise"] + c["fall"]) / 2))
    w.attr("rise_capacitance", _n(c["rise"]))
    w.attr("fall_capacitance", _n(c["fall"]))
    w.attr("max_transition", _n(axes.slew_ns[-1]))


def _delay_tables(w, tables, dt, order=("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
    for k in order:
        if k in tables:
            w.table(k, dt, tables[k])


def _cell(w, name, rec, axes, dt, ct):
    cell = rec["cell"]
    w.open("cell", name)
    area, src = rec["area"]
    w.attr("area", _n(area))
    if src != "layout":
        w.comment(f"area: {src}")
    if not cell.pins:
        w.attr("dont_use", "true")
        w.attr("dont_touch", "true")
    _pg(w)
    _leak(w, rec)
    if cell.sequential:
        f = rec["roles"]
        w.open("ff", "IQ, IQN")
        w.attr("clocked_on", _q(cell.ff["clocked_on"]))
        w.attr("next_state", _q(cell.ff["next_state"]))
        w.attr(f.kind, _q(cell.ff[f.kind]))
        w.close()
    for pin in cell.inputs:
        _in_pin(w, pin, rec["pins"], axes, clock=cell.sequential and pin == rec["roles"].clock)
        for c in rec.get("constraints", {}).get(pin, []):
            w.open("timing")
            w.attr("related_pin", _q(c["related"]))
            w.attr("timing_type", c["type"])
            for k in ("rise_constraint", "fall_constraint"):
                if k in c["tables"]:
                    w.table(k, ct, c["tables"][k])
            w.close()
        w.close()
    for out in cell.outputs:
        w.open("pin", out)
        w.attr("direction", "output")
        w.attr("related_power_pin", "VPWR")
        w.attr("related_ground_pin", "VGND")
        w.attr("function", _q(cell.function[out]))
        if cell.inputs:
            w.attr("max_capacitance", _n(axes.load_pf[-1]))
        for arc in rec.get("arcs", []):
            if arc["output"] != out:
                continue
            w.open("timing")
            w.attr("related_pin", _q(arc["pin"]))
            w.attr("timing_sense", arc["sense"])
            w.attr("timing_type", arc.get("type", "combinational"))
            if arc["sense"] == "non_unate" and arc.get("states"):
                w.comment("non-unate: each table the larger over the side states " + ", ".join(arc["states"]))
            _delay_tables(w, arc["tables"], dt)
            w.close()
        w.close()
    w.close()


def check_function(expr: str) -> None:
    parse(expr)
