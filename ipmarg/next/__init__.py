"""The next-release blocks (issue 14): the drawn VDDc/VSSc read assist, the drawn WL underdrive, the 8T comparison
cell, and the comparison of all of them with the 6T (docs/next_release.md, docs/cell_comparison.md)."""
