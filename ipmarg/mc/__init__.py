"""Mismatch Monte Carlo of the bitcell (`ipmarg mc`): sampling benches, the mismatch self-test, Gaussian fit and
yield (Mann 2010 Eq. 4-6), and a mean-shift importance-sampling tail estimator."""
