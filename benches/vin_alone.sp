halfrail input supply alone, core rail held at 0 V
.include $ROOT/cells/halfrail.sp

.param tstop=2u trise=1u

* SUPPLIES AND SOURCES
* vin rises from 0 V, so every shifter latch powers up through its own
* transient and not from an operating point that the solver picks
vvin vin_src 0 pwl(0 0 20n 0 {20n+trise} {vdd})
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 0
rvcore vcore_src vcore 1
* the clock driver sits on the absent core rail
rclk vcore_src clk 50
vvref vref_src 0 0.6
rvref vref_src vref 1k
iibias vcore_src ibias 5u
ren vcore en 1k

xdut vin vcore 0 vout vref ibias clk en 0 0 0 vcore halfrail
rload vout 0 2.4k

.options method=gear
* a 70 ps ceiling on the step, as in the loop deck (doc/notes/loop-convergence.md)
.tran 0.5n {tstop} 0 70p

.control
save v(vout) v(vin) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4)
save v(xdut.h1) v(xdut.h1b) v(xdut.h2) v(xdut.h2b) v(xdut.hok) v(xdut.hokb)
run
meas tran vout_peak max v(vout)
meas tran vin_top max v(vin)
echo "vout_v = $&vout_peak"
echo "vin_v = $&vin_top"

* SWITCH GATES
* gate drive of each switch against ground, which vout and the plates are
* held near; S1 is a pMOS from vin. Judged once vin is above 2 V, because
* below that the buffers' pMOS have not yet turned on to follow it.
let up = v(vin) gt 2.0
let drive1 = vecmax((v(vin) - v(xdut.g1)) * up)
let drive2 = vecmax((v(xdut.g2)) * up)
let drive3 = vecmax((v(xdut.g3)) * up)
let drive3s = vecmax((v(xdut.g3s)) * up)
let drive4 = vecmax((v(xdut.g4)) * up)
let gate_drive = max(max(max(drive1, drive2), max(drive3, drive3s)), drive4)
echo "gate_drive_v = $&gate_drive"

* SHIFTER STATES
* every shifter must hold out low and outb at vin; the larger of out and
* vin - outb is how far a latch has gone towards asking for its switch
let on1 = vecmax((v(xdut.h1)) * up)
let on1b = vecmax((v(vin) - v(xdut.h1b)) * up)
let on2 = vecmax((v(xdut.h2)) * up)
let on2b = vecmax((v(vin) - v(xdut.h2b)) * up)
let onok = vecmax((v(xdut.hok)) * up)
let onokb = vecmax((v(vin) - v(xdut.hokb)) * up)
let shifter_on = max(max(max(on1, on1b), max(on2, on2b)), max(onok, onokb))
echo "shifter_on_v = $&shifter_on"
.endc
.end
