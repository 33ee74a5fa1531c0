# Test cases

`rlc_ac.txt` and `rlc_tran.txt` are generated files: `bash tests/cases/make_rlc_cases.sh` writes
them with ngspice from an ideal series RLC (f0 = 500 kHz, Q = 5). Regenerate them rather than
editing them.

The files in `layout_rules/` hold geometry cases for `layout/rules.py`, one box per line (`layer/datatype x1 y1 x2 y2` in um) under a `case` name with its expected counts or `expect fail`. `tests/test_layout_rules.py` writes each case to a GDS file in a temporary directory, so no GDS is kept here.

The files in `logic_flow/` are a corner report, a constraint file as written by the timer and a
route metrics file, in the formats of the counter's flow run. `tests/test_logic_flow.py` lays them
out as the flow does and edits copies for the failing cases. `routed_spice/two_bits.v` is a small
routed netlist in the flow's Verilog style, with a tie cell, a bus port and a clock load cell
whose output is open.
