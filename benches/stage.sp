halfrail power stage with every cycle passed at 5 mA
* The chain from the clock gate to the switches, wired as in halfrail, with
* pass, en and bias_ok held high so that every clock cycle is a pulse.

.param iload=5m tstart=0.3u tstop=1.5u vstart={vdd/2-0.23}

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

* the post checks the first sample of vout against this copy of the .ic
vstart_ref start_ref 0 {vstart}
rstart_ref start_ref 0 1meg

* CHAIN
xdut vin vcore 0 vout clk high stage_chain
.subckt stage_chain vin vcore vss vout clk high
xclock_gate clk high high high gck vcore vss clock_gate
xnonoverlap gck p1 p1b p2 p2b vcore vss nonoverlap
xshift1 p1 p1b h1 h1b vin vss level_shifter
xshift2 p2 p2b h2 h2b vin vss level_shifter
xshift3 ok okb hok hokb vin vss level_shifter
xdriver h1 h1b h2 h2b hokb g1 g2 g3 g3s g4 vin vss gate_driver
xstage vin vout vss g1 g2 g3 g3s g4 power_stage

* ok asserted by vcore logic, as the detector gives it above 1.05 V at vout;
* the same inverter as the detector's output
xtie_n okb vcore vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtie_p okb vcore vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_n ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xok_p ok okb vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xvcore_decap vcore vss cap_cmim w=73u l=73u
xvcore_decap2 vcore vss cap_cmim w=73u l=73u
xvcore_decap3 vcore vss cap_cmim w=40u l=40u
xp1_wire_est p1 vss cparasitic c=20f
xp1b_wire_est p1b vss cparasitic c=20f
xp2_wire_est p2 vss cparasitic c=20f
xp2b_wire_est p2b vss cparasitic c=20f
xg1_wire_est g1 vss cparasitic c=80f
xg2_wire_est g2 vss cparasitic c=60f
xg3_wire_est g3 vss cparasitic c=40f
xg3s_wire_est g3s vss cparasitic c=40f
xg4_wire_est g4 vss cparasitic c=80f
.ends stage_chain

iload vout 0 {iload}

* start near the loaded output, Cfly parked across it
.ic v(vout)={vstart} v(xdut.xstage.ct)={vstart} v(xdut.xstage.cb)=0
* The rest state of the clock-low phase as a starting guess: without it the
* operating point failed in gmin and source stepping at ff_cold
* (doc/notes/operating-point-power-up.md)
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vcore} v(xdut.p2)={vcore} v(xdut.p2b)=0 v(xdut.gck)=0
+ v(xdut.ok)={vcore} v(xdut.okb)=0 v(xdut.h1)=0 v(xdut.h1b)={vdd} v(xdut.h2)={vdd} v(xdut.h2b)=0
+ v(xdut.hok)={vdd} v(xdut.hokb)=0 v(xdut.g1)={vdd} v(xdut.g2)=0 v(xdut.g3)={vdd} v(xdut.g3s)={vdd} v(xdut.g4)={vdd}
.options method=gear
* a 50 ps ceiling on the step: a latch that flips inside a longer step sends
* Newton to kilovolts and the PSP models to NaN (doc/notes/loop-convergence.md)
.tran 0.5n {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vcore) v(start_ref) v(xdut.gck) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4)
save v(xdut.xstage.ct) v(xdut.xstage.cb) i(vvin) i(vvcore)
save @n.xdut.xstage.xs1.nsg13_hv_pmos[ids] @n.xdut.xstage.xs2.nsg13_hv_nmos[ids] @n.xdut.xstage.xs3.nsg13_hv_nmos[ids]
save @n.xdut.xstage.xs3s.nsg13_hv_nmos[ids] @n.xdut.xstage.xs4.nsg13_hv_nmos[ids]
run

* the .ic of vout and the channel currents of the switches
let ic_vout = v(start_ref)
let i_s1 = @n.xdut.xstage.xs1.nsg13_hv_pmos[ids]
let i_s2 = @n.xdut.xstage.xs2.nsg13_hv_nmos[ids]
let i_s3 = @n.xdut.xstage.xs3.nsg13_hv_nmos[ids]
let i_s3s = @n.xdut.xstage.xs3s.nsg13_hv_nmos[ids]
let i_s4 = @n.xdut.xstage.xs4.nsg13_hv_nmos[ids]
wrdata stage.txt v(vout) v(vin) v(vcore) ic_vout v(xdut.gck) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4) v(xdut.xstage.ct) v(xdut.xstage.cb) i(vvin) i(vvcore) i_s1 i_s2 i_s3 i_s3s i_s4
.endc
.end
