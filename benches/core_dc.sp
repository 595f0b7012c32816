* Drawn core supply current at DC, normal mode, with its coils and the balun
.param vdd=1.5
.param routes=1
.param balun_dk=0
.include ../netlist/lna_core.sp
.include ../netlist/coils.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte te 0 0

* PORTS
rsource rfin 0 50
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn tx te det detref vdd 0 lna_core

* COILS
* at DC each coil is its winding and route resistance
xcoils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd 0 coils routes={routes} balun_dk={balun_dk}

.control
op
let supply_ma = -i(vsupply)*1e3
print supply_ma
.endc
.end
