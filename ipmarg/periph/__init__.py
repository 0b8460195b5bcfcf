"""Benches of the periphery leaf cells (`ipmarg periph`): one module per cell, the shared column netlister in
column.py. The command finds a cell's bench through ipmarg.periph_benches.BENCHES."""
