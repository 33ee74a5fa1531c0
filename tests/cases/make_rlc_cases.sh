# RLC test cases
set -euo pipefail

cases=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write the deck
# R = 1k, L = 1.5915 mH, C = 63.662 pF give f0 = 500 kHz, Q = 5 and 0 dB at the peak.
cat > "$work/rlc.sp" <<'DECK'
* ideal series RLC band-pass
vin in 0 dc 0 ac 1 sin(0 0.1 500k)
l1 in mid 1.59155m
c1 mid out 63.662p
r1 out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 100k 2.5Meg
wrdata rlc_ac.txt v(out) v(in)
tran 50n 30u 0 50n
wrdata rlc_tran.txt v(in) v(out)
.endc
.end
DECK

# Run ngspice and keep its output files
echo "make_rlc_cases: running ngspice in $work"
(cd "$work" && ngspice -b rlc.sp > rlc.log 2>&1) || { cat "$work/rlc.log"; exit 1; }
cp "$work/rlc_ac.txt" "$work/rlc_tran.txt" "$cases/"
wc -c "$cases/rlc_ac.txt" "$cases/rlc_tran.txt"
