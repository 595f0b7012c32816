* Drawn core supply current at DC, normal mode, with its coils and the balun primary
.param vdd=1.5
.include ../netlist/lna_core.sp
.include ../netlist/coil.sp

* SUPPLY AND TEST ENABLE
vsupply vdd 0 {vdd}
vte te 0 0

* PORTS
rsource rfin 0 50
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
xdut rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 vdd3 outp outn tx te det detref vdd 0 lna_core

* COILS
* values as in netlist/lna.sp, and at DC each coil is its winding resistance
xlg g1 b1 0 coil l=182p
xle1 e1 0 0 coil l=28p
xlint c1 e2 0 coil l=25.5p
xlb2 vcas b2 0 coil l=10p
xld1 vdd c2 0 coil l=49p
xle3 e3 0 0 coil l=12.5p
xprimary c3 vdd3 0 coil l=24p

.control
op
let supply_ma = -i(vsupply)*1e3
print supply_ma
.endc
.end
