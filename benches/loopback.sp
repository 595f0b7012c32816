* LNA loopback test: AC gain, then the production tester with rfin open
.param vdd=1.5
.param temode=0
.param rsource=50
.param ftone=60.5e9
.param tone=0
.param routes=1
.param balun_dk=0
* -10 dBm available from 50 ohm is an EMF of 0.2 V
.param emf=0.2
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 {vdd*temode}
xte tein te bondwire

* INPUT
* rsource is 1 Tohm for the tester, which leaves the pad open.
vsource source 0 dc 0 ac 1
rsource source rfin {rsource}
cpad rfin 0 30f

* TRANSMIT-PATH TONE
btx txtone 0 v = {emf*tone}*sin(2*pi*{ftone}*time)*min(1, time/100p)
vtxac txtone txsource dc 0 ac 0
rtx txsource tx 50

* LOADS
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
set wr_singlescale
set wr_vecnames

* NORMAL-MODE GAIN
ac lin 15 57e9 64e9
wrdata loopback_ac_normal.txt v(outp) v(outn)

* TESTER: TONE THROUGH THE COUPLER, PAD OPEN
alterparam temode=1
alterparam rsource=1e12
reset
alter vsource acmag=0
alter vtxac acmag=1
ac lin 15 57e9 64e9
wrdata loopback_ac_test.txt v(outp) v(outn)

* TESTER: PIN VOLTAGES, TONE OFF AT T = 0 AND ON AFTER
* The tone-off reading is the operating point at t = 0. The tone-on reading is
* the mean over whole periods at the end of 10 ns, because det takes about 0.9 ns
* and the detector pair's self-heating some ns more.
alterparam tone=1
foreach frequency 57e9 60.5e9 64e9
  alterparam ftone=$frequency
  reset
  save v(te) v(det) v(detref)
  tran 0.4p 10n 0 0.4p
  wrdata loopback_tone_{$frequency}.txt v(te) v(det) v(detref)
end
.endc
.end
