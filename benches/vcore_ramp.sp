halfrail core rail ramped in 100 ns under a live input, en tied to the core rail
.include $ROOT/cells/halfrail.sp

* Two copies of the converter: vcore ramped in 100 ns, and vcore held at 0 V.
* vin is up from the start in each, en follows vcore and each output carries
* 0.5 mA. The 10 us ramp is in vcore_ramp_slow.sp.
.param tstop=4u

* the clock and en drivers sit on the ramped rail, so their swing follows it
.subckt ramp_case vin_src vcore_src vref_src clk_unit vout
bclk clk_src 0 v = v(vcore_src) * v(clk_unit)
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
* 10 Ohm across the bond wire is its loss above 1 GHz, and it keeps the 1 nH from
* ringing with the decoupling, which stalls ngspice's step control
rvin_damp vin_l vin 10
rvcore vcore_src vcore 1
rclk clk_src clk 50
rvref vref_src vref 1k
iibias vcore_src ibias 5u
ren vcore en 1k
xdut vin vcore 0 vout vref ibias clk en 0 0 0 vcore halfrail
* a resistor rather than a sink, so an output that never starts is not pulled below ground
rload vout 0 2.4k
.ends ramp_case

vvin vin_src 0 {vdd}
vvref vref_src 0 0.6
vclk clk_unit 0 pulse(0 1 5n 100p 100p 12.4n 25n)
vfast fast_src 0 pwl(0 0 0.5u 0 0.6u {vcore})
vnone none_src 0 0
xfast vin_src fast_src vref_src clk_unit vout_fast ramp_case
xnone vin_src none_src vref_src clk_unit vout_none ramp_case

* a tighter tolerance than the loop's, which lets these runs past the
* switching edges where ngspice's step control stalls (doc/notes/loop-convergence.md)
.options method=gear reltol=1e-4
.tran 1n {tstop}

.control
save v(vout_fast) v(vout_none)
run
meas tran fast_peak max v(vout_fast)
meas tran none_peak max v(vout_none)
meas tran fast_end avg v(vout_fast) from=3u to=4u
echo "peak_v = $&fast_peak"
echo "end_v = $&fast_end"
echo "vin_alone_vout_v = $&none_peak"
.endc
.end
