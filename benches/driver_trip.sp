halfrail gate driver interlock trip points
* Each interlock input of the gate driver is swept by .dc with the switch
* gates forced from the bench, and the gate voltage at which the NOR or sense
* inverter output crosses half of vin is printed.

* SUPPLIES AND FORCED GATES
vvin vin 0 {vdd}
vh1b h1b 0 {vdd}
vh2b h2b 0 {vdd}
vhokb hokb 0 0
vg1 g1 0 {vdd}
vg2 g2 0 0
vg3 g3 0 0
vg3s g3s 0 0
vg4 g4 0 0

xdriver h1 h1b h2 h2b hokb g1 g2 g3 g3s g4 vin 0 gate_driver
vh1 h1 0 {vdd}
vh2 h2 0 0

.control
op
let halfv = v(vin) / 2
set halfv = $&halfv
set vddv = $&v(vin)
alter vh1b dc=0

* phase 1 requested: a1 falls as g4, g3 or g3s rises
dc vg4 0 3.6 2m
meas dc a1_trip_g4_v when v(xdriver.a1)=$halfv fall=1
meas dc s4_trip_v when v(xdriver.s4)=$halfv fall=1
alter vg4 dc=0
dc vg3 0 3.6 2m
meas dc a1_trip_g3_v when v(xdriver.a1)=$halfv fall=1
dc vg3s 0 3.6 2m
meas dc a1_trip_g3s_v when v(xdriver.a1)=$halfv fall=1

* phase 2 requested with S1 off: a4 falls as g2 rises
alter vh1b dc=$vddv
alter vh2b dc=0
dc vg2 0 3.6 2m
meas dc a4_trip_g2_v when v(xdriver.a4)=$halfv fall=1

* S1 sense: s1 falls as g1 rises towards vin
dc vg1 0 3.6 2m
meas dc s1_trip_v when v(xdriver.s1)=$halfv fall=1
.endc
.end
