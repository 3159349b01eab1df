"""drive_rail: the gate-drive rail VH = VIN + VOUT (a cross-coupled doubler clocked from VOUT) and the
drivers' replica reference vrep (layout.py, bench.py, spec.toml, analysis.md)."""
