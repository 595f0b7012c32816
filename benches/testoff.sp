* LNA loading by the disabled test blocks: lna against the same circuit without them
.param vdd=1.5
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include ../netlist/reference_core.sp
.include bondwire.sp

* REFERENCE WITHOUT TEST BLOCKS
* Line for line the top level, less the test pins, around the core drawn without
* its test blocks.
.subckt reference rfin outp outn vdd vss routes=1 balun_dk=0
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd vss reference_core
xcoils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd vss coils routes={routes} balun_dk={balun_dk}
.ends reference

vsupply supply 0 {vdd}
xvdd supply vdd bondwire

* LNA, TEST ENABLE LOW
vsource source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 30f
vte tein 0 0
xte tein te bondwire
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

* REFERENCE
vsupplyref supplyref 0 {vdd}
xvddref supplyref vddref bondwire
vsourceref sourceref 0 dc 0 ac 1
rsourceref sourceref rfinref 50
cpadref rfinref 0 30f
rloadpref outpref 0 50
rloadnref outnref 0 50
cloadpref outpref 0 20f
cloadnref outnref 0 20f
xreference rfinref outpref outnref vddref 0 reference routes={routes} balun_dk={balun_dk}

.control
ac lin 29 57e9 64e9
let shift = abs(db(v(outp) - v(outn)) - db(v(outpref) - v(outnref)))
meas ac gain_shift_db max shift
let gain = db(v(outp) - v(outn)) + 3.0103
meas ac gain_min_db min gain
.endc
.end
