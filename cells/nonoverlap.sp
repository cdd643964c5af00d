.subckt nonoverlap gck p1 p1b p2 p2b vcore vss

* INPUT
XMIN0 gckb gck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the clock gate output sees this and one NOR input
XMIP0 gckb gck vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nMOS for equal edges

* PHASE 1 NOR
XMAP1 k1 f2 vcore vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, four times the nMOS for an even rising edge
XMAP2 n1 gckb k1 vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
XMAN1 n1 gckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, n1 drives two small inverters
XMAN2 n1 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* PHASE 2 NOR
XMBP1 k2 f1 vcore vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as in the phase 1 NOR
XMBP2 n2 gck k2 vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
XMBN1 n2 gck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
XMBN2 n2 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* PHASE 1 DRIVERS
* p1 takes two stages from n1 and p1b three, so the two-stage path runs at a higher fanout to keep the pair within about 60 ps
XMCN1 a1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fanout four into the output stage
XMCP1 a1 n1 vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS
XMCN2 p1 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; drives the 60 fF shifter load, two fingers
XMCP2 p1 a1 vcore vcore sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice the nMOS, two fingers
XMCN3 b1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the extra inversion of the p1b path
XMCP3 b1 n1 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nMOS
XMCN4 c1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MCN1
XMCP4 c1 b1 vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as MCP1
XMCN5 p1b c1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as MCN2
XMCP5 p1b c1 vcore vcore sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as MCP2

* PHASE 2 DRIVERS
XMDN1 a2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in phase 1
XMDP1 a2 n2 vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
XMDN2 p2 a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as above
XMDP2 p2 a2 vcore vcore sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as above
XMDN3 b2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
XMDP3 b2 n2 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMDN4 c2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
XMDP4 c2 b2 vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
XMDN5 p2b c2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as above
XMDP5 p2b c2 vcore vcore sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as above

* DEAD TIME AFTER PHASE 1
* Only the falling edge of p1 is slowed, so f1 blocks phase 2 at once and releases it about 0.4 ns after p1 falls.
XMEN1 e1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; fast, blocks phase 2 as p1 rises
XMEP1 e1 p1 vcore vcore sg13_lv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow pull-up, first half of the dead time
XMEN2 f1 e1 vss vss sg13_lv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow pull-down, second half of the dead time
XMEP2 f1 e1 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; fast

* DEAD TIME AFTER PHASE 2
XMFN1 e2 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as after phase 1
XMFP1 e2 p2 vcore vcore sg13_lv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
XMFN2 f2 e2 vss vss sg13_lv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
XMFP2 f2 e2 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
.ends nonoverlap
