#!/bin/sh
# Stand-in for ngspice in tests: a transient that aborts ("Timestep too small") while the .control block goes on,
# writes what the run reached with wrdata and exits 0 -- what ngspice 45 does (seen on the block pattern bench).
printf ' time             v(q)\n 0.00000000e+00  1.20000000e+00\n 7.13484000e-09  2.08300000e-04\n' > tran.txt
echo "doAnalyses: TRAN:  Timestep too small; time = 7.13484e-09, timestep = 6.25e-21: trouble with node \"xdut.xr0c0.q\""
echo ""
echo "run simulation(s) aborted"
echo "ngspice-45 done"
exit 0
