# Limit cases of the SOA sign-off step (nested_ratio/signoff/soa.py), run by tests/test_soa.py.
#
# Each case is one kit device inside a one-device subcircuit (so the scan walks a level of hierarchy),
# every terminal driven by its own PWL source, all cases in one transient deck (the kit's model library
# loads once) and each scanned on its own as the DUT `x<name>`. The terminal pair under test carries
# polarity * (rating + past_mv) at the peak: its first terminal that voltage, its second 0 V, the other
# two terminals of a MOS `others_fraction` of it, so every other pair of the device stays inside its
# own rating (at most 3/4 of the figure for the thin devices; for the thick one the gate-drain and
# source-body pairs, which its table does not rate, are not checked). The ratings are read from
# nested_ratio/kit/ratings.toml; no figure of them is written here.
#
# At the rating (past_mv 0) the step passes; 10 mV past it, of either polarity, it fails and names
# the device, the pair and the time of the peak. Devices: a thin one (nfet_01v8, every pair), a thick
# one (pfet_g5v0d10v5, its four rated pairs) and the MiM (across its plates).

case = [
  # thin oxide: nfet_01v8, each of its six pairs, at the rating and 10 mV past it, both polarities
  { name = "thin_gs_at_pos",    device = "nfet_01v8", pair = "gs", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thin_gs_at_neg",    device = "nfet_01v8", pair = "gs", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thin_gs_past_pos",  device = "nfet_01v8", pair = "gs", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thin_gs_past_neg",  device = "nfet_01v8", pair = "gs", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thin_ds_at_pos",    device = "nfet_01v8", pair = "ds", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thin_ds_at_neg",    device = "nfet_01v8", pair = "ds", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thin_ds_past_pos",  device = "nfet_01v8", pair = "ds", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thin_ds_past_neg",  device = "nfet_01v8", pair = "ds", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thin_gb_at_pos",    device = "nfet_01v8", pair = "gb", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thin_gb_at_neg",    device = "nfet_01v8", pair = "gb", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thin_gb_past_pos",  device = "nfet_01v8", pair = "gb", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thin_gb_past_neg",  device = "nfet_01v8", pair = "gb", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thin_db_at_pos",    device = "nfet_01v8", pair = "db", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thin_db_at_neg",    device = "nfet_01v8", pair = "db", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thin_db_past_pos",  device = "nfet_01v8", pair = "db", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thin_db_past_neg",  device = "nfet_01v8", pair = "db", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thin_gd_at_pos",    device = "nfet_01v8", pair = "gd", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thin_gd_at_neg",    device = "nfet_01v8", pair = "gd", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thin_gd_past_pos",  device = "nfet_01v8", pair = "gd", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thin_gd_past_neg",  device = "nfet_01v8", pair = "gd", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thin_sb_at_pos",    device = "nfet_01v8", pair = "sb", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thin_sb_at_neg",    device = "nfet_01v8", pair = "sb", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thin_sb_past_pos",  device = "nfet_01v8", pair = "sb", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thin_sb_past_neg",  device = "nfet_01v8", pair = "sb", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  # thick oxide: pfet_g5v0d10v5, its four rated pairs
  { name = "thick_gs_at_pos",   device = "pfet_g5v0d10v5", pair = "gs", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thick_gs_at_neg",   device = "pfet_g5v0d10v5", pair = "gs", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thick_gs_past_pos", device = "pfet_g5v0d10v5", pair = "gs", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thick_gs_past_neg", device = "pfet_g5v0d10v5", pair = "gs", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thick_ds_at_pos",   device = "pfet_g5v0d10v5", pair = "ds", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thick_ds_at_neg",   device = "pfet_g5v0d10v5", pair = "ds", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thick_ds_past_pos", device = "pfet_g5v0d10v5", pair = "ds", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thick_ds_past_neg", device = "pfet_g5v0d10v5", pair = "ds", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thick_gb_at_pos",   device = "pfet_g5v0d10v5", pair = "gb", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thick_gb_at_neg",   device = "pfet_g5v0d10v5", pair = "gb", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thick_gb_past_pos", device = "pfet_g5v0d10v5", pair = "gb", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thick_gb_past_neg", device = "pfet_g5v0d10v5", pair = "gb", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  { name = "thick_db_at_pos",   device = "pfet_g5v0d10v5", pair = "db", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "thick_db_at_neg",   device = "pfet_g5v0d10v5", pair = "db", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "thick_db_past_pos", device = "pfet_g5v0d10v5", pair = "db", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "thick_db_past_neg", device = "pfet_g5v0d10v5", pair = "db", polarity = -1, past_mv = 10, caught_by = ["soa"] },
  # the MiM, across its plates
  { name = "mim_at_pos",        device = "cap_mim_m3_1", pair = "c0c1", polarity = 1,  past_mv = 0,  passes = ["soa"] },
  { name = "mim_at_neg",        device = "cap_mim_m3_1", pair = "c0c1", polarity = -1, past_mv = 0,  passes = ["soa"] },
  { name = "mim_past_pos",      device = "cap_mim_m3_1", pair = "c0c1", polarity = 1,  past_mv = 10, caught_by = ["soa"] },
  { name = "mim_past_neg",      device = "cap_mim_m3_1", pair = "c0c1", polarity = -1, past_mv = 10, caught_by = ["soa"] },
]

[bench]
corner = "tt"          # the kit's typical device and RC corners: the scan is on voltages, the
rc = "tt"              # models only have to simulate
temp = 27
t_start = 1e-9         # s: every driven terminal at 0 V until t_start,
t_peak = 2e-9          # at its case voltage at t_peak (a PWL corner: ngspice steps onto it),
t_end = 3e-9           # back at 0 V from t_end
tstop = 4e-9
tstep = 0.5e-9         # a handful of points; the PWL corners are breakpoints besides
others_fraction = 0.25
# a second, shorter transient appended to the same raw file (the several-plots helper): it stops
# half way up the ramp, so alone it shows half the peak
tstop_short = 1.5e-9
