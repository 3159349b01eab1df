* the device under test for the wcomp benches (rendered by nested_ratio.blocks.wcomp.bench)
* {{ netlist_kind }} netlist {{ netlist_name }}, its subcircuit renamed {{ core }}; the wrapper below
* has the symbol's port order and binds each port by NAME (an extracted netlist orders them otherwise)
.include {{ core_file }}
.subckt wcomp {{ pins | join(' ') }}
X0 {{ nodes | join(' ') }} {{ core }}
.ends wcomp
