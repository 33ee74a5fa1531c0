# Clock gate mapping

# Replace the latch and AND of the clock gate with the kit's ICG cell
# The platform lists sg13g2_lgcp_1 as dont_use, which only keeps the mapper
# and the resizer from choosing it. The instance placed here stays.
# Yosys commands are called through yosys, since proc is also a Tcl command.
yosys proc
yosys opt_clean
yosys extract -map $::env(CLOCK_GATE_PATTERN) $::env(DESIGN_NAME)

# Stop if the gate was not found or a latch is left
yosys select -assert-count 1 $::env(DESIGN_NAME)/t:sg13g2_lgcp_1
yosys select -assert-none $::env(DESIGN_NAME)/t:\$dlatch

# Name the gate for the timing reports
set gate [tee -q -s result.string select -list $::env(DESIGN_NAME)/t:sg13g2_lgcp_1]
yosys cd $::env(DESIGN_NAME)
yosys rename [lindex [split [string trim $gate] /] 1] clock_gate
yosys cd
