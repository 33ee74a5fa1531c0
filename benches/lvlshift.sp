EN and TEST down-shifter trip points, static current and edges
* Sweep the input up to vdd over 100 us, hold it, and sweep it down again
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vin in 0 pwl(0 0 5u 0 105u {vdd} 125u {vdd} 225u 0 250u 0)
X1 in out vdd vddl 0 lvlshift
Cout out 0 5f

* Step a second copy with 100 ps edges into the counter's 5 fF, on supplies of its own
Vdde vdde 0 {vdd}
Vddle vddle 0 {vddl}
Vine ine 0 pulse(0 {vdd} 1u 100p 100p 1u 4u)
X2 ine oute vdde vddle 0 lvlshift
Coute oute 0 5f

* Read the corner's VDDL back in .control
Vpddl pvddl 0 {vddl}
.control
* measure the edges
tran 1p 3u 0 10p
let half = v(pvddl)[0]/2
let low = v(pvddl)[0]*0.1
let high = v(pvddl)[0]*0.9
meas tran rise_s trig v(oute) val=$&low rise=1 targ v(oute) val=$&high rise=1
meas tran fall_s trig v(oute) val=$&high fall=1 targ v(oute) val=$&low fall=1
meas tran delay_rise_s trig v(ine) val=$&half rise=1 targ v(oute) val=$&half rise=1
meas tran delay_fall_s trig v(ine) val=$&half fall=1 targ v(oute) val=$&half fall=1
let rise = rise_s*1e9
let fall = fall_s*1e9
let delay_rise = delay_rise_s*1e9
let delay_fall = delay_fall_s*1e9
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"

* sweep the input slowly and find both trip points
tran 10n 250u 0 20n
let half = v(pvddl)[0]/2
meas tran trip_rise_v find v(in) when v(out)=$&half rise=1
meas tran trip_fall_v find v(in) when v(out)=$&half fall=1

* take the static current with the input held at each rail
meas tran idd_high avg i(vdd) from=115u to=125u
meas tran iddl_high avg i(vddl) from=115u to=125u
meas tran idd_low avg i(vdd) from=240u to=250u
meas tran iddl_low avg i(vddl) from=240u to=250u
let static_high = abs(idd_high) + abs(iddl_high)
let static_low = abs(idd_low) + abs(iddl_low)
let idd_static = static_high*1e9
if static_low > static_high
  let idd_static = static_low*1e9
end
echo "idd_static_na = $&idd_static"
.endc
.end
