"""One module per measurement: butterfly SNM, N-curve, write margin, Iread, DRV, leakage."""
