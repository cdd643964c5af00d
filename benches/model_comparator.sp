comparator trip points and delay for the loop model

* SUPPLIES AND BIAS
* rail follows the corner; a number here runs another core voltage
.param rail={vcore}
.param ibon=5u
Vsup vsup 0 {rail}
Rsup vsup vcore 1
Ibias vcore ibias dc {ibon}

* REFERENCE
Vref vrefsrc 0 0.6
Rref vrefsrc vref 1k

* SIGNAL AT FB
* step = 0 gives the triangle at 12 mV/us for the trip points, step = 1 the overdrive steps
* around the trip points tu and tl that the triangle found.
.param step=0 tu=0.602 tl=0.598
Vtri divmid 0 pwl(0 {2*(0.6-10m)*(1-step)} 1u {2*(0.6-10m)*(1-step)}
+ 2.667u {2*(0.6+10m)*(1-step)} 3.167u {2*(0.6+10m)*(1-step)} 4.833u {2*(0.6-10m)*(1-step)})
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
save v(fb) v(vref) v(pass) v(vcore)

* TRIP POINTS
* The decision stage flips within a few hundred ps, so the step is held to
* 200 ps; a 10 ns step across the flip stopped in the solver on a sample.
tran 10n 4.9u 0 200p
let vhalf = 0.5*v(vcore)[0]
let tup = -1
let tdn = -1
meas tran tup when v(pass)=$&vhalf fall=1 td=1u
meas tran tdn when v(pass)=$&vhalf rise=1 td=3.167u
if (tup < 0) | (tdn < 0)
  echo "comparator: no trip found on the triangle"
  quit
end
meas tran fbup find v(fb) at=tup
meas tran fbdn find v(fb) at=tdn
meas tran vrefv avg v(vref) from=0.5u to=1u
let hyst = 1000*(fbup - fbdn)
let offset = 1000*(0.5*(fbup + fbdn) - vrefv)
echo "hysteresis_mv = $&hyst"
echo "offset_mv = $&offset"
echo "trip_upper_v = $&fbup"
echo "trip_lower_v = $&fbdn"
set upsave = "$&fbup"
set downsave = "$&fbdn"

* DELAY AT 5 MV AND 1 MV
* the first steps of the comparator bench, from the window centre to 5 mV and
* then 1 mV beyond each trip point
alterparam tu = $&fbup
alterparam tl = $&fbdn
alterparam step = 1
reset
tran 10p 550n 0 50p
let vhalf = 0.5*v(vcore)[0]
let tfr = -1
let tpr = -1
let tff = -1
let tpf = -1
meas tran tfr when v(fb)=$upsave rise=1 td=99n
meas tran tpr when v(pass)=$&vhalf fall=1 td=99n
meas tran tff when v(fb)=$downsave fall=1 td=199n
meas tran tpf when v(pass)=$&vhalf rise=1 td=199n
if (tfr < 0) | (tpr < 0) | (tff < 0) | (tpf < 0) | (tfr > 101n) | (tff > 201n)
  echo "comparator: a step did not cross its trip point or did not switch pass"
  quit
end
let d5 = 1e9*max(tpr - tfr, tpf - tff)
echo "delay_5mv_ns = $&d5"
let tfr1 = -1
let tpr1 = -1
let tff1 = -1
let tpf1 = -1
meas tran tfr1 when v(fb)=$upsave rise=1 td=299n
meas tran tpr1 when v(pass)=$&vhalf fall=1 td=299n
meas tran tff1 when v(fb)=$downsave fall=1 td=449n
meas tran tpf1 when v(pass)=$&vhalf rise=1 td=449n
if (tfr1 < 0) | (tpr1 < 0) | (tff1 < 0) | (tpf1 < 0) | (tfr1 > 301n) | (tff1 > 451n) | (tpr1 > 400n) | (tpf1 > 550n)
  echo "comparator: a 1 mV step did not cross its trip point or did not switch pass within 100 ns"
  quit
end
let d1 = 1e9*max(tpr1 - tfr1, tpf1 - tff1)
echo "delay_1mv_ns = $&d1"
.endc
.end
