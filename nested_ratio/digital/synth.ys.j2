# Synthesis of {{ top }} onto the library's own cells ({{ liberty }}).
# Written by nested_ratio.digital.synth from this template; run: yosys -q -l synth.log -s synth.ys
read_liberty -lib {{ liberty }}
read_verilog -noautowire {{ verilog }}
hierarchy -check -top {{ top }}
# -noabc: the one ABC run is the mapping below (synth's own generic ABC pass, with its default &nf
# script, hung under CI's environment)
synth -top {{ top }} -flatten -noabc
# flip-flops: what the library has (dffr_x1: rising edge, reset low to 0; dffs_x1: set low to 1), an
# enable or a synchronous reset becomes logic in front of D
dfflegalize -cell $_DFF_PN0_ 01 -cell $_DFF_PN1_ 01
dfflibmap -liberty {{ liberty }}
opt_clean
# combinational logic: ABC with the script written beside this one (abc.script, from abc.script.j2:
# `map`, as the library has no buffer cell); the tie cells and the filler are never logic
abc -liberty {{ liberty }}{% for c in dont_use %} -dont_use {{ c }}{% endfor %} -script {{ abc_script }}
# constants from the tie cells, one of each
hilomap -singleton -hicell {{ tiehi[0] }} {{ tiehi[1] }} -locell {{ tielo[0] }} {{ tielo[1] }}
opt_clean -purge
check -assert -mapped
stat -liberty {{ liberty }}
write_verilog -noattr -noexpr -nohex -nodec {{ netlist_v }}
# the JSON is the gate-level Verilog read back: the simulations read the very netlist STA reads, with
# its instance and net names
design -reset
read_liberty -lib {{ liberty }}
read_verilog {{ netlist_v }}
hierarchy -check -top {{ top }}
write_json {{ netlist_json }}
