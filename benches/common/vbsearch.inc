* set VB for f0 = 500 kHz: bisection on the centre of the -3 dB band of OUT, which,
* unlike the zero-phase frequency, no far-off phase crossing can mislead
* a sweep with no -3 dB band counts as f0 below 500 kHz; these const-plot values stand in
* only while a band edge is missing, and no figure is taken from them
* Take the transient operating point in 10 ns steps, not the default 100 ns. At ss_cold Newton,
* gmin and source stepping miss most VB steps, and the default fallback failed with "timestep too
* small" at one step in a few benches.
optran 1 1 1 10n 10u 0
let f_edge_lo = 1
let f_edge_hi = 1
let vb_lo = 2.0
let vb_hi = 2.9
let step = 0
while step < 14
  let vb_try = (vb_lo + vb_hi)/2
  alter vvb dc = $&vb_try
  ac dec 40 50k 5meg
  .include center.inc
  if f_center > 500k
    let vb_lo = vb_try
  else
    let vb_hi = vb_try
  end
  let step = step + 1
end
let vb500 = (vb_lo + vb_hi)/2
alter vvb dc = $&vb500
echo "vb500_v = $&vb500"
