"""rsc_noc: one stage's non-overlap generator and mode decoder (two phases with a dead time from an RC
in each feedback, nine buffered switch enables by mode): layout.py, bench.py, spec.toml, analysis.md."""
