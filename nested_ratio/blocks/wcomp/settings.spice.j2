* wcomp bench settings (rendered by nested_ratio.blocks.wcomp.bench; do not edit)
* {{ what }}: device corner {{ corner }}, RC corner {{ rc }}, temperature {{ temp }} C, netlist {{ netlist_kind }}: {{ netlist_name }}
* Every number comes from blocks/wcomp/spec.toml ([operating], [bench], [bench.mc]) or is derived
* from it in bench.py. The kit's model library composed for the two corners (kit/models.py), in
* this run's folder:
{{ model_lib_line }}
.include dut.spice
.temp {{ temp }}
* Gear integration and tight tolerances: a decision near the trip point hangs on microvolts at the
* latch's input (seen: trapezoidal at reltol 1e-3 flips decisions 1-2 mV from the trip point; gear at 1e-4
* finds the same trip point as at 1e-5 to the search's resolution)
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.param period={{ period }} edge={{ edge }} tclk={{ tclk }} thigh={{ thigh }}
.param vref={{ vref }} vdc0={{ vdc0 }} cload={{ cload }} s0={{ s0 }} slow_period={{ slow_period }}
.param ts1={{ ts1 }} ts1e={{ ts1e }} tsb={{ tsb }} tsbe={{ tsbe }} ts2={{ ts2 }} ts2e={{ ts2e }} sfar={{ sfar }}
.param tg1={{ tg1 }} tg1e={{ tg1e }} tg2={{ tg2 }} tg2e={{ tg2e }} tg3={{ tg3 }} tg3e={{ tg3e }} tg4={{ tg4 }} tg4e={{ tg4e }}
