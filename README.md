# nested-ratio

A Python library (`nested_ratio`, command `nested`) of matched layout primitives on SKY130 and the
switched-capacitor converter built from them: the three-stage recursive SC buck of "A
Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85% System Peak Power
Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020; below "Urso" or "the paper"), moved to
SKY130 for supercap-fed sensor nodes (VIN 1.3-2.2 V, VOUT 1.0 V +-5 %, IL 50-200 uA). The request
is `../shared/brief.md`.

## On a fresh machine

Set up and run the main job (the brief's primitives signed off with their matching Monte Carlo,
the MiM bank with its extracted capacitance ratio, the ladder with its tap ratios and their Monte
Carlo, a shielded clock line, the converter's two thin-oxide switch positions with their
constant-Ron driver, extracted and benched with their R_on Monte Carlo, the flying cap: `nested
prim`; the digital cells signed off with their LEF, their Liberty at every corner checked
independently (`nested liberty`), and the test counter through Yosys, XSPICE, ngspice and OpenSTA
(`nested digital`); size the converter, `nested size rsc`; build `sc21_unit`, the window comparators `wcomp` and
one converter stage `rsc_stage` and sign each off in its own folder: layout, DRC, LVS, extraction,
geometry, benches at the corner triples of its spec on the schematic and extracted netlists (and, for
`wcomp`, its offset Monte Carlo), spec gate, datasheet; the run keeps its evidence in `run/evidence`,
and the last `make check` prints the brief's checklist and the unmet list on it. That last check
exits non-zero while rsc_stage's rows miss: their figures stand on the unmet list):

    python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]' && mkdir -p run && cd run && export NESTED_EVIDENCE=$PWD/evidence && nested prim pair --dev nfet_01v8 --w 2 --l 0.5 --m 4 --pattern ABBA/BAAB --dummies 1 --ring p --mc 200 && nested prim mirror --dev pfet_01v8 --ratio 1:4 --ring n --mc 200 && nested prim capbank --dev cap_mim_m3_1 --units 16 --pattern centroid --dummies edge && nested prim ladder --units 48 --taps 38,42 --ring p --mc 1000 && nested prim clockline --path 0,0:40,0:40,30 --metal met2 && nested prim switch --dev nfet_01v8 --w 2.31 --kind single --mc 40 && nested prim switch --dev nfet_01v8 --w 4.27 --kind b2b --nf 1 --mc 40 && nested prim flycap --dev cap_mim_m3_1 --units 4 --w 30 --l 30 && nested prim stdcell --name all --dir cells && nested liberty --dir lib && nested digital ../tests/cases/counter4.v --top counter4 --vectors ../tests/cases/counter4_vectors.toml --lib-dir lib --dir digital && nested size rsc --vin 1.3:2.2 --vout 1.0 --il 50u:200u --rs 500 --json rsc.json && mkdir -p sc21 wcomp stage && (cd sc21 && nested build sc21 && make gds drc lvs pex geometry sim check) && (cd wcomp && nested build wcomp && make gds drc lvs pex geometry sim check) && cd stage && nested build rsc_stage && make gds drc lvs pex geometry sim check

Run the tests (what `.ci/run` calls after installing; the flow report and the planted faults are
printed at the end; with `NESTED_EVIDENCE` pointing at an empty folder, `nested unmet` afterwards
prints the checklist on their evidence, as CI does):

    python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]' && python -m pytest -v --durations=40 tests

Both need the EDA tools on PATH (Magic, netgen, KLayout, xschem, ngspice; Yosys, Icarus, OpenSTA and
make for the digital path) and `PDK_ROOT` pointing at the folder that holds `sky130A`. `bash .ci/run`
is CI: it installs a missing tool from Debian's packages (and stops with one line naming a tool that
no package provides), prints every tool's version, installs the package, runs the tests with their
evidence in `.evidence/`, prints the run's profile table and its wall time, and the brief's checklist
and the unmet list last.

Every tool process of a run (ngspice, Magic, netgen, KLayout, xschem, Yosys, Icarus, OpenSTA) takes
one slot of one pool (`nested_ratio/kit/tool.py`): as many slots as the cores the run may use
(`NESTED_JOBS` sets another count), shared through lock files by every thread and process of the
test session, so the blocks' own thread pools no longer add up to ten ngspice runs on two cores. With
`NESTED_PROFILE` naming a file each tool run appends one line (tool, folder, wall, CPU); the tests
print the table at the end, and `nested profile FILE` prints it again: CPU and wall a heavy run (the
block flows, the primitives' build, the Liberty's runs, ...), the pytest process's own Python and the
rest. CI fails when the table is missing. The tests run each block bench in its short form (the
typical triple and the two extremes that bind its rows, `[bench] conditions`); `NESTED_FULL=1` runs
the full form (`conditions_full`, and the schematic at every triple).

## The flow of a block

`nested build <block>` writes a Makefile into the current folder; its targets are the flow:

| target | what runs | verdict |
|---|---|---|
| `gds` | Magic's own device generators (batch Tcl) draw every transistor and MiM unit; klayout.db places, wires, rings and labels them; the GDS is written flat, atomically and without time stamps (the same layout gives the same bytes); a new layout removes the folder's saved verdicts and datasheet | pins, devices |
| `drc` | the kit's full KLayout deck `sky130A_mr.drc` with feol, beol, offgrid and floating_met on, counted from the report; and Magic's `drc(full)` | both zero |
| `lvs` | Magic extraction, its `.subckt` line in the layout's declared port order (the block's symbol; a primitive's component ports), netgen with the kit's setup against the xschem netlist; decided from the reports (netgen exits 0 on a mismatch); then the port order: netgen matches a top cell's pins by name and passes two ports swapped in the reference's `.subckt` line, so the step compares that line with the extracted one in order and fails on any difference, or on a declared port with no label (`tests/test_lvs_damage.py`: a W or L just past the kit's tolerance fails, just inside passes, a swap fails, on every primitive kind and block) | match, pins, no property errors, port order |
| `pex` | Magic R+C extraction (see below) | devices, R, C |
| `geometry` | the library's own rules: every transistor and every poly resistor body inside a closed guard ring of its kind (p+ tap around NMOS and resistors, n-well tap around PMOS), every clock line shielded (and, for a primitive, its kind's rule: centroids, dummies) | zero |
| `sim` | ngspice benches (one folder and one thread a run) on the schematic and the extracted netlist at every condition of the block's spec: a triple of device corner, RC corner (the kit's library composed for the pair, `kit/models.py`) and temperature; needs `pex`, removes the earlier results and datasheet first | figures |
| `check` | needs `sim` (`make check` in an empty folder runs gds, pex, sim, check); every figure against its spec row on the extracted netlist, ngspice against numpy within 2 % (or a row's own absolute band); writes the datasheet; records the block's sign-off and rows as evidence (with `NESTED_EVIDENCE`); prints the checklist and the unmet list | misses |

Each step prints one line with its counts and wall time and exits non-zero on a miss.

Folders follow the flow: `nested_ratio/kit` (generators, layers, device table, kit paths) ->
`prims` (components, device placement, guard rings, drawing; one package a primitive kind: `matched`, `capbank`, `clockline`, `ladder`, each with its layout, checks, benches, limits and catalog; `kinds.py` says what a kind adds to the sign-off) -> `blocks/<block>` (schematic, layout generator,
bench, spec table, hand analysis) -> `signoff` (drc, lvs, pex, geometry; Tcl beside them) ->
`bench` (ngspice runs, raw reader) and `spec` (tables, gate, datasheets, the run's evidence, the
brief's checklist and its unmet list) -> `make` (the Makefile). The brief's checklist itself is
`nested_ratio/brief.toml`.

## Matched primitives

    nested prim pair --dev nfet_01v8 --w 2 --l 0.5 --m 4 --pattern ABBA/BAAB --dummies 1 --ring p [--mc 200 --seed 1]
    nested prim mirror --dev pfet_01v8 --ratio 1:4 --ring n [--w 2 --l 1 --pattern centroid --mc 200]

    >>> from nested_ratio import pair, guard_ring; c = pair('nfet_01v8', w=2, l=0.5, m=4); guard_ring(c, 'p')

A primitive is a function that returns a component (`nested_ratio/prims/component.py`): its klayout
cell, its subcircuit in an LVS and a simulation form, its pins and its devices. `pair` places two
devices of m units each in a pattern (`ABBA/BAAB` cross-quad, `AB/BA`, `ABBA`, `ABAB`), `mirror` a
reference and an output in a ratio (common centroid in one row, or interdigitated), every unit from
Magic's generator, with dummies at each row end tied to the body rail. Every unit carries the same
met1 and crossings; only its vias move. The met3 spines (the pins) stand mirrored about the
source's, A's gate and drain on one side and B's on the other, each matched pair of equal length. `guard_ring(c, kind)` closes a tap ring around the component,
strapped in met1 over its whole length and tied to the body rail at each rail end; signals cross it on
met2/met3. The same ring (`draw_ring`) surrounds the switches of `sc21_unit`.

`nested prim` writes into `--dir` (default the current folder) the GDS, both netlists and a JSON
datasheet, and prints one verdict line a step: DRC (both decks), LVS against the primitive's own
netlist, the library's geometry rules (the centroids of the two devices coincide within one 5 nm grid
step, every row ends in the dummies asked for, every transistor inside a closed ring of its kind) and,
with `--mc N`, the matching Monte Carlo. The Monte Carlo is an xschem testbench
(`nested_ratio/prims/matched/*_mc_tb.sch`, netlisted in batch) on the kit's mismatch models, fixed
seed, N samples by count: the pair's offset (difference of V_GS at equal currents, both sides
diode-connected) and the mirror's current-ratio error in %. It is printed beside Pelgrom's figure with
the kit's own threshold-mismatch coefficient read from its model files (`nested_ratio/kit/mismatch.py`),
and run again at four times the unit area with the same seed. Bias points and limits:
`nested_ratio/prims/matched/bench.toml`. The primitives the library ships signed off are listed in each
primitive package's `catalog.toml` (`nested_ratio/prims/<package>/catalog.toml`); their datasheets
are in `nested_ratio/prims/datasheets/` (`python -m nested_ratio.prims.catalog [build ...]` rebuilds
them; CI rebuilds every one and compares).

A run leaves nothing that looks finished unless it finished. What an earlier run of the same name
left in `--dir` is removed when a run starts; everything is made in `<name>.partial/`; only when
every step passed do `<name>.gds`, `<name>.spice`, `<name>.sim.spice` and `<name>.json` get their
final names (the datasheet last) and the work becomes `<name>.signoff/`. A failed run is kept whole
in `<name>.failed/`, an interrupted one (Ctrl-C: one line `nested: interrupted`, exit 130) in
`<name>.partial/`, with nothing under a final name. An output folder that cannot be written is
refused in one `nested: error:` line before any work is done.

Every datasheet (primitives and blocks) records `gds_sha256`, the sha256 of the GDS it signs off;
its `layout` (bounding box, area, and the active area of MOS gates diff AND poly, MiM capm and poly
resistor bodies poly AND poly_res, each as a fraction of the box); the `tools` it was made with
(Magic, netgen, KLayout and its Python module, ngspice, xschem, and the kit's open_pdks release and
commit and sky130_fd_pr commit); the pair's bias point (V_GS and g_m/I_D at its bench current, the
latter checked against the device's own operating point); and `sigma_3` beside every `sigma`.

## MiM banks, shielded clock lines, resistor ladders

    nested prim capbank --dev cap_mim_m3_1 --units 16 --pattern centroid --dummies edge [--caps 2 --w 10 --l 10]
    nested prim clockline --path 0,0:40,0:40,30 --metal met2 [--width 0.4 --space 0.3 --tie-pitch 5]
    nested prim ladder --dev res_xhigh_po_0p35 --l 10 --units 48 --taps 38,42 --dummies 1 --ring p [--mc 1000]

    >>> from nested_ratio import capbank, clockline, ladder, guard_ring
    >>> c = capbank(units=8); l = ladder(); guard_ring(l, 'p'); k = clockline(path=((0, 0), (40, 0), (40, 30)))

- `capbank` (`nested_ratio/prims/capbank/`): `units` MiM units from Magic's generator split into
  `caps` capacitors (a, b, ...) placed in point-symmetric pairs, so every capacitor's centroid is the
  array's centre (exact fractions), inside a complete ring of dummy units whose plates are tied to
  the `dummy` pin. Ports `top_a bot_a top_b bot_b ... dummy`; the bottom plate (met3, the kit
  device's c1) is the one toward the substrate and never rises above met3. Every unit carries the
  same met3 and met4 stubs across all tracks of its channel (only its via moves), and all tracks
  have the same length. Sign-off adds the geometry rule (centroid of each capacitor within 5 nm, the
  dummy ring complete, the unit counts) and the `cap` step: an ngspice AC bench on Magic's extraction
  (cthresh 0) gives the capacitance matrix, each capacitor's C between its plates (routing
  included), the ratio error (max/min - 1, at most 0.5 %) and alpha, the bottom plate's parasitic to
  the substrate over C. Limits: `capbank/limits.toml`.
- `clockline` (`nested_ratio/prims/clockline/`): a clock net along a Manhattan path on met2, met3 or
  met4, a ground shield on each side on the same metal, a ground strip on the metal below, shields
  tied to the strip every `tie_pitch`. Its rule is the library's (`clockline/shield.py`) and runs in
  the geometry step of every layout: clock nets are found by their labels (`clk*`, `phi*`), ground
  by `vss*`, `gnd*`; every stretch of a clock edge without a ground shield beside it within the
  reach, or without ground under it, is measured to the nm, and one longer than 2 um fails
  (`clockline/limits.toml`: the opening a tap needs). A cell without devices is judged in LVS from
  Magic's extraction (each pin one net, no other net, no short), since netgen checks nothing there.
- `ladder` (`nested_ratio/prims/ladder/`): a string of equal `res_xhigh_po` units from Magic's
  generator (no rppd anywhere), a pin `tap<k>` after k units, ends `bot` and `top`, substrate and
  dummies `sub`. Segments sit in nested symmetric shells in one row so each segment's centroid is the
  row's centre (a linear gradient moves no tap ratio), a dummy at each end. The default (48 units of
  L = 10 um, taps 38 and 42) gives 0.95 V and 1.05 V from a 1.2 V REF for the window comparators at
  about 0.41 uW. Sign-off adds the geometry rule (each segment's centroid within 5 nm, the dummies),
  the `dc` step (tap ratios from ngspice with the kit's models on the extracted netlist, gated at
  0.1 % of the unit-count ratio, the schematic's printed beside) and, with `--mc N` (the catalog
  build runs 1000), the `mc` step (sigma of each tap ratio by a fixed-seed mismatch Monte Carlo,
  beside the kit's sigma_unit sqrt(r(1-r)/N); ngspice drops each sample's circuit, so 1000 samples
  peak at about 23 MB).

- `flycap` (`nested_ratio/prims/flycap/`): a flying capacitor as a power device, not a matched one:
  `units` MiM units of W x L um (default 30 x 30, the generator's largest) all in parallel, rows x
  cols as square as the count allows, at the kit's minimum capm spacing over one met3 sheet, the top
  plates joined by wide met4 straps. Ports `top bot`; `bot` is the met3 plate toward the substrate, to
  be put on the node that swings least. No dummies, no ring. Sign-off adds the geometry rule (every
  unit found on top/bot, the count, capm at least 80 % of the bounding box) and the `cap` step: C
  between the plates from Magic's extraction, alpha (the bottom plate's parasitic to the substrate
  over C) and the top plate's parasitic.

      nested prim flycap --dev cap_mim_m3_1 --units 4 --w 30 --l 30 [--cols 2]

## Switch positions with their constant-Ron driver

    nested prim switch --dev nfet_01v8 --w 2.31 --kind single [--mc 40 --seed 20261217]
    nested prim switch --dev nfet_01v8 --w 4.27 --kind b2b --nf 1
    nested prim switch --dev nfet_g5v0d10v5 --w 23.85 --nf 5

    >>> from nested_ratio.prims.switch import switch; c = switch('nfet_01v8', w=2.31, kind='b2b')

`switch` (`nested_ratio/prims/switch/`) is one position of the converter, as drawn in one
interleaved unit. It holds:
- the switch itself: an nfet, or two back to back sharing their source, in its own p-well over
  deep n-well with its body on its source;
- its constant-Ron gate driver and its level shifter, drawn from the xschem schematic
  `switch_driver.sch` (one driver for both kinds).

Ports are `a b en vdd_ctl vss vh vrep vin`:
- `en`, `vdd_ctl`: the control domain, VOUT, high = on;
- `vh`: the drive rail, VIN + VOUT;
- `vrep`: the shared replica reference;
- `vin`: the level shifter's cascode bias.

How the driver works (`analysis.md` beside it has the reasons and the two rail schemes compared):
- V_GS is vrep, from one replica nfet_01v8 for the whole converter, carried onto each switch's
  source by a flying cap into a reservoir.
- A thick-oxide transmission gate shares the reservoir onto the gate.
- A thick nfet pulls the gate to the source (Urso Sec. III, Fig. 9(c)).

Sign-off adds to DRC, LVS and geometry (the isolation rule: every isolated device inside its deep
n-well, whose ring is closed and tied):
- extraction;
- the benches (`bench.py`, testbench `switch_tb.sch`) on the schematic and extracted netlists at
  the points of `spec.toml`:
  - R_on at converter level, at the end of an on phase at 20 MHz;
  - t_on (en to 90 % of that conductance) and t_off (en to 10 %);
  - the charge a cycle from every supply and the static currents;
  - e_drive: the energy a position and cycle, every supply at its source (vh and the replica at the
    drive rail's efficiency, the enable's charge with its 137 fF of stage wire); at most 10 fJ, the
    converter's efficiency budget: today's cell misses it 270-590x, a listed miss;
- the spec gate on the extracted figures;
- a fixed-seed R_on Monte Carlo (40 samples);
- the independent figures: numpy on every raw file, and a DC deck of the switch alone at the gate
  voltage the transient reached;
- the SOA scan of every transient;
- the conventional 0..VIN drive beside (Fig. 9(b)).

`--full` sweeps (all 5 corners x 3 temperatures x 3 VIN x 4 source voltages) sit behind
`nested_ratio.prims.switch.bench.points(full=True)`.

    python -m nested_ratio.prims.switch.study     # the driver study: writes study/study.json and study.md

compares candidate drivers of a position in schematic (the landed one, a coupled thin-oxide driver, the
same shared by a phase group, a self-refilled thin latch) on one table: energy a cycle by supply, V_GS, R_on, t_on/t_off, the largest
voltage on a thin device and the gate against its source when the source steps 0.6 V while off
(`prims/switch/analysis.md` Sec. 8 has the reading and the choice; `tests/test_switch_study.py`
re-runs three of its rows).

## Safe operating area

Every transient bench of sc21_unit and of the switch is scanned by `nested_ratio/signoff/soa.py`.
The scan reads every device's |V_GS|, |V_DS|, |V_GB|, |V_DB| (and |V_GD|, |V_SB|), and every
MiM's plate voltage, over the whole run. It holds them against `kit/ratings.toml`:
- 1.8 V for every pair of the 01v8 devices;
- 5.0 V gate and 10.5 V drain for the g5v0d10v5 devices, as the kit documents them.

A failure names the device, the pair, the voltage and the time. A cell past a rating stands on
the unmet list (brief item "switches that see more than 1.8 V ...").

## Digital cells, their Liberty and the digital path

    nested prim stdcell --name dffr_x1 [--dir D]
    nested liberty [--dir lib] [--full] [--no-check]
    nested digital design.v --top TOP --vectors stim.toml --lib-dir lib [--dir run] [--cells cells.spice]

The state machine, the clock divider and the phase generator are built from the library's own cells
(`nested_ratio/prims/stdcell/`), never from a kit's standard cells. `cells.toml` is the one table of
them: inv_x1, inv_x2, nand2_x1, nor2_x1, xor2_x1, mux2_x1, dffr_x1 (D flip-flop, asynchronous
active-low reset), dffs_x1 (the same with set), tiehi, tielo, fill_x1; every transistor with its size
and nets (nfet_01v8 at L 0.15, pfet_01v8_lvt at L 0.35: `analysis.md` Sec. 1 says why low-VT at 1 V).
The control domain is VOUT (VPWR 0.95-1.05 V).

- **Layout** (`layout.py`, `plan.py`): one row height (7.32 um), sites of 0.46 um, met1 rails VGND
  at the bottom and VPWR at the top with in-cell taps under them, every device from Magic's
  generator, internal nets on met1 tracks, every signal pin a met2 line on a site centre. Each cell
  is signed off as a primitive (DRC on both decks, LVS against `cells.py`'s netlist, the row's own
  geometry rule in place of the guard-ring rule: tap reach, outline, rails, pins on the grid; C-only
  extraction; its LEF). The library sheet, every cell abutted in a row and that row mirrored about
  VPWR, is DRC clean on both decks. `nested_ctl.lef` is the library's LEF (committed; `python -m
  nested_ratio.prims.stdcell.lef` rewrites it, a test holds it current); the datasheets are
  `prims/datasheets/<cell>.json`.
- **Liberty** (`nested_ratio/views/liberty/`): ngspice decks (jinja2 templates, one process a cell and
  kind of run, looping over the table points) on the cells' extracted netlists give NLDM
  cell_rise/cell_fall/rise_transition/fall_transition over input transition x load, pin capacitances,
  clock-to-Q, the asynchronous arcs, setup/hold and recovery/removal (bisection with a 10 % clock-to-Q
  push-out), leakage by state; one file a corner of `prims/stdcell/spec.toml` [liberty] (tt, ss, ff,
  each at its own supply 1.00/0.95/1.05 V, at -40, 27 and 125 C). The short form (3x3 tables) of every
  corner is committed in `views/liberty/lib/` (`python -m nested_ratio.views.liberty` rewrites it);
  `--full` gives 5x5. CI characterises the typical corner again and holds it equal to its file.
- **Independent check** (`nested_ratio/views/liberty_check/`): its own Liberty reader and its own
  plain decks (PWL ramps, `.meas`, one ngspice run a point), no code shared with the characteriser;
  every entry type at several table points at tt 27 C and one at ss -40 C and ff 125 C, each within
  5 % (spec.toml [check]). Planted: rise and fall swapped, a table doubled, a hold table carrying the
  setup boundary (`tests/cases/liberty_faults.toml`); each is caught.
- **Digital path** (`nested_ratio/digital/`): Yosys maps a design onto the cells (`dfflibmap`, `abc
  -liberty` with a `map` script: ABC's default needs a buffer cell), then Icarus on the RTL, XSPICE
  digital on the mapped gates with the Liberty's delays, and ngspice on the cells' transistors run the
  same vectors and must agree cycle by cycle; OpenSTA times the mapped design against the SDC written
  from spec.toml [sdc] (20 MHz, uncertainty, derates, input/output delays, the Liberty's last table
  points as max_transition/max_capacitance) at the setup corner (ss -40 C 0.95 V) and the hold corner
  (ff 125 C 1.05 V). The test design is `tests/cases/counter4.v`.

## Sizing the converter

    nested size rsc --vin 1.3:2.2 --vout 1.0 --il 50u:200u --rs 500 [--json rsc.json] [--full]

turns Section II of the paper into code (`nested_ratio/blocks/rsc/sizing.py`, `topology.py`). Its
first lines after the title are the converter's efficiency with every measured loss: the state list's
peak (with the VIN, IL and entry where it falls), its minimum over VIN at each end of the IL range and
its worst, what it counts, and beneath them the budget-only estimate labelled as such (the first
milestone's budget in place of the measured drive; not the converter's efficiency); a drive table
(`prims/switch/drive_charges.json`) missing or not complete stops the command in one error line. It
measures the switch devices' r_on and C_g as drawn (each at the width one interleaved unit's device has, found as a fixed point on the 5 nm grid; at design.toml's drive_vgs, tt/ss/ff)
and the MiM unit (tt/ll/hh) with ngspice, then prints Eqs. 2 and 5 beside the paper's figures, and
the same equations for the paper's own inputs. It follows them with the state table (CR, stage
modes, f_SW, R_SSL/R_FSL/R_S, VOUT at the four VIN/IL corners, Eq. 14 margins, W_opt, f_opt), the
switch-stress table, the clock plan, the ripple and gate-power estimates and the budget-only one. `--json`
writes all of it, every configuration included (CR as a fraction, a_c, a_s). The design decisions
and the brief's table, each row confirmed or expected to miss by hand analysis, are in
`nested_ratio/blocks/rsc/milestone.md`. Its figures are printed by the same code: the file is
rendered from `milestone.md.j2` and the sizing (`python -m nested_ratio.blocks.rsc.milestone`
rewrites it, `--check` only compares), and CI fails when the committed file is not the rendering.

The state list the state machine walks comes last (`blocks/rsc/state_list.py`): ordered
(configuration, f_SW) entries chosen from every configuration of the cell at /1, /2 and /4 for the
best worst-case efficiency over a VIN x IL grid (19 x 7 in CI; `--full` 46 x 16), then the best mean,
each step keeping the comparators' 3-sigma offset from Eq. 14's bounds at the four corners in every
process case, and the walk checked at rest from every entry at every grid point in every case. Each
entry's loss terms are printed (`blocks/rsc/loss_model.py`: conduction, the drivers' measured charge
at each position's source voltage from `prims/switch/drive_charges.json`, the flying caps' plates and
the switches' junctions from the stage's extraction, the control budget), with the list's efficiency
across VIN at both loads beside the Eq. 14 table's on the same grid, and the reset entry.
`python -m nested_ratio.prims.switch.drive_table <single build> <b2b build>` rewrites the drive table
from two built switch cells (`nested prim switch ...`); `tests/test_rsc_state_list.py` re-runs two of
its points and checks the list against the ideal-switch bench with the parasitics added.

## Blocks

- `sc21_unit` (`sc21`): one 2:1 unit of the power stage. A column of six 30x30 um
  `cap_mim_m3_1` units (10.9 pF flying cap), one `pfet_01v8` and three `nfet_01v8` switches
  (W 8/8/8/4 um, L 0.15 um), a p+ tap ring around the NMOS and an n-well ring around the PMOS, seven
  labelled pins. Sizes and limits: `nested_ratio/blocks/sc21_unit/sizing.md`; rows and bench
  conditions: `nested_ratio/blocks/sc21_unit/spec.toml`.
- `rsc` (sizing only so far): the three-stage converter. Its folder holds the spec table of the brief
  (`spec.toml`), the design inputs (`design.toml`), the topology and charge-flow model, the sizing, the
  paper's case (`paper_case.toml`), an ideal-switch ngspice bench of the topology (`ideal.py`) and the
  first milestone (`milestone.md`).
- `wcomp`: the window comparators, `below` = (VOUT < 0.95 V) and `above` = (VOUT > 1.05 V), sampled on
  the rising edge of a 1 MHz `clk` (the state machine's rate, Sec. II.D of the paper) and held. Pins
  `vdd vss ref vout clk below above`; VDD is VOUT (the paper runs its control from the converter's
  output); REF is 1.2 V from a source (a bandgap is a later release; the spec states +-0.5 %).
  - Two StrongARM latches with NOR SR latches; their input pairs are the `pair` primitive (4 + 4
    units of 4/1 um, cross-quad, dummies, p ring); low-VT latch devices (`nfet_01v8_lvt`,
    `pfet_01v8_lvt`: the library's device table has them) because VT(n) + |VT(p)| is about VDD.
  - The thresholds come from the `ladder` primitive (48 units of 20 um, taps 38/42). Each comparator's
    VOUT input goes through a resistor equal to its tap's Thevenin resistance and each of the four
    inputs carries an equal MiM capacitor (the `capbank` primitive, 4 x 2 units of 25 x 25 um), so both
    inputs of a comparator have one RC and the latch's kickback is common mode; the same RC takes the
    converter's ripple off the comparators.
  - Benches (`blocks/wcomp/bench.py`, xschem testbench `wcomp_tb.sch`, ngspice control scripts): the
    corner bench at tt/tt/27 C and at each row's worst triple of device corner, RC corner and
    temperature, ss/hh/-40 C and ff/ll/125 C (ff/lh/125 C, within 0.2 % of ff/ll on the power rows, in
    the full form) (trip points by bisection and on a slow ramp
    with the clock running, decision time at 1 mV overdrive, supply current, power), and the offset
    Monte Carlo (tt_mm, 40 samples, fixed seeds in chunks of 10): offset = trip point
    less the tap's own voltage, 3 sigma held to 10 mV (the brief) and to 1x..3x Pelgrom's figure of
    the input pair; five samples also by a slow ramp read with numpy, within 1 mV of the search.
    CI runs the short form: its three triples on the extracted netlist (the gate holds it), the
    schematic at tt/tt/27 C, the Monte Carlo on the extracted netlist; `NESTED_FULL=1` runs the full
    form's four triples on both netlists and the schematic's Monte Carlo too, and the committed
    datasheet holds that full form (CI compares it on the short form's triples).
  - Extraction is C only (`[bench] pex = "c"`): the block's sources are >= 300 kohm, so wire
    resistance moves nothing, and Magic's resistance network would cost ~10x the simulation time.
  - The datasheet `blocks/wcomp/datasheet.json` (every row at every condition, worst corner, margin,
    Monte Carlo statistics, sign-off) is committed; CI rebuilds it and compares. The brief's
    `rsc.comparator_offset_3sigma` is met by the offset rows the same run measures (the checklist,
    below). Hand analysis: `blocks/wcomp/analysis.md`.

- `drive_rail`: the drivers' rail VH = VIN + VOUT (a cross-coupled doubler clocked from VOUT) and
  the replica reference vrep (nfet_01v8 W/L 0.84/16 at 2 uA) the switch positions copy their V_GS
  from. Every device is thin oxide; benches at both ends of VIN on the schematic and extracted
  netlists; the SOA scan on every run. Hand analysis: `blocks/drive_rail/analysis.md`.
- `rsc_noc`: one stage's non-overlap generator and mode decoder (the paper's Sec. II.B and Fig. 3(c):
  each phase changes only after the other has). A NAND latch with an RC (res_xhigh_po and MOS caps)
  in each feedback, nine buffered enables, `m31`/`m32` selecting 3:1 or 3:2 (both low: 2:1), from one
  `clk`, in the control domain (vdd_ctl = VOUT). Rows: both dead times (min 2.5 ns), the longest (max
  9 ns), no overlap, supply current, at vdd_ctl 0.95 and 1.05 V in every mode. Planted faults: the
  feedback RC removed and the phases swapped (netlists rewritten by `blocks/rsc_noc/faults.py`), and
  a resistor shorted in the layout (LVS). Hand analysis, and the cold corners where the loop stops at
  0.95 V: `blocks/rsc_noc/analysis.md`.
- `rsc_stage`: one stage of one interleaved unit of the converter: the nine switch positions of
  `blocks/rsc/topology.py` (each the `switch` primitive, single or back to back as the sizing's stress
  table gives, source on the lower node), two `flycap`s of four 30 x 30 um units, `rsc_noc` with its
  mode inputs, from one `clk`. Pins `T B M clk m31 m32 vdd_ctl vss vh vrep vin` on the outline;
  flat GDS, met5 buses for T, B, M and the plates, met2 control tracks; the bottom plates on the
  plates that swing least. Bench (`rsc_stage_tb.sch`): T from VIN (1.75 V) ramped over 4 periods,
  the output with the converter's CL and a load stepped 0 -> IL/16 -> IL/8 (the unit's share), each
  mode at 20 MHz; by count of periods (24 to settle, 6 a step, windows of 4). Rows a mode: no-load
  VOUT against the ratio (0.5 %), R_S from the two loads against `nested size`'s prediction for the
  mode, caps and drawn widths at the run's device corner and temperature (15 %), ripple, efficiency
  with drivers, NOC and the rail's share counted (the brief's 70 %). CI runs tt tt 27, ss ll 125
  and ff hh -40 C on the extracted netlist (fs tt -40 and sf tt 125 C are the full form's) and tt on the
  schematic (the
  schematic's MiMs get their plate-to-substrate capacitance from the flycap's own extraction, in the
  bench: the kit's MiM model has none);
  `NESTED_FULL=1` every corner at -40, 27 and 125 C on both. Planted faults: C1's plate opened (LVS,
  no-load and ripple rows), the NOC's phases swapped (efficiency row), t1's driver cut from vh (R_S
  row). The stage's measured losses (alpha of the flying caps on the extraction, the drive energy a
  cycle, the no-load loss) are `blocks/rsc_stage/losses.json`, which `nested size`'s loss model reads
  for the plates and junctions (its drive energy is the drive term's independent figure)
  (`python -m nested_ratio.blocks.rsc_stage.losses <folder>` rewrites it after `make pex sim`). Hand analysis: `blocks/rsc_stage/analysis.md`.

      mkdir stage && cd stage && nested build rsc_stage && make gds drc lvs pex geometry sim check

## Spec tables, the brief's checklist and the unmet list

Every block has one spec table (TOML, CACE-like rows: condition, min/typ/max, unit, kind, source);
the converter's table `nested_ratio/blocks/rsc/spec.toml` holds every binding and stretch row of the
brief with the brief's figure as its limit (no limit of the brief is eased; a row hand analysis
expects to miss keeps it and stays printed). Benches, checks and tests read the limits and
conditions from these tables only.

The one unmet list is the brief's whole checklist, `nested_ratio/brief.toml`: every row, cell, view,
planted fault, usage line and CI promise of `../shared/brief.md`, next release included, each with
the brief's own words (a test finds each in brief.md) and the evidence that makes it built. Nothing
there is marked built by hand. A run that keeps evidence points `NESTED_EVIDENCE` at a folder of its
own (`.ci/run` empties `.evidence/` first); producers write one record a fact
(`nested_ratio/spec/evidence.py`): the tests when they see a primitive or block signed off (DRC,
LVS, PEX, geometry, spec gate), a planted fault caught by the gate its cases file names, a row
measured on the extracted netlist, a fixed-seed Monte Carlo; `nested check` for its block's
sign-off and rows; the CLI when a command ran to its end (the usage lines count only as typed). An
item is built when every record it needs is there and passed (the last record of a key wins); a
binding row also needs its figure inside the brief's limit, a stretch row is built once measured and
prints its figure beside its limit, gating nothing. A binding row whose spec `bench` names another
block's rows (`"wcomp: offset_3sigma_lo offset_3sigma_hi"`) is measured by those rows of the same
run, held to the binding row's own limit, with that block signed off in the run.

    nested unmet        # the built items with their evidence, then the unmet list grouped, last

prints the list grouped (rows, cells, views, faults, commands, CI, next release), each open item
with the brief's words and why it is open, and ends with the release line. CI prints it last. Below
version 1.0.0 it exits 0; from the first release on (1.0.0) an open item makes it exit 1, and `.ci/run`
takes its exit status, so no release is cut while the list holds an item.

`nested build rsc --stages 3 --units 8` and `nested check rsc --corners tt,ss,ff --mc 40`, the
brief's converter lines, are accepted as typed; until the converter exists each stops in one line
naming the open checklist items it waits on, exits 2 and writes nothing.

## Notes

- Parasitic extraction joins two outputs of one Magic extraction: devices and resistors from
  `extresist`, capacitors from the plain extraction. `extresist` folds every coupling capacitance
  into two grounded ones (Magic issue #550); on the MiM flying cap that would switch ~1 pF of
  fictitious plate-to-ground capacitance each cycle and cost ~13 efficiency points.
- The Python stack is the brief's: klayout, numpy, scipy, spicelib, jinja2, pytest, all served by PyPI.
  ngspice raw files are read with spicelib.
- Outputs are written under a temporary name and renamed into place when whole, with the mode
  `open()` gives (0666 less the umask: 0644 under the usual 022).
- Every ngspice run's log ends with its peak memory (`nested: ngspice peak RSS N kB`).
- Never committed: GDS, waveforms, extraction output, logs, run evidence (`.gitignore`).
