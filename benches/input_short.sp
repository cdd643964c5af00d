halfrail input transient at start-up from en into a shorted output
.include $ROOT/cells/halfrail.sp

.param code=8 ten=0.1u tstop=0.6u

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
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vcore})
ren en_src en 1k
vtrim0 trim0 0 {vcore*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vcore*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vcore*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vcore*(floor(code/8)-2*floor(code/16))}

xdut vin vcore 0 vout vref ibias clk en trim0 trim1 trim2 trim3 halfrail
* 0.1 Ohm holds vout near ground, so every cycle passes
rload vout 0 0.1

.ic v(vout)=0 v(xdut.xstage.ct)=0 v(xdut.xstage.cb)=0
.options method=gear
.tran 0.5n {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(xdut.xstage.cin) v(vout) v(xdut.xstage.ct) v(xdut.xstage.cb) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4)
run
wrdata input_short.txt v(vin) v(xdut.xstage.cin) v(vout) v(xdut.xstage.ct) v(xdut.xstage.cb) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4)
.endc
.end
