* Detector block alone: known differential tones at the outputs, tone-off and tone-on current
.param vdd=1.5
.param ftone=60.5e9
.param amplitude=40e-3
.include ../netlist/detector.sp

* SUPPLY AND TEST ENABLE
vsupply vdd 0 {vdd}
rte vdd te 100

* OUTPUT NODES
* Each side sees 50 ohm to ground, the 100 ohm load, and a 50 ohm source for the balun,
* with the 20 fF load per side. The tone starts at 0.3 ns from the operating point.
bsourcep sourcep 0 v = {2*amplitude}*sin(2*pi*{ftone}*(time-0.3n))*min(1, max(0, (time-0.3n)/100p))
bsourcen sourcen 0 v = {-2*amplitude}*sin(2*pi*{ftone}*(time-0.3n))*min(1, max(0, (time-0.3n)/100p))
rsourcep sourcep outp 50
rsourcen sourcen outn 50
rloadp outp 0 50
cloadp outp 0 20f
rloadn outn 0 50
cloadn outn 0 20f
xdut outp outn te det 0 detector

.control
set wr_singlescale
set wr_vecnames
foreach frequency 57e9 60.5e9 64e9
  foreach level 20e-3 40e-3 60e-3
    alterparam ftone=$frequency
    alterparam amplitude=$level
    reset
    save v(outp) v(outn) v(det) @q.xdut.xqdp.qnpn13g2[ic] @q.xdut.xqdn.qnpn13g2[ic]
    tran 0.2p 2.3n 0 0.2p
    let detector = @q.xdut.xqdp.qnpn13g2[ic] + @q.xdut.xqdn.qnpn13g2[ic]
    wrdata detector_{$frequency}_{$level}.txt detector v(outp) v(outn) v(det)
  end
end
.endc
.end
