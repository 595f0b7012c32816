Stage currents of the LNA netlist at tt, 27 C and 1.5 V
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOSlv.lib mos_tt
.include ../netlist/lna.sp

* SUPPLY AND PORTS
vsupply vdd 0 1.5
rte te 0 100
rsource rfin 0 50
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
xdut rfin outp outn tx te det detref vdd 0 lna

.control
op
let i1 = @q.xdut.xcore.xstage1.xq1.qnpn13g2[ic]
let i3 = @q.xdut.xcore.xstage2.xq3a.qnpn13g2[ic] + @q.xdut.xcore.xstage2.xq3b.qnpn13g2[ic]
echo "bias i1=$&i1 i3=$&i3"
.endc
.end
