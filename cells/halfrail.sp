.subckt halfrail vin vcore vss vout vref ibias clk en trim0 trim1 trim2 trim3

* CONTROL ON VCORE
xdivider vout fb fbh trim0 trim1 trim2 trim3 vcore vss divider
xcomparator fb vref ibias pass bias_ok vcore vss comparator
xdetect fbh vref ibias bias_ok ok okb vcore vss vout_detect
xclock_gate clk pass en bias_ok gck vcore vss clock_gate
xnonoverlap gck p1 p1b p2 p2b vcore vss nonoverlap

* VIN DOMAIN
xshift1 p1 p1b h1 h1b vin vss level_shifter
xshift2 p2 p2b h2 h2b vin vss level_shifter
xshift3 ok okb hok hokb vin vss level_shifter
xdriver h1 h1b h2 h2b hokb g1 g2 g3 g3s g4 vin vss gate_driver
xstage vin vout vss g1 g2 g3 g3s g4 power_stage

* VCORE DECOUPLING
* 18 pF of MIM holds the core rail through the phase edges against the 1 Ohm feed
xvcore_decap vcore vss cap_cmim w=73u l=73u
xvcore_decap2 vcore vss cap_cmim w=73u l=73u
xvcore_decap3 vcore vss cap_cmim w=40u l=40u

* WIRE LOAD ESTIMATES
* fb and pass run a few tens of um inside the core
xfb_wire_est fb vss cparasitic c=5f
xpass_wire_est pass vss cparasitic c=5f
xgck_wire_est gck vss cparasitic c=5f
* phases cross to the shifters at the stage, about 150 um each
xp1_wire_est p1 vss cparasitic c=20f
xp1b_wire_est p1b vss cparasitic c=20f
xp2_wire_est p2 vss cparasitic c=20f
xp2b_wire_est p2b vss cparasitic c=20f
* gate straps along the switch arrays, about 400 um of wide Metal2 each
xg1_wire_est g1 vss cparasitic c=80f
xg2_wire_est g2 vss cparasitic c=60f
xg3_wire_est g3 vss cparasitic c=40f
xg3s_wire_est g3s vss cparasitic c=40f
xg4_wire_est g4 vss cparasitic c=80f
.ends halfrail
