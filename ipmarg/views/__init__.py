"""Hand-over views of the block (issue 12): LEF from the layout, Liberty per corner from ngspice, behavioural Verilog,
and the checks that load each of them into the tool a user would (OpenROAD, OpenSTA, iverilog, yosys, the flow)."""
