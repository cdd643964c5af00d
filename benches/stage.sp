halfrail power stage with every cycle passed at 5 mA
* The chain from the clock gate to the switches, wired as in halfrail, with
* pass, en and bias_ok held high so that every clock cycle is a pulse.

.param iload=5m tstart=0.3u tstop=1.5u

* SUPPLIES AND SOURCES
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 {vcore}
rvcore vcore_src vcore 1
vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50
vhigh high_src 0 {vcore}
rhigh high_src high 1k

* CHAIN
* the output detector is replaced by a source holding ok high (vout above its threshold)
vlow low 0 0
xdut vin vcore 0 vout clk high low stage_chain
.subckt stage_chain vin vcore vss vout clk high low
xclock_gate clk high high high gck vcore vss clock_gate
xnonoverlap gck p1 p1b p2 p2b vcore vss nonoverlap
xshift1 p1 p1b h1 h1b vin vss level_shifter
xshift2 p2 p2b h2 h2b vin vss level_shifter
xshift3 high low hok hokb vin vss level_shifter
xdriver h1 h1b h2 h2b hokb g1 g2 g3 g3s g4 vin vss gate_driver
xstage vin vout vss g1 g2 g3 g3s g4 power_stage
xvcore_decap vcore vss cap_cmim w=73u l=73u
xvcore_decap2 vcore vss cap_cmim w=73u l=73u
xvcore_decap3 vcore vss cap_cmim w=40u l=40u
xp1_wire_est p1 vss cparasitic c=20f
xp1b_wire_est p1b vss cparasitic c=20f
xp2_wire_est p2 vss cparasitic c=20f
xp2b_wire_est p2b vss cparasitic c=20f
xg1_wire_est g1 vss cparasitic c=80f
xg2_wire_est g2 vss cparasitic c=60f
xg3_wire_est g3 vss cparasitic c=60f
xg3s_wire_est g3s vss cparasitic c=20f
xg4_wire_est g4 vss cparasitic c=80f
.ends stage_chain

iload vout 0 {iload}

* start near the loaded output, Cfly parked across it
.ic v(vout)={vdd/2-0.23} v(xdut.xstage.ct)={vdd/2-0.23} v(xdut.xstage.cb)=0
.options method=gear
* 50 ps maximum step: a latch flipping inside a long step stalls the solver
.tran 0.5n {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vcore) v(xdut.gck) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4) v(xdut.xstage.cb) i(vvin) i(vvcore)
run
wrdata stage.txt v(vout) v(vin) v(vcore) v(xdut.gck) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4) v(xdut.xstage.cb) i(vvin) i(vvcore)
.endc
.end
