{#- The prose of milestone.md. Every figure `nested size rsc` computes is filled in by milestone.py
    from sizing.size()'s result; rewrite milestone.md with `python -m nested_ratio.blocks.rsc.milestone`.
    tests/test_rsc_milestone.py fails when the committed milestone.md differs from this rendering. -#}
<!-- Rendered from milestone.md.j2 by `python -m nested_ratio.blocks.rsc.milestone`: edit the template. -->
# rsc, first milestone: the brief's table from hand analysis

Every figure below that `nested size rsc --vin {{ ld.vin_min|f("g") }}:{{ ld.vin_max|f("g") }} --vout {{ ld.vout|f(".1f") }} --il {{ (ld.il_min * 1e6)|f("g") }}u:{{ (ld.il_max * 1e6)|f("g") }}u --rs {{ ld.rs|f("g") }}`
computes is filled in from the same code (`sizing.py`, `topology.py`; design inputs: `design.toml`;
limits: `spec.toml`) by `milestone.py`, and `tests/test_rsc_milestone.py` fails when this file differs
from that rendering. Device figures are measured by ngspice at each run (`kit/unit_figures.py`); none
is typed in. The ideal-switch bench's figures are named with the test that holds them. Equations are
those of "A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85% System Peak
Power Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020; "the paper" below), cited by
number. Hand analysis takes no row off the unmet list: benches do.

## The topology, and where this design departs from the paper's

The text copy of the paper has no Fig. 3 table, so the topology is read from Sec. II.B-C and Fig. 4
(`topology.py` docstring). The reading reproduces Eq. 9 and Eq. 10 exactly, and the paper's switch
width (below), but gives {{ paper.distinct_crs }} distinct CRs from {{ paper.configurations }} configurations where Table I counts {{ pf.configurations_theory }}{% if not paper_has_half %}, and no
CR 1/2{% endif %}.

The paper's stage modes cannot meet Eq. 14 here. A step of dCR is finer than {{ step_v|f("g") }} V at
VIN,max = {{ ld.vin_max|f("g") }} V and IL,min = {{ (ld.il_min * 1e6)|f("g") }} uA only if R_S rises by more than ({{ ld.vin_max|f("g") }} dCR - {{ step_v|f("g") }})/{{ (ld.il_min * 1e6)|f("g") }} uA. It is
monotonic at VIN,min = {{ ld.vin_min|f("g") }} V and IL,max = {{ (ld.il_max * 1e6)|f("g") }} uA only if R_S rises by less than {{ ld.vin_min|f("g") }} dCR/{{ (ld.il_max * 1e6)|f("g") }} uA.
Both hold together only for dCR < {{ eq14_num|f("g") }}/{{ eq14_den|f("g") }} = {{ eq14_dcr|f(".3f") }}, whatever R_S does. The paper's modes leave two
steps of {{ paper_gap }} = {{ paper_gap|float|f(".3f") }} ({{ paper_gaps[0][0] }} or {{ paper_gaps[0][1] }} at the bottom, {{ paper_gaps[1][0] }} to {{ paper_gaps[1][1] }} near the top) with nothing between them.
Through the same code, its best state set misses Eq. 14 by {{ paper_miss_mv|f(".0f") }} mV
(`test_paper_space_cannot_meet_eq14_but_the_cell_can`).

**Decision:** every stage is the same two-cap, nine-switch cell, so each stage offers 2:1, 3:1 and
3:2. The paper already sizes all stages alike (Sec. II.C), so this costs one series switch per
stage and no new capacitance. The space grows to {{ configs }} configurations and {{ crs }} CRs, which fill the
{{ paper_gap }} gaps ({{ fills|join(", ") }}) and add CRs below 1/2 ({{ below_half|join(", ") }}).

## Design decisions the later blocks use

- **Flying capacitance.** Each flying cap of each unit is {{ fc.mim_per_cap }} `{{ fc.device }}` units of {{ fc.mim_w|f("g") }}x{{ fc.mim_l|f("g") }} um, and
  there are {{ caps_per_stage }} caps a stage, {{ topo.stages }} stages and {{ topo.units }} units. That makes {{ n_mim }} MiM units.
  - Total: {{ c_tot_pf.tt|f(".0f") }} pF at tt ({{ c_unit_pf|f(".3f") }} pF a unit), {{ c_tot_pf.ll|f(".0f") }} pF at ll, {{ c_tot_pf.hh|f(".0f") }} pF at hh.
  - Per stage: {{ c_stage_pf|f(".0f") }} pF. Per cap and unit: {{ c_cap_unit_pf|f(".1f") }} pF.
  - MiM area: {{ mim_mm2|f(".2f") }} mm².
  - The stages are equal, as in the paper (Sec. VI).
- **Switches.**
  - **Type.** Every position is an nfet in its own p-well in deep n-well, with its body tied to its
    source (the lower terminal). The r_on below is measured at the driver's |V_GS| = {{ sw.drive_vgs|f("g") }} V on each
    device as drawn: one interleaved unit's device of a position sized as below, Magic's nf=1 device
    with its drawn source/drain geometry, at its own finger width. r_on per um rises as W narrows, so
    the width is solved to a fixed point on the kit's 5 nm grid (`sizing.solve_drawn`); a unit device
    wider than {{ sw.finger_w_max|f("g") }} um is drawn as equal fingers (`design.toml` switch.finger_w_max).

    | kind | a unit, as drawn | tt | {{ sw.sizing_corner }} |
    |---|---|---|---|
{% for k, d, tt, ss in r_on_table %}
    | {{ k }} | {% if d.series > 1 %}{{ d.series }} x ({% endif %}{{ d.nf }} x {{ d.w_finger_um|f("g") }} um{% if d.series > 1 %}){% endif %} | {{ tt|sig(3) }} kohm um | {{ ss|sig(3) }} kohm um |
{% endfor %}

    PMOS switches would need {{ pfet_width|f(".0f") }}x the width for the same R_on at {{ sw.sizing_corner }}, and {{ pfet_charge|f(".0f") }}x the gate
    charge (W C_g at tt).
  - **Why the isolated p-well.** Bodies on the substrate would put most positions above {{ sw.rated_v|f("g") }} V
    (the "body on GND" column of the stress table), which forces thick-oxide devices and body effect.
    In its own p-well, a position sees only its off-state V_DS.
  - **Back-to-back pairs.** {{ n_pairs }} of the {{ n_used }} positions see their V_DS change sign between states, so
    each is two nfets back to back, like the paper's SW3 (Sec. III.A).
  - **Sizing.** Every position is sized for R_on = {{ sw.r_on|f("g") }} ohm at {{ sw.sizing_corner }}, at converter level ({{ topo.units }} units in
    parallel), on the devices as drawn. That is {{ w_single|f(".1f") }} um of nfet_01v8 a position ({{ w_unit|f("g") }} um a unit); a pair is
    two devices of {{ w_pair_device|f(".1f") }} um ({{ w_pair_unit|f("g") }} um a unit). An nfet_01v8 position is {{ r_on_nfet[sw.sizing_corner]|f(".1f") }} ohm at {{ sw.sizing_corner }} (the
    grid rounds the width up), {{ r_on_nfet.tt|f(".0f") }} ohm at tt and {{ r_on_nfet.ff|f(".0f") }} ohm at ff; the process cases take R_on as {{ r_on_case.nom|f(".0f") }} ohm
    (nominal, the mean of the used kinds' drawn R_on at tt) and {{ r_on_case.low|f(".0f") }} ohm (low, the fastest kind's at
    ff; `corner_r_on`). Total switch width is {{ w_total_mm|f(".2f") }} mm.
  - **W_opt.** Eq. 19 gives W_opt = {{ w_opt[0]|f(".0f") }}-{{ w_opt[1]|f(".0f") }} um for these positions, so the chosen {{ w_single|f(".1f") }} um trades a
    little conduction loss for gate charge.
- **Device type.** Stress is the largest voltage across any two terminals at VIN {{ ld.vin_max|f("g") }} V, from the
  node voltages of the Eq. 14 table's states and of the state list's entries (below). It is at most {{ stress_thin|f(".2f") }} V
  except at {% for t in thick %}`{{ t.name }}`, {{ thick_where[t.name] }}{{ "; and at " if not loop.last else ". " }}{% endfor %}
  {% for t in thick %}`{{ t.name }}` sees {{ t.stress|f(".2f") }} V ({{ thick_frac[t.name] }} of VIN){{ ", " if not loop.last else "; " }}{% endfor %}each is an
  {{ thick[0].device }} of {{ thick[0].w|f(".0f") }} um ({{ thick[0].nf }} fingers of {{ thick[0].w_finger|f("g") }} um a unit). Every other position is nfet_01v8.
- **Gate drive.** At VIN {{ ld.vin_min|f("g") }} V the rails 0..VIN give fewer than {{ sw.drive_vgs|f("g") }} V above the source for {{ n_bootstrap }}
  of the {{ n_used }} positions (the "drive from 0..VIN,min" column). The constant-Ron driver (Sec. III)
  therefore needs a supply referenced to each switch's source: a bootstrapped rail. This is the
  gate driver's first requirement.
- **States.** There are {{ states|length }} states, each CR once, ordered by CR. They were chosen to maximise the
  worst Eq. 14 margin over the four (VIN, IL) corners and three process cases (switches {{ CASES.nom[0] }}/{{ CASES.high[0] }}/{{ CASES.low[0] }}
  with MiM {{ CASES.nom[1] }}/{{ CASES.high[1] }}/{{ CASES.low[1] }}), then to use the fewest states within {{ keep_pct|f(".0f") }} % of that margin. From lowest to
  highest CR:

  | # | CR | f_SW |
  |---|---|---|
{% for s in states %}
  | {{ s.index }} | {{ s.cr }} | {{ (s.f_sw / 1e6)|f(".0f") }} MHz |
{% endfor %}

  {%+ if not div4 %}No state needs f_in/4.{% else %}{{ div4|length }} states need f_in/4.{% endif %} R_S is {{ rs_nom[0]|f(".0f") }}-{{ rs_nom[1]|f(".0f") }} ohm nominal and {{ rs_all[0]|f(".0f") }}-{{ rs_all[1]|f(".0f") }} ohm over the cases.
- **Clock plan.** Both edges of the {{ f_in_mhz|f("g") }} MHz input are used, so phases are always {{ spacing_ns|map("f", "g")|join(", ") }} ns apart.
  - /1: CLK and its inverse, {{ words[clock[1].units_per_phase] }} units on each, f_SW = {{ (clock[1].f_sw / 1e6)|f("g") }} MHz.
  - /2: a toggle flop on each edge gives {{ words[clock[2].phases] }} quadrature phases of {{ (clock[2].f_sw / 1e6)|f("g") }} MHz, {{ words[clock[2].units_per_phase] }} units on each.
  - /4: a two-flop Johnson counter on each edge gives {{ words[clock[4].phases] }} phases of {{ (clock[4].f_sw / 1e6)|f("g") }} MHz, {{ words[clock[4].units_per_phase] }} unit{{ "s" if clock[4].units_per_phase > 1 }} on each.

  This needs no delay line and no faster clock. Each unit sees f_SW = {{ f_in_mhz|f("g") }} MHz / division.
- **Power budget.** Drivers and control besides gate charge come to {{ ctrl_uw|f(".1f") }} uW:

  | item | uW |
  |---|---|
{% for label, uw in budget %}
  | {{ label }} | {{ uw|f(".1f") }} |
{% endfor %}

  Gate charge (Eq. 15, n C_g V_sw^2 f_SW) adds {{ gate_uw[0]|f(".1f") }}-{{ gate_uw[1]|f(".1f") }} uW, depending on the state.

## The state list the state machine walks

The {{ states|length }} states above were each given one f_SW for Eq. 14's margin alone, and the first estimate of
efficiency left out every loss that scales with f_SW. `state_list.py` chooses the list the state machine
walks (it sets the ratio and f_SW together: urso2020 abstract and Sec. II.D) from every configuration of
the cell at every division, {{ sl.candidates }} candidates, counting every loss the library has measured
(`loss_model.py`, converter level, nominal case):

- conduction, R_S IL^2 (Eqs. 6-8);
- drive: each toggled position's driver a period, its charge from vh, vrep, vdd_ctl and VIN measured by
  the switch bench on the extracted cell at the position's own source voltage and VIN
  (`prims/switch/drive_charges.json`), the rails' share counted at the drive rail's efficiency limit;
- plates: the flying caps' plate parasitics of the stage's extraction (`rsc_stage/losses.json`), each
  stage at its own swings;
- junctions: the rest of the stage's measured no-load loss, scaled by each stage's span squared;
- control: the budget lines above for the comparators, the state machine, the clock and the
  non-overlap generators ({{ sl_control_uw|f(".1f") }} uW).

**The rule.** The walk moves one entry a state-machine cycle: up below the window, down above it. From
any entry and any (VIN, IL) it must come to rest inside {{ ld.lo|f(".2f") }}-{{ ld.hi|f(".2f") }} V in every process case, so every
step keeps {{ sl_margin_mv|f(".0f") }} mV (the comparators' 3-sigma offset, a threshold's possible shift) from both of
Eq. 14's bounds at the four corners in every case, and the two ends keep as much from the window.
Since a step is bilinear in VIN and IL, the corners bound it everywhere; the test also runs the walk
itself from every entry at every point of the {{ sl_grid[0] }} x {{ sl_grid[1] }} grid in every case ({{ "it rests inside at every one" if sl_walk_ok else "it fails somewhere" }}).
Where two entries lie inside the window the walk may rest on either, so the list's efficiency at a
point is the worse of them. The list has the best worst case over the grid, then the best mean.

| # | CR | configuration | f_SW | R_S nom [low..high] (ohm) | VOUT at {% for v, i in ld.corners %}{{ v|f("g") }} V/{{ (i * 1e6)|f("g") }} uA{{ ", " if not loop.last }}{% endfor %} | next step, least..largest (mV) | margin (mV) |
|---|---|---|---|---|---|---|---|
{% for row, s in sl_rows %}
| {{ row.entry }} | {{ s.cr }} | {{ s.config.name }} | {{ (s.f_sw / 1e6)|f(".0f") }} MHz | {{ s.r_s()|f(".0f") }} [{{ s.r_s("low")|f(".0f") }}..{{ s.r_s("high")|f(".0f") }}] | {% for v in row.vout.values() %}{{ v|f(".3f") }}{{ ", " if not loop.last }}{% endfor %} | {% if row.step %}{{ (row.step.step_min * 1e3)|f(".1f") }}..{{ (row.step.step_max * 1e3)|f(".1f") }}{% else %}(last){% endif %} | {% if row.step %}{{ (row.step.margin * 1e3)|f(".1f") }}{% else %}-{% endif %} |
{% endfor %}

The ends keep {{ sl_ends_mv[0]|f(".1f") }} mV (entry 1 under the window's top at {{ ld.vin_max|f("g") }} V, {{ (ld.il_min * 1e6)|f("g") }} uA) and {{ sl_ends_mv[1]|f(".1f") }} mV
(entry {{ sl.entries|length }} over its bottom at {{ ld.vin_min|f("g") }} V, {{ (ld.il_max * 1e6)|f("g") }} uA) in the worst case.

**The reset entry** (the highest ratio, where the start-up block of the next release releases the state
machine) is entry {{ sl.reset.index }}, CR {{ sl.reset.cr }}, {{ sl.reset.config.name }} at {{ (sl.reset.f_sw / 1e6)|f("g") }} MHz.
{% if sl_configs_new %}The list uses {{ sl_configs_new|length }} configuration{{ "s" if sl_configs_new|length > 1 }} the Eq. 14 table does not; the switch positions are sized for both.{% endif %}


**Why these entries.** The drive is {{ (sl_drive_share[0] * 100)|f(".0f") }}-{{ (sl_drive_share[1] * 100)|f(".0f") }} % of the input power at {{ sl_ref[1][0]|f("g") }} V and {{ (sl_ref[1][1] * 1e6)|f("g") }} uA: each driver takes
{{ q_vh_fc[0]|f(".0f") }}-{{ q_vh_fc[1]|f(".0f") }} fC from vh a cycle over the VIN range, {{ q_ratio|f(".0f") }} times or more its switch's gate charge at
{{ sw.drive_vgs|f("g") }} V. Each entry's f_SW is then mostly the question of which division Eq. 14's steps allow at that
ratio: the list takes {% for d, n in sl_divs.items() if n %}/{{ d }} for {{ n }}{{ ", " if not loop.last }}{% endfor %}{{ " and never /1" if not sl_divs[1] }}. On the same {{ sl_grid[0] }} x {{ sl_grid[1] }} grid with the same model
(the worst entry the walk may rest on):

| | peak | minimum over VIN at {{ (ld.il_max * 1e6)|f("g") }} uA | minimum over VIN at {{ (ld.il_min * 1e6)|f("g") }} uA | mean over the grid |
|---|---|---|---|---|
| this list | {{ (sl_mine.peak * 100)|f(".2f") }} % | {{ (sl_mine.min_at_il_max * 100)|f(".2f") }} % | {{ (sl_mine.min_at_il_min * 100)|f(".2f") }} % | {{ (sl_mine.mean * 100)|f(".2f") }} % |
| the Eq. 14 table | {{ (sl_today.peak * 100)|f(".2f") }} % | {{ (sl_today.min_at_il_max * 100)|f(".2f") }} % | {{ (sl_today.min_at_il_min * 100)|f(".2f") }} % | {{ (sl_today.mean * 100)|f(".2f") }} % |

**One list, no load bit.** Two lists switched by a load bit can at best give, at every point, the best
candidate inside the window: worst {{ (sl_bound.min * 100)|f(".2f") }} %, mean {{ (sl_bound.mean * 100)|f(".2f") }} %. That bound ignores that each of
the two lists must itself walk; against the one list's {{ (sl_mine.min * 100)|f(".2f") }} % and {{ (sl_mine.mean * 100)|f(".2f") }} % it is not worth a
second list and its hysteresis while the drive sets every figure. The efficiency row stays on the
unmet list by two orders of magnitude: the driver's charge, not the list, is what has to change.

**Checked independently** (`tests/test_rsc_state_list.py`): the ideal-switch bench runs every entry at
its f_SW with the plates' and junctions' capacitances added, at no load and at both ends of the IL
range, and agrees with the model's R_S within 10 %, its input power within 5 % and its no-load power
within 10 %; two entries swapped, or an f_SW taken as half, fail. The drive term against the stage's
own measured drive (every driver of a stage at its real source voltage): within 10 % in each mode.

## The brief's rows, in turn

{% set reg = spec.vout_regulation %}
{% set lo_end = ends.lowest %}
{% set hi_end = ends.highest %}
| row | hand analysis | verdict |
|---|---|---|
| VOUT {{ reg.typ|f(".1f") }} V +-{{ ((reg.max - reg.typ) / reg.typ * 100)|f(".0f") }} % over VIN {{ operating.vin[0]|f("g") }}-{{ operating.vin[1]|f("g") }} V, IL {{ (operating.il[0] * 1e6)|f("g") }}-{{ (operating.il[1] * 1e6)|f("g") }} uA | {% if window_held %}Some state sits inside the window at every point of a {{ window_grid[0] }} x {{ window_grid[1] }} grid of VIN and IL, in all three cases{% else %}A {{ window_grid[0] }} x {{ window_grid[1] }} grid of VIN and IL has points with no state inside the window{% endif %}. The top state ({{ hi_end[0].cr }}) gives {{ hi_end[3].high|f(".3f") }} V at {{ hi_end[1]|f("g") }} V and {{ (hi_end[2] * 1e6)|f("g") }} uA in the high-R_S case. **Known hard corner ({{ lo_end[1]|f("g") }} V, {{ (lo_end[2] * 1e6)|f("g") }} uA):** CR 1/2 alone gives {{ half_vout|f(".2f") }} V, since it would need R_S of {{ half_rs_kohm|sig(1) }} kohm. It is resolved by design: state {{ lo_end[0].index }} is CR {{ lo_end[0].cr }} ({{ lowest_modes }}, a ratio the cell allows) at {{ (lo_end[0].f_sw / 1e6)|f(".0f") }} MHz, giving {{ lo_end[3].nom|f(".3f") }} V ({{ lo_end[3].low|f(".3f") }} V at the lowest R_S). No revision. | {{ verdict(window_held) }} |
| Every state step monotonic (Eq. 14) and finer than {{ spec.state_step.max|f("g") }} VOUT | Every step lies between {{ step_lo_mv|f(".1f") }} mV and {{ step_hi_mv|f(".0f") }} mV at all four corners in every case. The worst margin is {{ margin_mv|f(".1f") }} mV. Eq. 14 as printed takes R_S rising with CR; where R_S falls, the code also holds the step at the other load (`eq14`, `step_max`). | {{ verdict(steps_ok) }} |
| Peak efficiency >= {{ spec.efficiency_peak.min|f("g") }} %, drivers and control included | With every measured loss (the state list, above; the headline of `nested size rsc`) the peak is {{ (eff.peak * 100)|f(".2f") }} % (entry {{ eff.peak_at.entry }}, VIN {{ eff.peak_at.vin|f(".2f") }} V, {{ (eff.peak_at.il * 1e6)|f(".0f") }} uA), the minimum over VIN {{ (eff.min_at_il_max * 100)|f(".2f") }} % at {{ (eff.il_max * 1e6)|f("g") }} uA and {{ (eff.min_at_il_min * 100)|f(".2f") }} % at {{ (eff.il_min * 1e6)|f("g") }} uA: the drivers' charge takes the rest. The first estimate, VOUT IL / (CR VIN IL + gate charge + {{ ctrl_uw|f(".1f") }} uW), best state in the window on a {{ eff_grid[0] }} x {{ eff_grid[1] }} grid, is a {{ budget_only }}: {{ eta_pct|f(".1f") }} % (state {{ eta_state }}, VIN {{ eta_vin|f(".2f") }} V, {{ eta_il_ua|f(".0f") }} uA). | {{ verdict(eff.peak * 100 >= spec.efficiency_peak.min) }} |
| Ripple <= {{ (spec.vout_ripple_pp.max * 1e3)|f("g") }} mVpp at {{ (ld.il_max * 1e6)|f("g") }} uA | Eq. 26 with the clock plan's interleaving, I_L / (C_fly f_SW N_phases), in the low-C case: {% if ripple_mv[0]|f(".1f") == ripple_mv[1]|f(".1f") %}{{ ripple_mv[1]|f(".1f") }} mV in every state{% else %}{{ ripple_mv[0]|f(".1f") }}-{{ ripple_mv[1]|f(".1f") }} mV{% endif %}{% if f_phases_mhz|length == 1 %}, because f_SW N_phases is {{ f_phases_mhz[0]|f("g") }} MHz at every division{% endif %}. The converter has no output cap of its own; the row is held with the load's {{ cl_pf|f("g") }} pF (`spec.toml` operating.cl, added to the row's condition). The ideal-switch bench at each state's f_SW and phases gives 12.2-17.7 mV there (`tests/test_rsc_ideal.py::test_operating_point_of_every_state`). Eq. 26 does not hold at every CL: it is 1.9x low at 20 pF and 0.4x high at 100 pF (seen with the same bench; no test holds these two). | {{ verdict(ripple_mv[1] <= spec.vout_ripple_pp.max * 1e3) }} |
| Comparator offset <= {{ (spec.comparator_offset_3sigma.max * 1e3)|f("g") }} mV at 3 sigma | Pelgrom scaling from the nfet pair mismatch in TOOLNOTES (sigma {{ pair_sigma_mv|f(".1f") }} mV at W {{ pair_wl[0]|f("g") }} um, L {{ pair_wl[1]|f("g") }} um), so A_VT is about {{ a_vt_mv_um|f(".0f") }} mV um. 3 sigma <= {{ (spec.comparator_offset_3sigma.max * 1e3)|f("g") }} mV needs WL >= {{ wl_min|f(".1f") }} um² an input device; W {{ cmp_wl[0]|f("g") }} um, L {{ cmp_wl[1]|f("g") }} um gives {{ cmp_3sigma_mv|f(".1f") }} mV. | {{ verdict(cmp_ok) }} |
| VOUT back within {{ (spec.load_step_recovery.max * 1e6)|f("g") }} us after a {{ (ld.il_min * 1e6)|f("g") }} -> {{ (ld.il_max * 1e6)|f("g") }} uA step | The FSM moves one state a {{ fsm_mhz|f("g") }} MHz cycle. The step drops VOUT by at most {{ dil_ua|f("g") }} uA x {{ rs_max|f(".0f") }} ohm = {{ drop_mv|f(".0f") }} mV, and a state step is at least {{ step_lo_mv|f(".0f") }} mV, so it takes at most {{ moves }} moves plus one cycle of latency: about {{ recovery_us|f(".0f") }} us. | {{ verdict(recovery_ok) }} |
| Stretch: efficiency >= {{ spec.efficiency_peak_stretch.min|f("g") }} % | {{ (eff.peak * 100)|f(".2f") }} % with every measured loss ({{ eta_pct|f(".1f") }} % by the first estimate, budget-only: not the converter's efficiency). | {{ verdict(eff.peak * 100 >= spec.efficiency_peak_stretch.min) }} |
| Stretch: spot noise vs {{ (spec.vout_spot_noise.max * 1e9)|f("g") }} nV/rtHz | The switches' thermal floor is sqrt(4kT R_FSL): {{ floor_nv[0]|f(".1f") }}-{{ floor_nv[1]|f(".1f") }} nV/rtHz at R_FSL {{ r_fsl[0]|sig(2) }}-{{ r_fsl[1]|sig(2) }} ohm (nominal case, 27 °C). The brief's own R_S ({{ ld.rs|f("g") }} ohm, `--rs {{ ld.rs|f("g") }}`) is {{ rs_ratio|f("g") }}x the paper's {{ rs_paper|f("g") }} ohm for a {{ load_ratio|f("g") }}x lower load, so the floor is sqrt({{ rs_ratio|f("g") }}) above the paper's (Sec. IV.B: spot noise scales with R_on). Meeting {{ (spec.vout_spot_noise.max * 1e9)|f("g") }} nV/rtHz would need R_FSL below {{ fsl_needed|sig(2) }} ohm, which means {{ width_factor|f(".0f") }}x the switch width and about {{ noise_eta_cost|f(".0f") }} efficiency points (the gate charge scaled at the budget-only estimate's peak), a binding row. | {% if noise_ok %}confirmed{% else %}**expected to miss**; the row keeps the brief's {{ (spec.vout_spot_noise.max * 1e9)|f("g") }} nV/rtHz (no limit of the brief is eased) and is printed until a bench measures it{% endif %} |

## Checked independently

- **Charge flow.** The charge VIN delivers, from KCL alone, equals the CR for all {{ configs }} configurations
  (`test_charge_flow_conserves_energy`).
- **Paper case** (`test_paper_equations_9_and_10_exactly`, `test_paper_case_figures`).
  - Eqs. 2 and 5 agree with the hand arithmetic.
  - Eq. 5 on the paper's rounded range ({{ pf.cr_range[0]|f("g") }}-{{ pf.cr_range[1]|f("g") }}) gives its {{ paper.steps_paper_range }} steps.
  - Eq. 19 over the paper's states 1/2..8/9 gives W_opt = {{ paper.w_opt_range_um[0]|f(".0f") }}-{{ paper.w_opt_range_um[1]|f(".0f") }} um (median {{ paper.w_opt_median_um|f(".0f") }} um), against the
    {{ pf.w_chosen_um|f("g") }} um the paper chose.
- **Ideal-switch ngspice model of the topology** (`ideal.py`, `tests/test_rsc_ideal.py`). {{ words[topo.units]|capitalize }}
  interleaved units, built from the switch network alone, with three runs a chosen state. The
  figures below are the bench's (a batch of ngspice runs, not rendered here); the test named with
  each holds it.
  - **No-load VOUT/VIN** equals the CR within 0.004 % in every state. A neighbouring CR is at least
    0.74 % away, so a swapped state fails (`test_no_load_ratio_is_cr`, `test_catching_power`).
  - **Deep SSL** ({{ bench.ssl.f_factor|f("g") }} f_opt): R_S is 0.44-0.76 % below `nested size`. Doubling a_c would be 75 %
    off, so it fails (`test_rs_matches_nested_size_in_ssl_and_fsl`, `test_catching_power`).
  - **Deep FSL** ({{ bench.fsl.f_factor|f("g") }} f_opt): R_S is +1.97 to +2.02 % above `nested size`. That is the {{ (bench.dead_fraction * 100)|f("g") }} % dead time,
    since each phase conducts (1/2 - {{ bench.dead_fraction|f("g") }}) T; corrected for it, the two agree within 1 %
    (`test_rs_matches_nested_size_in_ssl_and_fsl`).
  - **At each state's own f_SW and phases, with the spec's loads and CL** (`test_operating_point_of_every_state`):
    - R_S is 2.7-5.8 % below the table, so the table is the conservative one.
    - The input current equals CR IL within 1 %, the premise of the efficiency estimate.
    - VOUT at the four corners agrees with the table.
    - Ripple at {{ (ld.il_max * 1e6)|f("g") }} uA is 12.2-17.7 mV.
  - **Dependence on the output cap** (seen with the same bench; no test holds it). With CL = 20 pF
    instead of {{ bench.ssl.cl_per_c_tot|f("g") }} C_tot, the SSL R_S falls 7-11 % below Eq. 7, because Eq. 7 takes VOUT as a DC
    node; the hand figure stays the conservative one.
