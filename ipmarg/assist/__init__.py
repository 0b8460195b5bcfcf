"""Assists as bias sweeps (Mann et al. 2010, shared/refs/mann2010_assist_margin_6t_sram.txt): which terminal each
assist moves (defs), the benches (bench), delays (delay), the sensitivity fit (fit), margin/delay paths (paths) and
the comparison with the paper's trends (trends)."""
