halfrail en low for 1 us under a 5 mA sink, then back
.include $ROOT/cells/halfrail.sp

.param toff=0.2u ton=1.2u tstop=3.2u

* SUPPLIES AND SOURCES
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 {vcore}
rvcore vcore_src vcore 1
vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50
vvref vref_src 0 0.6
rvref vref_src vref 1k
iibias vcore_src ibias 5u
ven en_src 0 pwl(0 {vcore} {toff} {vcore} {toff+100p} 0 {ton} 0 {ton+100p} {vcore})
ren en_src en 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vcore}

xdut vin vcore 0 vout vref ibias clk en trim0 trim1 trim2 trim3 halfrail
* a sink, not a resistor, so the load stays at 5 mA however far vout falls
iload vout 0 5m

.ic v(vout)=1.19 v(xdut.xstage.ct)=1.19 v(xdut.xstage.cb)=0
.options method=gear
* a 70 ps ceiling on the step: a latch that flips inside a longer step sends
* Newton to kilovolts and the PSP models to NaN (doc/notes/loop-convergence.md);
* 70 ps gave the loop's figures of 50 ps within 0.05 mV at every corner
.tran 0.5n {tstop} 0 70p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.gck) v(xdut.ok) v(xdut.xstage.cb)
run
wrdata enable_gap.txt v(vout) v(xdut.gck) v(xdut.ok) v(xdut.xstage.cb)
.endc
.end
