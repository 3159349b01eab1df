"""The digital path onto the library's own cells (prims/stdcell/cells.toml), timed by spec.toml [sdc]:

    synth.py       Yosys: the Verilog mapped onto the cells (dfflibmap, abc -liberty, hilomap)
    icarus.py      the RTL in Icarus Verilog with the shared stimulus
    xspice.py      the mapped netlist as XSPICE digital models, each instance's delays from the Liberty
    transistor.py  the mapped netlist of the cells' subcircuits in ngspice (the kit's models)
    stimulus.py    the vector list, its timing, the analog sources and the cycle-by-cycle comparison
    sdc.py, sta.py the SDC from spec.toml; OpenSTA setup / hold / max_slew / max_capacitance, the gate
    flow.py        all of it on one design, each step in its own folder
    liberty.py     the Liberty reader (units, pins, NLDM delay tables); netlist.py the Yosys JSON;
    logic.py       Liberty functions as truth tables; config.py spec.toml's numbers

Run on a design: `python -m nested_ratio.digital DESIGN.v --top TOP --vectors V.toml --lib-dir DIR --out DIR`.
"""
