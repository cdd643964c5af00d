comparator trip points, delay, rest current and bias monitor

* SUPPLIES AND BIAS
* rail follows the corner; a number here runs another core voltage
.param rail={vcore}
.param ibon=5u ibramp=0
Vsup vsup 0 {rail}
Rsup vsup vcore 1
Ibias vcore ibias dc {ibon}
Iramp vcore ibias pwl(0 0 0.5u 0 10.5u {ibramp})

* REFERENCE
Vref vrefsrc 0 0.6
Rref vrefsrc vref 1k

* SIGNAL AT FB
* step = 0 gives the triangle at 3 mV/us for the trip points, step = 1 the overdrive steps
* around the trip points tu and tl that the triangle found.
.param step=0 tu=0.602 tl=0.598
Vtri divmid 0 pwl(0 {2*(0.6-12m)*(1-step)} 1u {2*(0.6-12m)*(1-step)}
+ 9u {2*(0.6+12m)*(1-step)} 10u {2*(0.6+12m)*(1-step)} 18u {2*(0.6-12m)*(1-step)})
* Steps start from the window centre, where the previous decision holds.
.param hr={0.5*(tu+tl)} hf={0.5*(tu+tl)}
Vstep divsel divmid pwl(0 {2*(tl-5m)*step}
+ 40n {2*(tl-5m)*step} 60n {2*hr*step} 100n {2*hr*step} 100.1n {2*(tu+5m)*step}
+ 140n {2*(tu+5m)*step} 160n {2*hf*step} 200n {2*hf*step} 200.1n {2*(tl-5m)*step}
+ 240n {2*(tl-5m)*step} 260n {2*hr*step} 300n {2*hr*step} 300.1n {2*(tu+1m)*step}
+ 400n {2*(tu+1m)*step} 410n {2*(tu+5m)*step} 420n {2*hf*step} 450n {2*hf*step} 450.1n {2*(tl-1m)*step}
+ 550n {2*(tl-1m)*step} 600n {2*(tl-5m)*step} 600.1n {2*(tu+5m)*step}
+ 700n {2*(tu+5m)*step} 700.1n {2*(tl-5m)*step} 800n {2*(tl-5m)*step})

* DIVIDER
* The compensated divider is modelled by its two halves, 120 kOhm with 0.5 pF across each,
* driven from a source at twice fb. fb then sees 60 kOhm and 1 pF, and source steps reach fb
* without the resistive time constant, as they do in the loop.
Rtop divsel fb 120k
Ctop divsel fb 0.5p
Rbot fb 0 120k
Cbot fb 0 0.5p

* DEVICE UNDER TEST
Xdut fb vref ibias pass bias_ok vcore 0 comparator

* LOAD
* clock-gate input as one inverter, plus 10 fF of wire
XLn gate_out pass 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLp gate_out pass vcore vcore sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCw pass 0 cap_cmim w=2.58u l=2.58u
XLn2 gate_ok bias_ok 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLp2 gate_ok bias_ok vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.control
save v(fb) v(vref) v(pass) v(bias_ok) v(vcore) i(vsup)

* TRIP POINTS AND REST CURRENT
* Every long run holds its step to 1 ns, so a flip of the decision stage spans several
* steps. Without the ceiling a flip inside a 10 ns step stopped the solver on mismatch samples.
tran 10n 18u 0 1n
let vhalf = 0.5*v(vcore)[0]
let tup = -1
let tdn = -1
meas tran tup when v(pass)=$&vhalf fall=1 td=1u
meas tran tdn when v(pass)=$&vhalf rise=1 td=10u
if (tup < 0) | (tdn < 0)
  echo "comparator: no trip found on the triangle"
  quit
end
meas tran fbup find v(fb) at=tup
meas tran fbdn find v(fb) at=tdn
meas tran vrefv avg v(vref) from=0.5u to=1u
meas tran ipass avg i(vsup) from=0.5u to=1u
meas tran iskip avg i(vsup) from=9.5u to=10u
meas tran okon avg v(bias_ok) from=0.5u to=1u
let hyst = 1000*(fbup - fbdn)
let offset = 1000*(0.5*(fbup + fbdn) - vrefv)
let iworst = -1e6*ipass
if -1e6*iskip > iworst
  let iworst = -1e6*iskip
end
echo "hysteresis_mv = $&hyst"
echo "offset_mv = $&offset"
echo "trip_upper_v = $&fbup"
echo "trip_lower_v = $&fbdn"
let ipassua = -1e6*ipass
let iskipua = -1e6*iskip
echo "current_pass_ua = $&ipassua"
echo "current_skip_ua = $&iskipua"
echo "current_ua = $&iworst"
echo "bias_ok_on_v = $&okon"
set upsave = "$&fbup"
set downsave = "$&fbdn"

* OVERDRIVE DELAY
* Each step starts from the centre of the window with the previous decision held, except the
* last two, which start 5 mV beyond the opposite trip point. Time runs from fb crossing the
* trip point of its direction, because on a mismatch sample the trip points can both sit on
* one side of vref.
alterparam tu = $&fbup
alterparam tl = $&fbdn
alterparam step = 1
reset
tran 10p 800n
let vhalf = 0.5*v(vcore)[0]
let trips = vector(2)
let trips[0] = $upsave
let trips[1] = $downsave
set names = ( d5r d5f d1r d1f d5ro d5fo )
set starts = ( 99n 199n 299n 449n 599n 699n )
set fbdir = ( rise fall rise fall rise fall )
set passdir = ( fall rise fall rise fall rise )
let k = 0
let ends = vector(6)
let ends[0] = 101n
let ends[1] = 201n
let ends[2] = 301n
let ends[3] = 451n
let ends[4] = 601n
let ends[5] = 701n
let delays = vector(6)
repeat 6
  let k1 = k + 1
  set n = $names[$&k1]
  set st = $starts[$&k1]
  set fd = $fbdir[$&k1]
  set pd = $passdir[$&k1]
  let tfb = -1
  let tpass = -1
  let vr = trips[k % 2]
  meas tran tfb when v(fb)=$&vr $fd=1 td=$st
  meas tran tpass when v(pass)=$&vhalf $pd=1 td=$st
  if (tfb < 0) | (tpass < 0) | (tfb > ends[k])
    echo "comparator: step $n did not cross vref or did not switch pass"
    quit
  end
  let delays[k] = 1e9*(tpass - tfb)
  let k = k + 1
end
let d5 = max(delays[0], delays[1])
let d1 = max(delays[2], delays[3])
let d5o = max(delays[4], delays[5])
echo "delay_5mv_ns = $&d5"
echo "delay_1mv_ns = $&d1"
echo "delay_5mv_outside_ns = $&d5o"
let x = delays[0]
echo "delay_5mv_skip_ns = $&x"
let x = delays[1]
echo "delay_5mv_pass_ns = $&x"
let x = delays[2]
echo "delay_1mv_skip_ns = $&x"
let x = delays[3]
echo "delay_1mv_pass_ns = $&x"

* BIAS MONITOR
alterparam step = 0
alterparam ibon = 0
alterparam ibramp = 5u
reset
tran 5n 11u 0 1n
let vhalf = 0.5*v(vcore)[0]
let ibtrip = -1
meas tran okoff find v(bias_ok) at=0.45u
meas tran passoff find v(pass) at=0.45u
meas tran tok when v(bias_ok)=$&vhalf rise=1
if tok < 0
  echo "comparator: bias_ok never rose on the ibias ramp"
  quit
end
let ibtrip = 1e6*5u*(tok - 0.5u)/10u
echo "bias_ok_off_v = $&okoff"
echo "pass_unbiased_v = $&passoff"
echo "bias_ok_trip_ua = $&ibtrip"
.endc
.end
