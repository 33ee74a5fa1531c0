* set VB for f0 = 500 kHz: bisection on the zero-phase frequency of OUT
let vb_lo = 2.0
let vb_hi = 2.85
let step = 0
while step < 14
  let vb_try = (vb_lo + vb_hi)/2
  alter vvb dc = $&vb_try
  ac dec 40 100k 3meg
  meas ac f_zero when vp(out)=0
  if f_zero > 500k
    let vb_lo = vb_try
  else
    let vb_hi = vb_try
  end
  let step = step + 1
end
let vb500 = (vb_lo + vb_hi)/2
alter vvb dc = $&vb500
echo "vb500_v = $&vb500"
