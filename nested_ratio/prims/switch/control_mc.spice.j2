* switch R_on Monte Carlo control (rendered by nested_ratio.prims.switch.bench; do not edit)
* samples {{ first }} .. {{ first + n - 1 }}, seed {{ seed }}: each sample draws the kit's mismatch for
* every device of the cell and of the replica (mc_source), runs {{ periods }} switching periods and reads
* R_on = vprobe / I(a) at the end of the last on phase ({{ t_end }} s)
.control
set noaskquit
setseed {{ seed }}
let k = 0
while k < {{ n }}
  mc_source
  tran {{ tstep }} {{ tstop }} 0 {{ max_step }}
  let gsw = -i(vva) / {{ vprobe }}
  meas tran gk find gsw at={{ t_end }}
  let rk = 1 / gk
  echo mcsample $&k $&rk
  destroy all
  let k = k + 1
end
quit
.endc
