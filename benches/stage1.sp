* Stage one alone: 50 ohm source to c2, loaded by the input of stage two, and its load impedance
.param vdd=1.5
.include ../netlist/stage1.sp
.include ../netlist/stage2.sp
.include ../netlist/bias.sp
.include ../netlist/coil.sp

vsupply vdd 0 {vdd}

* SOURCE
vsource source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 30f
xcin rfin g1 cap_cmim w=11.7u l=11.7u

* STAGE ONE WITH ITS COILS
xbias vdd bias1 bias3 vcas 0 bias
xlg g1 b1 0 coil l=225p
xle1 e1 0 0 coil l=41p
xdut b1 e1 c1 e2 b2 c2 bias1 0 stage1
xlint c1 e2 0 coil l=15p
xlb2 vcas b2 0 coil l=10p
xld1 vdd c2 0 coil l=50p

* NEXT STAGE
* Stage two with its collector held at vdd, so only its input loads c2.
xnext c2 e3 vdd bias3 0 stage2
xle3 e3 0 0 coil l=12p

* LOAD PROBE
iprobe 0 c2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 161 40e9 80e9
let response = v(c2)
wrdata stage1.txt response

* LOAD IMPEDANCE AT C2
alter vsource acmag=0
alter iprobe acmag=1
ac lin 161 40e9 80e9
let response = v(c2)
wrdata stage1_load.txt response
.endc
.end
