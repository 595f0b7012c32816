* Stage two alone: c2 to the 100 ohm differential load through the balun, and the load impedance at c3
.param vdd=1.5
.include ../netlist/stage2.sp
.include ../netlist/bias.sp
.include ../netlist/coil.sp
.include ../netlist/balun.sp

vsupply vdd 0 {vdd}
xbias vdd bias1 bias3 vcas 0 bias

* SOURCE
vsource source 0 dc 0 ac 1
rsource source c2 50

* STAGE TWO WITH ITS COILS AND LOAD
xdut c2 e3 c3 bias3 0 stage2
xle3 e3 0 0 coil l=12p
xbalun c3 vdd outp outn 0 0 balun lp=72p k=0.75 khalf=0.6
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f

* LOAD PROBE
iprobe 0 c3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 161 40e9 80e9
let response = (v(outp) - v(outn))/v(c2)
wrdata stage2.txt response

* LOAD IMPEDANCE AT C3
alter vsource acmag=0
alter iprobe acmag=1
ac lin 161 40e9 80e9
let response = v(c3)
wrdata stage2_load.txt response
.endc
.end
