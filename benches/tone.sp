* LNA tone gain in transient: supply ramp, quiet interval, then a -35 dBm tone at 60.5 GHz
.param vdd=1.5
.param temode=0
.param routes=1
.param balun_dk=0
.param ftone=60.5e9
.param tquiet=8n
.param tstop=11n
* -35 dBm available from 50 ohm is an EMF of sqrt(8*50*10^-6.5) = 11.25 mV
.param emf=11.247e-3
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 pwl(0 0 1n {vdd})
xvdd supply vdd bondwire
vte tein 0 pwl(0 0 1n {vdd*temode})
xte tein te bondwire

* SOURCE
* The tone starts at tquiet with a 100 ps envelope ramp.
bsource source 0 v = {emf}*sin(2*pi*{ftone}*(time-{tquiet}))*min(1, max(0, (time-{tquiet})/100p))
rsource source rfin 50
cpad rfin 0 30f

* LOADS
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
vtx sourcetx 0 0
rtx sourcetx tx 50
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.c1) v(xdut.e2) v(source)
tran 0.4p 11n 0 0.4p
wrdata tone_mode0.txt v(outp) v(outn) v(xdut.c1) v(xdut.e2) v(source)

* TEST MODE, QUIET INTERVAL ONLY
alterparam temode=1
reset
tran 0.4p 8n 0 0.4p
wrdata tone_mode1.txt v(outp) v(outn) v(xdut.c1) v(xdut.e2) v(source)
.endc
.end
