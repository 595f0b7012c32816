* LNA loopback test: AC gain, then the production tester with rfin open
.param vdd=1.5
.param temode=0
.param rsource=50
.param ftone=60.5e9
.param tone=0
* -10 dBm available from 50 ohm is an EMF of 0.2 V
.param emf=0.2
.include ../netlist/lna.sp

* SUPPLY AND TEST ENABLE
vsupply vdd 0 {vdd}
vte tein 0 {vdd*temode}
rte tein te 100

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
xdut rfin outp outn tx te det vdd 0 lna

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

* TESTER: DETECTOR CURRENT, TONE OFF AT T = 0 AND ON AFTER
alterparam tone=1
foreach frequency 57e9 60.5e9 64e9
  alterparam ftone=$frequency
  reset
  save @q.xdut.xcore.xdetector.xqdp.qnpn13g2[ic] @q.xdut.xcore.xdetector.xqdn.qnpn13g2[ic] v(det)
  tran 0.4p 2n 0 0.4p
  let detector = @q.xdut.xcore.xdetector.xqdp.qnpn13g2[ic] + @q.xdut.xcore.xdetector.xqdn.qnpn13g2[ic]
  wrdata loopback_tone_{$frequency}.txt detector v(det)
end
.endc
.end
