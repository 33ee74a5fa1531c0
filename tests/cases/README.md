# Test cases

`rlc_ac.txt` and `rlc_tran.txt` are generated files: `bash tests/cases/make_rlc_cases.sh` writes
them with ngspice from an ideal series RLC (f0 = 500 kHz, Q = 5). Regenerate them rather than
editing them.

The files in `layout_rules/` hold geometry cases for `layout/rules.py`, one box per line (`layer/datatype x1 y1 x2 y2` in um) under a `case` name with its expected counts or `expect fail`. `tests/test_layout_rules.py` writes each case to a GDS file in a temporary directory, so no GDS is kept here.
