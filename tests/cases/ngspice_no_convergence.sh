#!/bin/sh
# Stand-in for ngspice in tests: behaves as ngspice does when a DC sweep does not converge.
echo "Warning: singular matrix:  check node q"
echo "doAnalyses: iteration limit reached"
echo "dc simulation(s) aborted"
exit 1
