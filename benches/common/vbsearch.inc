* set VB for f0 = 500 kHz from the centre of the -3 dB band of OUT, which, unlike the
* zero-phase frequency, no far-off phase crossing can mislead
* f0 is close to linear in VB, so each trial is interpolated between the two ends of the
* bracket (regula falsi, halving the stale end's error as in the Illinois variant). That
* takes about 6 AC sweeps where bisection to the same 10 Hz took 14.
* a sweep with no -3 dB band counts as f0 below 500 kHz and gives a bisection step instead;
* these const-plot values stand in only while a band edge is missing, and no figure is
* taken from them
* Take the transient operating point in 10 ns steps, not the default 100 ns. At ss_cold Newton,
* gmin and source stepping miss most VB steps, and the default fallback failed with "timestep too
* small" at one step in a few benches.
optran 1 1 1 10n 10u 0
let f_edge_lo = 1
let f_edge_hi = 1
let f_target = 500e3
let vb_lo = 2.0
let vb_hi = 2.9
let err_lo = 0
let err_hi = 0
let known_lo = 0
let known_hi = 0
let vb_try = 0
let err_try = 0
let band = 0
let last_side = 0
let done = 0
let step = 0

* measure both ends of the bracket
alter vvb dc = $&vb_lo
ac dec 40 50k 5meg
.include center.inc
if f_center > 1
  let err_lo = f_center/f_target - 1
  let known_lo = 1
end
alter vvb dc = $&vb_hi
ac dec 40 50k 5meg
.include center.inc
if f_center > 1
  let err_hi = f_center/f_target - 1
  let known_hi = 1
end

* narrow the bracket
while step < 12
  if done = 0
    let vb_try = (vb_lo + vb_hi)/2
    if known_lo*known_hi = 1
      if err_lo > 0
        if err_hi < 0
          let vb_try = vb_lo + err_lo*(vb_hi - vb_lo)/(err_lo - err_hi)
        end
      end
    end
    alter vvb dc = $&vb_try
    ac dec 40 50k 5meg
    .include center.inc
    let band = 0
    if f_center > 1
      let band = 1
      let err_try = f_center/f_target - 1
    end
    if band = 0
      let vb_hi = vb_try
      let known_hi = 0
      let last_side = 0
    else
      if abs(err_try) < 2e-5
        let done = 1
      end
      if err_try > 0
        let vb_lo = vb_try
        let err_lo = err_try
        let known_lo = 1
        if last_side = 1
          let err_hi = err_hi/2
        end
        let last_side = 1
      else
        let vb_hi = vb_try
        let err_hi = err_try
        let known_hi = 1
        if last_side = -1
          let err_lo = err_lo/2
        end
        let last_side = -1
      end
    end
  end
  let step = step + 1
end
let vb500 = vb_try
if done = 0
  let vb500 = (vb_lo + vb_hi)/2
end
alter vvb dc = $&vb500
echo "vb500_v = $&vb500"
