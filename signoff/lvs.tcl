# netgen LVS of an extracted netlist against the schematic netlist, with the kit's setup (device classes,
# property tolerances: 1 % on MOS W/L, area/perimeter of cap_cmim).
# Sourced by a driver that ipmarg.signoff writes; it sets:
#   layout_netlist  schematic_netlist  top_cell  setup_file  report_file
# netgen exits 0 whatever the result: ipmarg reads the report and its JSON, never the exit code.

lvs "$layout_netlist $top_cell" "$schematic_netlist $top_cell" $setup_file $report_file -json
