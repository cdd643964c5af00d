.subckt comparator fb vref ibias pass bias_ok vcore vss

* BIAS
XMB ibias ibias vss vss sg13_lv_nmos w=5u l=5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u  ; 1 uA a 1u/5u finger, the unit of the mirrors below; long, because the preamplifier gain rests on the XMT1 to XMR1 ratio
XMR1 rt ibias vss vss sg13_lv_nmos w=7u l=5u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u  ; 7 uA, the bleed reference; its error sets the preamplifier gain
XMR2 rd vref rt vss sg13_lv_nmos w=7.6u l=1u ng=4 as=2.014p ad=1.444p ps=13.52u pd=9.12u  ; near the preamplifier density, so rd tracks the preamplifier branch
XMR3 rd rd vcore vcore sg13_lv_pmos w=3.4u l=2u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u  ; 3.5/3.4 of the 7 uA reaches each bleed, so the preamplifier gain holds with the hysteresis current in one diode

* PREAMPLIFIER
XMT1 tail1 ibias vss vss sg13_lv_nmos w=15u l=5u ng=15 as=3p ad=3p ps=22u pd=22u  ; 15 uA
XM1 pa fb tail1 vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; weak inversion; 6 um2 keeps fb under 40 fF, offset sigma about 2.3 mV
XM2 pb vref tail1 vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; matches XM1
XMC1 pa rd vcore vcore sg13_lv_pmos w=3.5u l=2u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u  ; 7.2 uA bleed, strong inversion so its noise and drain capacitance stay small
XMC2 pb rd vcore vcore sg13_lv_pmos w=3.5u l=2u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u  ; matches XMC1
XM3 pa pa vcore vcore sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; about 0.3 uA left by the bleed, with the hysteresis current on one side; weak inversion, gain set by a current ratio
XM4 pb pb vcore vcore sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; matches XM3

* DECISION STAGE
XMT2 tail2 ibias vss vss sg13_lv_nmos w=14u l=5u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u  ; 14 uA
XM7 la pa tail2 vss sg13_lv_nmos w=3u l=0.15u ng=2 as=0.51p ad=0.57p ps=3.68u pd=4.76u  ; two fingers for gm/I and offset, divided by the preamplifier gain
XM8 lb pb tail2 vss sg13_lv_nmos w=3u l=0.15u ng=2 as=0.51p ad=0.57p ps=3.68u pd=4.76u  ; matches XM7
XM9 la la vcore vcore sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.6u pd=5.4u  ; diode load, short for a fast decision; wide, so la stays high enough to drive the buffer at ss_cold
XM10 lb lb vcore vcore sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.6u pd=5.4u  ; matches XM9
XM11 la lb vcore vcore sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.24p ad=0.24p ps=3.2u pd=3.2u  ; half the diode, so the stage amplifies and never latches on its own; its mismatch gives offset, not hysteresis
XM12 lb la vcore vcore sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.24p ad=0.24p ps=3.2u pd=3.2u  ; matches XM11
XMF la bias_ok vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the skip state until bias_ok rises

* HYSTERESIS
* The output steers XMH's current into pb while pass is high and into pa while it is low, so
* the trip points sit 2*I(XMH)/gm(XM1) apart. Both are set by ratios to ibias and the tail.
XMH tailh ibias vss vss sg13_lv_nmos w=0.5u l=10.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 0.3 uA, 4.3 mV at tt
XMS1 pa vref tailh vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; gate at vref, the midpoint of the pass swing
XMS2 pb pass tailh vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matches XMS1

* OUTPUT BUFFER
XMT3 tail3 bd vss vss sg13_lv_nmos w=1.8u l=1.3u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.76u  ; tail from the mirror
XM13 bd la tail3 vss sg13_lv_nmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.58u  ; 0.3 um has a lower threshold than 0.13 um, so the buffer keeps some current at ss_cold
XM14 bo lb tail3 vss sg13_lv_nmos w=2.4u l=0.3u ng=4 as=0.52p ad=0.228p ps=4.5u pd=2.3u  ; twice XM13 against the 2:1 mirror, so bo switches at la = lb
XM15 bd bd vcore vcore sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror diode, short for a small node
XM16 bo bd vcore vcore sg13_lv_pmos w=1u l=0.2u ng=2 as=0.34p ad=0.19p ps=2.68u pd=1.38u  ; twice the diode, so bo rises on twice the tail current at ss_cold

* OUTPUT INVERTER
XM17 pass bo vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; drives the clock-gate input and its wire
XM18 pass bo vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; near twice the nMOS for even edges

* BIAS MONITOR
XMR5 ot ibias vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small check current, so bias_ok trips between 1.0 and 2.0 uA of ibias
XMR6 od od ot vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; diode, so the check needs the headroom of the decision stage
XMR7 od od vcore vcore sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same finger as XMR4
XMR4 sense od vcore vcore sg13_lv_pmos w=1.5u l=1u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u  ; three times the check current pulls sense up
XMW sense vref vss vss sg13_lv_nmos w=0.15u l=14u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-down from vref, not from vcore
XMI1 senseb sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small inverters, sense moves slowly
XMI2 senseb sense vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice the nMOS
XMI3 bias_ok senseb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the clock-gate input
XMI4 bias_ok senseb vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice the nMOS
.ends comparator
