# A small synthetic signoff run for tests/test_datasheet.py

Written by hand for the tests (no simulation made these figures): a run folder (run/: spec/values.csv,
spec/table.md, report.json, the flow bench's log) of three rows at two corners, the limits and configuration that
name them, a pending list, a doubled-load report, a power table and a plots folder. Each figure is chosen so that
the test can tell which cell it lands in: every row's worst corner is the one with the smaller margin, and the
margins are unequal.
