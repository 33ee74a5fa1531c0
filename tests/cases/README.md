# Test cases

`rlc_ac.txt` and `rlc_tran.txt` are generated files: `bash tests/cases/make_rlc_cases.sh` writes
them with ngspice from an ideal series RLC (f0 = 500 kHz, Q = 5). Regenerate them rather than
editing them.
