.subckt divider vout fb fbh trim0 trim1 trim2 trim3 vcore vss
.param shift=0                      ; centre shift at vout in mV, positive raises every code

* LADDER CONSTANTS
* Every rppd piece is 2 um wide. At 25 C typical a piece measures 35 ohm of
* heads plus 129.18 ohm per um of length. The section pieces are about 5 kohm
* and the tap pieces about 600 ohm, so the heads are 0.7% of a section and
* 6% of a tap step. The heads have their own temperature coefficient, which
* moves the codes by about 0.5 mV at vout at ss_hot. Pieces of equal length
* would cancel that, at six times the device count.
.param rsq=129.18 rhead=35 rtotal=240k

* TAP FRACTIONS
* Code c regulates at 1.155 V + 6 mV * c, so tap c sits at 0.6 V / vout(c).
.param vbase={1.155 + shift/1000} vstep=0.006
.param k0={0.6/(vbase + 0*vstep)}     k1={0.6/(vbase + 1*vstep)}
.param k2={0.6/(vbase + 2*vstep)}     k3={0.6/(vbase + 3*vstep)}
.param k4={0.6/(vbase + 4*vstep)}     k5={0.6/(vbase + 5*vstep)}
.param k6={0.6/(vbase + 6*vstep)}     k7={0.6/(vbase + 7*vstep)}
.param k8={0.6/(vbase + 8*vstep)}     k9={0.6/(vbase + 9*vstep)}
.param k10={0.6/(vbase + 10*vstep)}   k11={0.6/(vbase + 11*vstep)}
.param k12={0.6/(vbase + 12*vstep)}   k13={0.6/(vbase + 13*vstep)}
.param k14={0.6/(vbase + 14*vstep)}   k15={0.6/(vbase + 15*vstep)}
* fbh feeds the output detector, which trips near vout = 0.6 V / 0.57 = 1.053 V
.param kh=0.57

* PIECE LENGTHS IN UM
.param lhigh={((1 - kh)*rtotal/20 - rhead)/rsq}
.param lmid={((kh - k0)*rtotal/2 - rhead)/rsq}
.param llow={(k15*rtotal/22 - rhead)/rsq}
.param l0={((k0 - k1)*rtotal - rhead)/rsq}    l1={((k1 - k2)*rtotal - rhead)/rsq}
.param l2={((k2 - k3)*rtotal - rhead)/rsq}    l3={((k3 - k4)*rtotal - rhead)/rsq}
.param l4={((k4 - k5)*rtotal - rhead)/rsq}    l5={((k5 - k6)*rtotal - rhead)/rsq}
.param l6={((k6 - k7)*rtotal - rhead)/rsq}    l7={((k7 - k8)*rtotal - rhead)/rsq}
.param l8={((k8 - k9)*rtotal - rhead)/rsq}    l9={((k9 - k10)*rtotal - rhead)/rsq}
.param l10={((k10 - k11)*rtotal - rhead)/rsq} l11={((k11 - k12)*rtotal - rhead)/rsq}
.param l12={((k12 - k13)*rtotal - rhead)/rsq} l13={((k13 - k14)*rtotal - rhead)/rsq}
.param l14={((k14 - k15)*rtotal - rhead)/rsq}

* UPPER SECTION
* Each piece sits over an n-well tied to vout or over the substrate, in a
* pattern whose share over vout follows the ladder voltage. The body
* capacitance (about 0.4 pF in all) then draws no net current from the taps
* when vout steps, so they hold their ratio at high frequency.
xru1 vout u1 vout rppd w=2u l={lhigh*1u}
xru2 u1 u2 vout rppd w=2u l={lhigh*1u}
xru3 u2 u3 vout rppd w=2u l={lhigh*1u}
xru4 u3 u4 vout rppd w=2u l={lhigh*1u}
xru5 u4 u5 vout rppd w=2u l={lhigh*1u}
xru6 u5 u6 vout rppd w=2u l={lhigh*1u}
xru7 u6 u7 vss rppd w=2u l={lhigh*1u}
xru8 u7 u8 vout rppd w=2u l={lhigh*1u}
xru9 u8 u9 vout rppd w=2u l={lhigh*1u}
xru10 u9 u10 vout rppd w=2u l={lhigh*1u}
xru11 u10 u11 vout rppd w=2u l={lhigh*1u}
xru12 u11 u12 vss rppd w=2u l={lhigh*1u}
xru13 u12 u13 vout rppd w=2u l={lhigh*1u}
xru14 u13 u14 vout rppd w=2u l={lhigh*1u}
xru15 u14 u15 vout rppd w=2u l={lhigh*1u}
xru16 u15 u16 vss rppd w=2u l={lhigh*1u}
xru17 u16 u17 vout rppd w=2u l={lhigh*1u}
xru18 u17 u18 vout rppd w=2u l={lhigh*1u}
xru19 u18 u19 vss rppd w=2u l={lhigh*1u}
xru20 u19 fbh vout rppd w=2u l={lhigh*1u}
xru21 fbh u21 vss rppd w=2u l={lmid*1u}
xru22 u21 t0 vout rppd w=2u l={lmid*1u}

* TAP CHAIN
xrs0 t0 t1 vout rppd w=2u l={l0*1u}
xrs1 t1 t2 vss rppd w=2u l={l1*1u}
xrs2 t2 t3 vout rppd w=2u l={l2*1u}
xrs3 t3 t4 vss rppd w=2u l={l3*1u}
xrs4 t4 t5 vout rppd w=2u l={l4*1u}
xrs5 t5 t6 vss rppd w=2u l={l5*1u}
xrs6 t6 t7 vout rppd w=2u l={l6*1u}
xrs7 t7 t8 vss rppd w=2u l={l7*1u}
xrs8 t8 t9 vout rppd w=2u l={l8*1u}
xrs9 t9 t10 vss rppd w=2u l={l9*1u}
xrs10 t10 t11 vout rppd w=2u l={l10*1u}
xrs11 t11 t12 vss rppd w=2u l={l11*1u}
xrs12 t12 t13 vout rppd w=2u l={l12*1u}
xrs13 t13 t14 vss rppd w=2u l={l13*1u}
xrs14 t14 t15 vout rppd w=2u l={l14*1u}

* LOWER SECTION
xrd1 t15 d1 vss rppd w=2u l={llow*1u}
xrd2 d1 d2 vout rppd w=2u l={llow*1u}
xrd3 d2 d3 vss rppd w=2u l={llow*1u}
xrd4 d3 d4 vout rppd w=2u l={llow*1u}
xrd5 d4 d5 vss rppd w=2u l={llow*1u}
xrd6 d5 d6 vss rppd w=2u l={llow*1u}
xrd7 d6 d7 vout rppd w=2u l={llow*1u}
xrd8 d7 d8 vss rppd w=2u l={llow*1u}
xrd9 d8 d9 vss rppd w=2u l={llow*1u}
xrd10 d9 d10 vout rppd w=2u l={llow*1u}
xrd11 d10 d11 vss rppd w=2u l={llow*1u}
xrd12 d11 d12 vss rppd w=2u l={llow*1u}
xrd13 d12 d13 vss rppd w=2u l={llow*1u}
xrd14 d13 d14 vout rppd w=2u l={llow*1u}
xrd15 d14 d15 vss rppd w=2u l={llow*1u}
xrd16 d15 d16 vss rppd w=2u l={llow*1u}
xrd17 d16 d17 vss rppd w=2u l={llow*1u}
xrd18 d17 d18 vss rppd w=2u l={llow*1u}
xrd19 d18 d19 vss rppd w=2u l={llow*1u}
xrd20 d19 d20 vss rppd w=2u l={llow*1u}
xrd21 d20 d21 vss rppd w=2u l={llow*1u}
xrd22 d21 vss vss rppd w=2u l={llow*1u}

* LADDER COMPENSATION
* Split at tap 8 with C times R equal on both sides. The upper plate also
* charges the switch diffusion on the taps (ctaps), or the taps would sag
* with a tail of 60 kohm times the plates.
.param cladder=1p ctaps=13f             ; 1 pF is 75 times the tap diffusion
.param cltop={(cladder + ctaps)*k8/(1 - k8)}
.param sidetop={(sqrt(0.0256 + 6*cltop/1f) - 0.16)/3}
.param sidebottom={(sqrt(0.0256 + 6*cladder/1f) - 0.16)/3}
xcltop vout t8 cap_cmim w={sidetop*1u} l={sidetop*1u}
xclbottom t8 vss cap_cmim w={sidebottom*1u} l={sidebottom*1u}

* RATIO AT FB
* The tap switches are far too slow at ss_cold to carry an edge, so fb takes
* its fast ratio from capacitors of its own. A binary array steered by the trim
* bits moves that ratio with the code, and a straight line through the
* 0.6 V / vout(c) curve keeps it within 0.07 % of the tap ratio.
.param cpar=80f                     ; comparator input (31 to 39 fF), second-level diffusion, and the drawn fb wire that couples to vss and the select lines less its share towards vout
.param cside=1.6                     ; unit side in um, 4.1 fF, sets ctotal near 1.6 pF
.param cunit={1.5f*cside*cside + 0.16f*cside}
.param kmid={0.6/(vbase + 7.5*vstep)}
.param kfit={(k0 + k15)/4 + kmid/2} slope={(k0 - k15)/15}
.param ctotal={cunit/slope}
.param cup={kfit*ctotal - 7.5*cunit}
.param cdown={ctotal - cup - 15*cunit - cpar}
.param sideup={(sqrt(0.0256 + 6*cup/1f) - 0.16)/3}
.param sidedown={(sqrt(0.0256 + 6*cdown/1f) - 0.16)/3}
xcup vout fb cap_cmim w={sideup*1u} l={sideup*1u}
xcdown fb vss cap_cmim w={sidedown*1u} l={sidedown*1u}
xca0_0 fb m0 cap_cmim w={cside*1u} l={cside*1u}
xca1_0 fb m1 cap_cmim w={cside*1u} l={cside*1u}
xca1_1 fb m1 cap_cmim w={cside*1u} l={cside*1u}
xca2_0 fb m2 cap_cmim w={cside*1u} l={cside*1u}
xca2_1 fb m2 cap_cmim w={cside*1u} l={cside*1u}
xca2_2 fb m2 cap_cmim w={cside*1u} l={cside*1u}
xca2_3 fb m2 cap_cmim w={cside*1u} l={cside*1u}
xca3_0 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_1 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_2 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_3 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_4 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_5 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_6 fb m3 cap_cmim w={cside*1u} l={cside*1u}
xca3_7 fb m3 cap_cmim w={cside*1u} l={cside*1u}

* ARRAY DRIVERS
* Supplied from vout so that a plate follows vout while its bit is low. The
* gates see 1.2 V of drive, so 1 um settles the 33 fF of bit 3 within 0.2 ns.
xdrv0n m0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv0p m0 trim0 vout vout sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1n m1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1p m1 trim1 vout vout sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2n m2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2p m2 trim2 vout vout sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv3n m3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv3p m3 trim3 vout vout sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIM INVERTERS
* Static, minimum size.
xinv0n trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv0p trim0b trim0 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1n trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1p trim1b trim1 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv2n trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv2p trim2b trim2 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv3n trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv3p trim3b trim3 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAP SELECT
* Two levels of transmission gates. trim1 and trim0 pick one tap in each group
* of four onto its group node, and trim3 and trim2 pick one group node onto fb.
* Every group node always has a tap switched onto it, so no node floats next
* to fb, and the decode takes 48 devices where a one-of-16 NAND4 decode takes
* 160. Two 0.5 um gates in series are about 300 kohm at ss_cold, enough to
* settle the small difference between the tap and the capacitive ratio at fb.

* low-bit predecode, a NOR2 and an inverter a line
xlo0n1 a0 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo0n2 a0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo0p1 a0m trim1 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlo0p2 a0 trim0 a0m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlob0n a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlob0p a0b a0 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo1n1 a1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo1n2 a1 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo1p1 a1m trim1 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlo1p2 a1 trim0b a1m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlob1n a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlob1p a1b a1 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo2n1 a2 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo2n2 a2 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo2p1 a2m trim1b vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlo2p2 a2 trim0 a2m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlob2n a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlob2p a2b a2 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo3n1 a3 trim1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo3n2 a3 trim0b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo3p1 a3m trim1b vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlo3p2 a3 trim0b a3m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlob3n a3b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlob3p a3b a3 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* high-bit predecode
xhi0n1 b0 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi0n2 b0 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi0p1 b0m trim3 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi0p2 b0 trim2 b0m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhib0n b0b b0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhib0p b0b b0 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi1n1 b1 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi1n2 b1 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi1p1 b1m trim3 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi1p2 b1 trim2b b1m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhib1n b1b b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhib1p b1b b1 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi2n1 b2 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi2n2 b2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi2p1 b2m trim3b vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi2p2 b2 trim2 b2m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhib2n b2b b2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhib2p b2b b2 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi3n1 b3 trim3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi3n2 b3 trim2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi3p1 b3m trim3b vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi3p2 b3 trim2b b3m vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhib3n b3b b3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhib3p b3b b3 vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* first level, tap 4g+j onto group node g
xsw0n t0 a0 grp0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw0p t0 a0b grp0 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw1n t1 a1 grp0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw1p t1 a1b grp0 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw2n t2 a2 grp0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw2p t2 a2b grp0 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw3n t3 a3 grp0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw3p t3 a3b grp0 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw4n t4 a0 grp1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw4p t4 a0b grp1 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw5n t5 a1 grp1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw5p t5 a1b grp1 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw6n t6 a2 grp1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw6p t6 a2b grp1 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw7n t7 a3 grp1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw7p t7 a3b grp1 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw8n t8 a0 grp2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw8p t8 a0b grp2 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw9n t9 a1 grp2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw9p t9 a1b grp2 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw10n t10 a2 grp2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw10p t10 a2b grp2 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw11n t11 a3 grp2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw11p t11 a3b grp2 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw12n t12 a0 grp3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw12p t12 a0b grp3 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw13n t13 a1 grp3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw13p t13 a1b grp3 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw14n t14 a2 grp3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw14p t14 a2b grp3 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw15n t15 a3 grp3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw15p t15 a3b grp3 vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second level, group node g onto fb
xsg0n grp0 b0 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg0p grp0 b0b fb vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg1n grp1 b1 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg1p grp1 b1b fb vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg2n grp2 b2 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg2p grp2 b2b fb vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg3n grp3 b3 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsg3p grp3 b3b fb vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends divider
