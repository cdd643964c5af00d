halfrail core rail ramped in 10 us under a live input, en tied to the core rail
.include $ROOT/cells/halfrail.sp

.param tstop=11.05u tstep=10u

* SUPPLIES AND SOURCES
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 pwl(0 0 10u {vcore})
rvcore vcore_src vcore 1
* the clock driver sits on the ramped rail, so its swing follows it
vclk clk_unit 0 pulse(0 1 5n 100p 100p 12.4n 25n)
bclk clk_src 0 v = v(vcore_src) * v(clk_unit)
rclk clk_src clk 50
vvref vref_src 0 0.6
rvref vref_src vref 1k
iibias vcore_src ibias 5u
ren vcore en 1k

xdut vin vcore 0 vout vref ibias clk en 0 0 0 vcore halfrail
* a resistor rather than a sink, so an output that never starts is not pulled below ground
rload vout 0 2.4k
* after the ramp a further 800 Ohm (2 mA in all), so that the mean over whole
* pulse periods needs only a short window; a step down cannot raise the peak
bafter vout 0 i = v(vout) / 800 * max(0, min(1, (time - {tstep}) / 100n))

* KLU, as the loop and regulation decks
.options method=gear klu
.tran 0.5n {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.gck)
run
meas tran ramp_peak max v(vout)
echo "peak_v = $&ramp_peak"
wrdata vcore_ramp_slow.txt v(vout) v(xdut.gck)
.endc
.end
