* Detector in the amplifier: known differential tones forced onto the outputs, pin voltages with the tone off and on
.param vdd=1.5
.param ftone=60.5e9
.param amplitude=40e-3
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 {vdd}
xte tein te bondwire

* QUIET INPUTS
rsource rfin 0 50
cpad rfin 0 30f
rtx tx 0 50

* OUTPUT NODES
* Each side has the 100 ohm load with 20 fF and the balun, and is driven from a
* 50 ohm source. The amplitude is read at the pins. The tone starts at t = 0 from
* the operating point.
bsourcep sourcep 0 v = {2*amplitude}*sin(2*pi*{ftone}*time)*min(1, time/100p)
bsourcen sourcen 0 v = {-2*amplitude}*sin(2*pi*{ftone}*time)*min(1, time/100p)
rsourcep sourcep outp 50
rsourcen sourcen outn 50
rloadp outp 0 50
cloadp outp 0 20f
rloadn outn 0 50
cloadn outn 0 20f
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
set wr_singlescale
set wr_vecnames
foreach frequency 57e9 60.5e9 64e9
  foreach level 20e-3 40e-3 60e-3
    alterparam ftone=$frequency
    alterparam amplitude=$level
    reset
    save v(outp) v(outn) v(te) v(det) v(detref)
    tran 0.2p 10n 0 0.2p
    wrdata detector_{$frequency}_{$level}.txt v(outp) v(outn) v(te) v(det) v(detref)
  end
end
.endc
.end
