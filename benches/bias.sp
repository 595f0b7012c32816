* LNA bias: start-up from a supply ramp, normal mode
.param vdd=1.5
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 pwl(0 0 1n {vdd})
xvdd supply vdd bondwire
vte tein 0 0
xte tein te bondwire

* PORTS
cpad rfin 0 30f
rsource rfin 0 50
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
* Stage currents are the emitter currents in Le1 and Le3, outside the drawn core.
save v(supply) i(vsupply) v(xdut.c1) v(xdut.e1) v(xdut.c3) v(xdut.e3)
+ @l.xdut.xcoils.xle1.lwind[i] @l.xdut.xcoils.xle3.lwind[i]
tran 10p 30n

* SETTLED FIGURES
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce3 = v(xdut.c3) - v(xdut.e3)
let pin = -v(supply)*i(vsupply)
meas tran supply_power avg pin from=25n to=30n
meas tran q1_vce_v avg vce1 from=25n to=30n
meas tran q3_vce_v avg vce3 from=25n to=30n
meas tran stage1_current avg @l.xdut.xcoils.xle1.lwind[i] from=25n to=30n
meas tran stage2_current avg @l.xdut.xcoils.xle3.lwind[i] from=25n to=30n
let power_mw = supply_power*1e3
let stage1_ma = stage1_current*1e3
let stage2_ma = stage2_current*1e3
print power_mw stage1_ma stage2_ma
.endc
.end
