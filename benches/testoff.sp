* LNA loading by the disabled test blocks: lna against the same circuit without them
.param vdd=1.5
.include ../netlist/lna.sp

* REFERENCE WITHOUT TEST BLOCKS
* Line for line the core and the top level, less loopback, detector and their pins.
.subckt reference_core rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 outp outn vdd vss
xcin rfin g1 cap_cmim w=11.7u l=11.7u
xstage1 b1 e1 c1 e2 b2 c2 bias1 vss stage1
xstage2 c2 e3 c3 bias3 vss stage2
xbias vdd bias1 bias3 vcas vss bias
.ends reference_core

.subckt reference rfin outp outn vdd vss
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 outp outn vdd vss reference_core
xwires rfin g1 b1 e1 c1 e2 b2 c2 e3 c3 outp outn vss wires
xlg g1 b1 vss coil l=225p
xle1 e1 vss vss coil l=41p
xlint c1 e2 vss coil l=15p
xlb2 vcas b2 vss coil l=10p
xld1 vdd c2 vss coil l=50p
xle3 e3 vss vss coil l=12p
xbalun c3 vdd outp outn vss vss balun lp=72p k=0.75 khalf=0.6
.ends reference

vsupply vdd 0 {vdd}

* LNA, TEST ENABLE LOW
vsource source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 30f
rte te 0 100
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
xdut rfin outp outn tx te det vdd 0 lna

* REFERENCE
vsourceref sourceref 0 dc 0 ac 1
rsourceref sourceref rfinref 50
cpadref rfinref 0 30f
rloadpref outpref 0 50
rloadnref outnref 0 50
cloadpref outpref 0 20f
cloadnref outnref 0 20f
xreference rfinref outpref outnref vdd 0 reference

.control
ac lin 29 57e9 64e9
let shift = abs(db(v(outp) - v(outn)) - db(v(outpref) - v(outnref)))
meas ac gain_shift_db max shift
let gain = db(v(outp) - v(outn)) + 3.0103
meas ac gain_min_db min gain
.endc
.end
