halfrail start-up, four loads and efficiency in one run, trim code held
.include $ROOT/cells/halfrail.sp

.param code=8 vstart=0 rail0=1 ten=0.2u tload=2.7u t2=3.7u t1=5.2u t05=7.3u teff=10.2u tstop=11.3u vcorner={vdd}

* SUPPLIES AND SOURCES
* rail0 is the rails' share at time 0: 1 where the run starts from an
* operating point, 0 where the start-up run powers up from zero (uic) and the
* rails rise in 20 ns, settled 0.1 us before en
* vin moves to 3.3 V for the efficiency window at the end
vvin vin_src 0 pwl(0 {vcorner*rail0} 20n {vcorner} {teff} {vcorner} {teff+200n} 3.3)
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 pwl(0 {vcore*rail0} 20n {vcore})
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

* LOAD
* 240 Ohm through start-up, handed over in 100 ns to a sink that steps
* 5, 2, 1 and 0.5 mA, then 5 mA again for the efficiency window
bstart vout 0 i = v(vout) / 240 * max(0, min(1, ({tload} + 100n - time) / 100n))
iload vout 0 pwl(0 0 {tload} 0 {tload+100n} 5m {t2} 5m {t2+100n} 2m {t1} 2m {t1+100n} 1m
+ {t05} 1m {t05+100n} 0.5m {teff} 0.5m {teff+100n} 5m)

.ic v(vout)={vstart} v(xdut.xstage.ct)={vstart} v(xdut.xstage.cb)=0
* The rest state of the clock-low phase as a starting guess for the sample
* runs, which start from an operating point: without it the operating point of
* mismatch sample 2 at code 6 failed in gmin and source stepping
* (doc/notes/operating-point-power-up.md). The start-up run takes no operating
* point (uic), so it does not use this.
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vcore} v(xdut.p2)={vcore} v(xdut.p2b)=0 v(xdut.gck)=0
+ v(xdut.ok)={vcore} v(xdut.okb)=0 v(xdut.h1)=0 v(xdut.h1b)={vdd} v(xdut.h2)={vdd} v(xdut.h2b)=0
+ v(xdut.hok)={vdd} v(xdut.hokb)=0 v(xdut.g1)={vdd} v(xdut.g2)=0 v(xdut.g3)={vdd} v(xdut.g3s)={vdd} v(xdut.g4)={vdd}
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
save v(vout) v(vin) v(vcore) v(xdut.gck) v(xdut.xstage.cb) i(vvin) i(vvcore)
run
wrdata regulation.txt v(vout) v(vin) v(vcore) v(xdut.gck) v(xdut.xstage.cb) i(vvin) i(vvcore)
.endc
.end
