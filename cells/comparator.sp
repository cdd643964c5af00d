.subckt comparator fb vref ibias pass bias_ok vcore vss

* BIAS
XMB ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u  ; 1 uA a 1u/1u finger, the unit of the mirrors below
XMR1 rt ibias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA
XMR2 rd vref rt vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; preamplifier density, so rd tracks the preamplifier branch
XMR3 rd rd vcore vcore sg13_lv_pmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u  ; 0.25 uA a finger, same finger as the bleeds

* PREAMPLIFIER
XMT1 tail1 ibias vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; 8 uA
XM1 pa fb tail1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; weak inversion; 8 um2 for about 2 mV offset sigma
XM2 pb vref tail1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; matches XM1
XMC1 pa rd vcore vcore sg13_lv_pmos w=6u l=1u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u  ; 3 uA bleed, so the diode carries 1 uA and the gain is about 4
XMC2 pb rd vcore vcore sg13_lv_pmos w=6u l=1u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u  ; matches XMC1
XM3 pa pa vcore vcore sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; weak inversion, gain set by a current ratio only
XM4 pb pb vcore vcore sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; matches XM3

* DECISION STAGE
XMT2 tail2 ibias vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u  ; 10 uA
XM7 la pa tail2 vss sg13_lv_nmos w=1.5u l=0.15u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; small, its offset is divided by the preamplifier gain
XM8 lb pb tail2 vss sg13_lv_nmos w=1.5u l=0.15u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; matches XM7
XM9 la la vcore vcore sg13_lv_pmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u  ; diode load, small for a fast decision
XM10 lb lb vcore vcore sg13_lv_pmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u  ; matches XM9
XM11 la lb vcore vcore sg13_lv_pmos w=1.45u l=0.13u ng=5 as=0.319p ad=0.319p ps=3.94u pd=3.94u  ; 1.61 times the diode sets 4 mV of hysteresis at fb
XM12 lb la vcore vcore sg13_lv_pmos w=1.45u l=0.13u ng=5 as=0.319p ad=0.319p ps=3.94u pd=3.94u  ; matches XM11
XMF la bias_ok vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the skip state until bias_ok rises

* OUTPUT BUFFER
XMT3 tail3 bd vss vss sg13_lv_nmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; tail from the mirror; wide enough to switch at ss_cold
XM13 bd la tail3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; 0.6u keeps the load on the decision stage small
XM14 bo lb tail3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; matches XM13
XM15 bd bd vcore vcore sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 1:1 mirror, short for a small node
XM16 bo bd vcore vcore sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matches XM15

* OUTPUT INVERTER
XM17 pass bo vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the clock-gate input and 10 fF of wire
XM18 pass bo vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice the nMOS for even edges

* BIAS MONITOR
XMR5 ot ibias vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 0.15 uA check current
XMR6 od od ot vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; diode, so the check needs the headroom of the decision stage
XMR7 od od vcore vcore sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same finger as XMR4
XMR4 sense od vcore vcore sg13_lv_pmos w=1.5u l=1u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u  ; three times the check current pulls sense up
XMW sense vref vss vss sg13_lv_nmos w=0.15u l=14u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-down from vref, not from vcore
XMI1 senseb sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small inverters, sense moves slowly
XMI2 senseb sense vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice the nMOS
XMI3 bias_ok senseb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the clock-gate input
XMI4 bias_ok senseb vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; twice the nMOS

.ends comparator
