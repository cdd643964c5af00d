halfrail core rail ramped in 100 ns under a live input, en tied to the core rail
.include $ROOT/cells/halfrail.sp

.param tstop=2.5u

* SUPPLIES AND SOURCES
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 pwl(0 0 20n 0 120n {vcore})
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

.options method=gear
.tran 0.5n {tstop} 0 50p

.control
save v(vout)
run
meas tran ramp_peak max v(vout)
meas tran ramp_end avg v(vout) from=2u to=2.5u
echo "peak_v = $&ramp_peak"
echo "end_v = $&ramp_end"
.endc
.end
