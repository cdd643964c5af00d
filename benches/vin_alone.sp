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
save v(vout) v(vin)
run
meas tran vout_peak max v(vout)
meas tran vin_top max v(vin)
echo "vout_v = $&vout_peak"
echo "vin_v = $&vin_top"
.endc
.end
