"""Leaf cells: one cell a file, each with its parameters, its SPICE subcircuit and its klayout.db layout."""
