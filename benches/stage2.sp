* Stage two in the assembled amplifier with c2 driven from a low impedance: gain to the output and the load impedance at c3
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
rsource rfin 0 50
cpad rfin 0 30f
rtx tx 0 50
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
* The core and its coils as in lna, so that c2 and c3 are nodes of this deck
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn tx te det detref vdd 0 lna_core
xcoils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd 0 coils routes={routes} balun_dk={balun_dk}

* DRIVE AT C2
* 100 pF is 0.03 ohm at 57 GHz, so c2 follows the drive and keeps its own DC level.
vdrive drive 0 dc 0 ac 1
cdrive drive c2 100p

* LOAD PROBE
iprobe 0 c3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 161 40e9 80e9
let response = (v(outp) - v(outn))/v(c2)
wrdata stage2.txt response

alter vdrive acmag=0
alter iprobe acmag=1
ac lin 161 40e9 80e9
let response = v(c3)
wrdata stage2_load.txt response
.endc
.end
