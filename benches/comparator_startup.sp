comparator start-up as vcore ramps with ibias present

* SUPPLIES AND BIAS
.param rail={vcore} ramp=100n
Vsup vsup 0 pwl(0 0 {ramp} {rail})
Rsup vsup vcore 1
* The bias generator sits on the input supply, which is up before the core
* rail, so ibias is present through the whole ramp.
Vvin vin 0 {vdd}
Ibias1 vin ibias1 dc 5u
Ibias2 vin ibias2 dc 5u

* REFERENCE
Vref vrefsrc 0 0.6
Rref vrefsrc vref 1k

* DIVIDERS
* fb sits 20 mV above vref on the first comparator and 20 mV below on the second. Each divider
* is the compensated one of the loop: 120 kOhm with 0.5 pF across each half.
Vhigh divhigh 0 {2*0.62}
Rtop1 divhigh fbhigh 120k
Ctop1 divhigh fbhigh 0.5p
Rbot1 fbhigh 0 120k
Cbot1 fbhigh 0 0.5p
Vlow divlow 0 {2*0.58}
Rtop2 divlow fblow 120k
Ctop2 divlow fblow 0.5p
Rbot2 fblow 0 120k
Cbot2 fblow 0 0.5p

* DEVICES UNDER TEST
Xskip fbhigh vref ibias1 passskip okskip vcore 0 comparator
Xpass fblow vref ibias2 passpass okpass vcore 0 comparator

* LOADS
* clock-gate inputs as inverters, plus 10 fF of wire on each pass
XL1n l1 passskip 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1p l1 passskip vcore vcore sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 passskip 0 cap_cmim w=2.58u l=2.58u
XL2n l2 passpass 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2p l2 passpass vcore vcore sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2 passpass 0 cap_cmim w=2.58u l=2.58u
XL3n l3 okskip 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL3p l3 okskip vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4n l4 okpass 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL4p l4 okpass vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.control
save v(vcore) v(passskip) v(passpass) v(okskip) v(okpass)
tran 1n 2u
let vfinal = v(vcore)[length(v(vcore)) - 1]
let vhi = 0.9*vfinal
let vlo = 0.1*vfinal
let vmid = 0.5*vfinal
let v99 = 0.99*vfinal

* TIME THE RAIL REACHES 99 PERCENT
let tready = -1
meas tran tready when v(vcore)=$&v99 rise=1
if tready < 0
  echo "comparator_startup: vcore never reached 99% of its final value"
  quit
end

* FINAL LEVELS
meas tran pskipend find v(passskip) at=1.99u
meas tran ppassend find v(passpass) at=1.99u
meas tran okskipend find v(okskip) at=1.99u
meas tran okpassend find v(okpass) at=1.99u
if (pskipend > vlo) | (ppassend < vhi) | (okskipend < vhi) | (okpassend < vhi)
  echo "comparator_startup: an output ends at the wrong level"
  echo "pass_skip_end_v = $&pskipend"
  echo "pass_pass_end_v = $&ppassend"
  quit
end

* LAST DEPARTURE FROM THE CORRECT LEVEL
* Each output's settling time is the last saved point at which it was outside its band
* (zero if it never was), taken on the vectors so that no measure can come up empty.
let tskip = vecmax(time*(v(passskip) gt vlo))
let tpass = vecmax(time*(v(passpass) lt vhi))
let tok = vecmax(time*((v(okskip) lt vhi) or (v(okpass) lt vhi)))
let tsettle = max(max(tskip, tpass), tok)

* Timed from the start of the ramp, because the outputs settle before the rail
* reaches 99%, so the time includes the ramp itself.
let settle = 1e6*tsettle
echo "time_us = $&settle"
let x = 1e6*tsettle
echo "settled_at_us = $&x"
let x = 1e6*tready
echo "rail_ready_at_us = $&x"

* PASS BEFORE THE COMPARATOR IS VALID
* Valid means bias_ok of the same comparator has risen through half the rail.
let tv1 = -1
let tv2 = -1
meas tran tv1 when v(okskip)=$&vmid rise=1
meas tran tv2 when v(okpass)=$&vmid rise=1
if (tv1 < 0) | (tv2 < 0)
  echo "comparator_startup: bias_ok never rose"
  quit
end
meas tran pk1 max v(passskip) from=0 to=$&tv1
meas tran pk2 max v(passpass) from=0 to=$&tv2
let pk = max(pk1, pk2)
echo "pass_peak_v_before_valid = $&pk"
meas tran pkskip max v(passskip) from=0 to=1.99u
echo "pass_peak_v_skip_side = $&pkskip"
let x = 1e6*tv1
echo "bias_ok_valid_skip_us = $&x"
let x = 1e6*tv2
echo "bias_ok_valid_pass_us = $&x"
.endc
.end
