* Stage one in the assembled amplifier: gain to c2 and the load impedance at c2
.param vdd=1.5
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 0
xte tein te bondwire

* PORTS
vsource source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 30f
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
* The core and its coils as in lna, so that c2 and c3 are nodes of this deck
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn tx te det detref vdd 0 lna_core
xcoils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd 0 coils routes={routes} balun_dk={balun_dk}

* LOAD PROBE
* Stage two with its balun and load sits on c2, so Q3's Miller capacitance is in.
iprobe 0 c2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 161 40e9 80e9
let response = v(c2)
wrdata stage1.txt response

alter vsource acmag=0
alter iprobe acmag=1
ac lin 161 40e9 80e9
let response = v(c2)
wrdata stage1_load.txt response
.endc
.end
