# Planted fault (brief, "Faults that CI plants"): the pull-down shrunk to cell ratio 1 (PD = PG = 0.20/0.13).
# `ipmarg check` must fail the read-SNM row with it.
cell: bit6t
devices:
  pull_down: {w_um: 0.20, l_um: 0.13}
  pass_gate: {w_um: 0.20, l_um: 0.13}
  pull_up:   {w_um: 0.15, l_um: 0.18}
retention_vddc_v: 0.55
