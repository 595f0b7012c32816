* LNA bias: start-up from a supply ramp, normal mode
.param vdd=1.5
.include ../netlist/lna.sp

* SUPPLY
vsupply supply 0 pwl(0 0 1n {vdd})
rsupply supply vdd 0.1

* PORTS
vte tein 0 0
rte tein te 100
cpad rfin 0 30f
rsource rfin 0 50
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
xdut rfin outp outn tx te det vdd 0 lna

.control
save v(vdd) i(vsupply) v(xdut.c1) v(xdut.e1) @q.xdut.xcore.xstage1.xq1.qnpn13g2[ic]
+ @q.xdut.xcore.xstage2.xq3a.qnpn13g2[ic] @q.xdut.xcore.xstage2.xq3b.qnpn13g2[ic]
tran 10p 30n

* SETTLED FIGURES
let vce1 = v(xdut.c1) - v(xdut.e1)
let ic1 = @q.xdut.xcore.xstage1.xq1.qnpn13g2[ic]
let ic3 = @q.xdut.xcore.xstage2.xq3a.qnpn13g2[ic] + @q.xdut.xcore.xstage2.xq3b.qnpn13g2[ic]
let pin = -v(vdd)*i(vsupply)
meas tran supply_power avg pin from=25n to=30n
meas tran q1_vce_v avg vce1 from=25n to=30n
meas tran stage1_current avg ic1 from=25n to=30n
meas tran stage2_current avg ic3 from=25n to=30n
let power_mw = supply_power*1e3
let stage1_ma = stage1_current*1e3
let stage2_ma = stage2_current*1e3
print power_mw stage1_ma stage2_ma
.endc
.end
