* drive_rail rail bench control (rendered by nested_ratio.blocks.drive_rail.bench; do not edit)
* One transient a case (VIN, load), each from an empty rail: uic, every node of the block at 0 V but
* vrep (at its operating point), vin and vout rising from 0 in supply_edge, the clock and the load
* running from t = 0. Figures over the measure window [{{ t_from }}, {{ t_to }}] s (the last whole
* periods), the start-up time from t = 0. Each case's raw file holds every vector (the SOA scan reads
* every device terminal; numpy re-derives every figure from it).
.control
set noaskquit
{% for c in cases %}
* ---- case {{ c.name }}: VIN {{ c.vin }} V, {{ c.load }} load: vh {{ c.i_vh }} A, vrep {{ c.i_rep }} A (averages)
alter vvinset dc = {{ c.vin }}
alter vampvh dc = {{ c.amp_vh }}
alter vamprep dc = {{ c.amp_rep }}
tran {{ tstep }} {{ t_to }} 0 {{ max_step }} uic
meas tran vhavg_{{ c.name }} AVG v(vh) from={{ t_from }} to={{ t_to }}
meas tran vhmin_{{ c.name }} MIN v(vh) from={{ t_from }} to={{ t_to }}
meas tran vhmax_{{ c.name }} MAX v(vh) from={{ t_from }} to={{ t_to }}
meas tran vrmin_{{ c.name }} MIN v(vrep) from={{ t_from }} to={{ t_to }}
* settled: vh's (and vrep's) mean over the window's second half less its first half's
meas tran vha_{{ c.name }} AVG v(vh) from={{ t_from }} to={{ t_mid }}
meas tran vhb_{{ c.name }} AVG v(vh) from={{ t_mid }} to={{ t_to }}
meas tran vra_{{ c.name }} AVG v(vrep) from={{ t_from }} to={{ t_mid }}
meas tran vrb_{{ c.name }} AVG v(vrep) from={{ t_mid }} to={{ t_to }}
meas tran ivin_{{ c.name }} AVG i(vimin) from={{ t_from }} to={{ t_to }}
meas tran ivout_{{ c.name }} AVG i(vimout) from={{ t_from }} to={{ t_to }}
meas tran iload_{{ c.name }} AVG i(vildvh) from={{ t_from }} to={{ t_to }}
* the clock source's delivered power: the positive part of v * i (a driver does not get back what it returns)
let pclk = v(clk) * i(viclk)
let pclkp = pclk * pos(pclk)
meas tran pclk_{{ c.name }} AVG pclkp from={{ t_from }} to={{ t_to }}
let pld = v(vh) * i(vildvh)
meas tran pout_{{ c.name }} AVG pld from={{ t_from }} to={{ t_to }}
let pin_{{ c.name }} = {{ c.vin }} * ivin_{{ c.name }} + {{ vout }} * ivout_{{ c.name }} + pclk_{{ c.name }}
let eta_{{ c.name }} = 100 * pout_{{ c.name }} / pin_{{ c.name }}
print pin_{{ c.name }} eta_{{ c.name }}
let lvl_{{ c.name }} = {{ startup_fraction }} * vhavg_{{ c.name }}
meas tran tup_{{ c.name }} WHEN v(vh)=$&lvl_{{ c.name }} CROSS=1
write {{ c.name }}.raw
destroy all
{% endfor %}
quit
.endc
