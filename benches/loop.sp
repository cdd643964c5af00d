halfrail loop at mid trim code and 1 mA
.include $ROOT/cells/halfrail.sp

.param iload=1m tstop=3u code=8 vstart=1.19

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
* the bias current is drawn from the core supply, so it counts in the rail current
iibias vcore_src ibias 5u
ven en_src 0 {vcore}
ren en_src en 1k
vtrim0 trim0 0 {vcore*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vcore*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vcore*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vcore*(floor(code/8)-2*floor(code/16))}

xdut vin vcore 0 vout vref ibias clk en trim0 trim1 trim2 trim3 halfrail
iload vout 0 {iload}

* start parked in phase 2 near the set point
.ic v(vout)={vstart} v(xdut.xstage.ct)={vstart} v(xdut.xstage.cb)=0
* KLU gave the loop's means and ripples of Sparse 1.3 within 0.1 mV at tt,
* ss_hot and ff_cold in about 12 % less CPU
.options method=gear klu
* a 70 ps ceiling on the step: a latch that flips inside a longer step sends
* Newton to kilovolts and the PSP models to NaN (doc/notes/loop-convergence.md);
* 70 ps gave the loop's figures of 50 ps within 0.05 mV at every corner
.tran 0.5n {tstop} 0 70p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vcore) v(xdut.gck) v(xdut.pass) v(xdut.xstage.cb) i(vvin) i(vvcore) i(iload)
run
wrdata loop.txt v(vout) v(vin) v(vcore) v(xdut.gck) v(xdut.pass) v(xdut.xstage.cb) i(vvin) i(vvcore)
.endc
.end
