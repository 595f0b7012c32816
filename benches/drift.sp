* LNA test-mode drift: tester readings with die temperature, te, detector heating or load moved
.param vdd=1.5
.param temode=0
.param rsource=50
.param ftone=60.5e9
.param tone=0
.param routes=1
.param balun_dk=0
* -10 dBm available from 50 ohm is an EMF of 0.2 V
.param emf=0.2
.param tedelta=0
.param rload=50
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 {vdd*temode+tedelta}
xte tein te bondwire

* INPUT
vsource source 0 dc 0 ac 1
rsource source rfin {rsource}
cpad rfin 0 30f

* TRANSMIT-PATH TONE
btx txtone 0 v = {emf*tone}*sin(2*pi*{ftone}*time)*min(1, time/100p)
rtx txtone tx 50

* LOADS
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 20f
cloadn outn 0 20f
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

* DIE TEMPERATURE
* dietemp reads the temperature of each run in op, tran and ac alike, because its
* small-signal gain from the 1 V AC of dieref is temper.
vdieref dieref 0 dc 0 ac 1
bdie dietemp 0 v = temper*(1 + v(dieref))

.control
set wr_singlescale
set wr_vecnames

* NORMAL-MODE GAIN, NOMINAL, HOT AND BOTH LOADS
op
let hot = v(dietemp) + 10
set hottemp = $&hot
ac lin 15 57e9 64e9
wrdata drift_ac_nominal.txt v(outp) v(outn) v(dietemp)
option temp=$hottemp
ac lin 15 57e9 64e9
wrdata drift_ac_hot.txt v(outp) v(outn) v(dietemp)
alterparam rload=60
reset
ac lin 15 57e9 64e9
wrdata drift_ac_load_high.txt v(outp) v(outn) v(dietemp)
alterparam rload=40
reset
ac lin 15 57e9 64e9
wrdata drift_ac_load_low.txt v(outp) v(outn) v(dietemp)
alterparam rload=50

* TESTER READINGS
* Each run starts from the tone-off operating point at t = 0 and holds the tone to 10 ns.
alterparam temode=1
alterparam rsource=1e12
alterparam tone=1
foreach frequency 57e9 60.5e9 64e9
  alterparam ftone=$frequency

  reset
  save v(te) v(det) v(detref) v(dietemp)
  tran 0.4p 10n 0 0.4p
  wrdata drift_nominal_{$frequency}.txt v(te) v(det) v(detref) v(dietemp)

  reset
  option temp=$hottemp
  save v(te) v(det) v(detref) v(dietemp)
  tran 0.4p 10n 0 0.4p
  wrdata drift_hot_{$frequency}.txt v(te) v(det) v(detref) v(dietemp)

  alterparam tedelta=10m
  reset
  save v(te) v(det) v(detref) v(dietemp)
  tran 0.4p 10n 0 0.4p
  wrdata drift_te_high_{$frequency}.txt v(te) v(det) v(detref) v(dietemp)
  alterparam tedelta=0

  * The pair's own dtemp is altered after the reset, which would restore it. The
  * names are those of the extracted core, where xdetector/xqdp becomes xdetector_xqdp.
  reset
  alter @q.xdut.xcore.xdetector_xqdp.qnpn13g2[dtemp] = 0.1
  alter @q.xdut.xcore.xdetector_xqdn.qnpn13g2[dtemp] = 0.1
  save v(te) v(det) v(detref) v(dietemp)
  tran 0.4p 10n 0 0.4p
  wrdata drift_warm_pair_{$frequency}.txt v(te) v(det) v(detref) v(dietemp)

  alterparam rload=60
  reset
  save v(te) v(det) v(detref) v(dietemp)
  tran 0.4p 10n 0 0.4p
  wrdata drift_load_high_{$frequency}.txt v(te) v(det) v(detref) v(dietemp)

  alterparam rload=40
  reset
  save v(te) v(det) v(detref) v(dietemp)
  tran 0.4p 10n 0 0.4p
  wrdata drift_load_low_{$frequency}.txt v(te) v(det) v(detref) v(dietemp)
  alterparam rload=50
end
.endc
.end
