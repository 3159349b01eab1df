* drive_rail reference bench control (rendered by nested_ratio.blocks.drive_rail.bench; do not edit)
* vrep at ibias = {{ ibias }} A: the operating point (ngspice's figure), and a DC sweep of ibias about
* it, which numpy reads at ibias on its own (the independent figure)
.control
set noaskquit
op
let vrep_op = v(vrep)
print vrep_op
destroy all
dc Iib {{ sweep_from }} {{ sweep_to }} {{ sweep_step }}
write sweep.raw v(vrep)
quit
.endc
