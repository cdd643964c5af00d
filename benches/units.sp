halfrail unit capacitors and decaps, one device each, at their operating voltage

* OUTPUT UNIT
* 23 x 23 um MIM over two 22 x 10 um fingers of hv nMOS decap, at the output voltage
vout_bias cout 0 dc 1.2 ac 1
xcout_mim cout 0 cap_cmim w=23u l=23u
xcout_mos 0 cout 0 0 sg13_hv_nmos w=44u l=10u ng=2

* INPUT UNIT
* hv pMOS decap in an n-well on vin, gate to ground
vin_bias cin 0 dc {vdd} ac 1
xcin_mos cin 0 cin cin sg13_hv_pmos w=44u l=10u ng=2

* FLYING UNIT
vfly_bias cfly 0 dc 1.2 ac 1
xcfly cfly 0 cap_cmim w=73u l=73u

* CORE RAIL UNITS
vcore_bias ccore 0 dc {vcore} ac 1
xcore_big ccore 0 cap_cmim w=73u l=73u
vcore_bias2 ccore2 0 dc {vcore} ac 1
xcore_small ccore2 0 cap_cmim w=40u l=40u

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cout_unit = -imag(i(vout_bias)) / w
let cin_unit = -imag(i(vin_bias)) / w
let cfly_unit = -imag(i(vfly_bias)) / w
let core_big = -imag(i(vcore_bias)) / w
let core_small = -imag(i(vcore_bias2)) / w
let cout_unit_pf = cout_unit * 1e12
let cin_unit_pf = cin_unit * 1e12
let cfly_unit_pf = cfly_unit * 1e12
let cout_nf = cout_unit * 3700 * 1e9
let cin_nf = cin_unit * 1700 * 1e9
let cfly_pf = cfly_unit * 25 * 1e12
let vcore_decap_pf = (2 * core_big + core_small) * 1e12
echo "cout_unit_pf = $&cout_unit_pf"
echo "cin_unit_pf = $&cin_unit_pf"
echo "cfly_unit_pf = $&cfly_unit_pf"
echo "cout_nf = $&cout_nf"
echo "cin_nf = $&cin_nf"
echo "cfly_pf = $&cfly_pf"
echo "vcore_decap_pf = $&vcore_decap_pf"
.endc
.end
