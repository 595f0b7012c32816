* LNA gain compression at 60.5 GHz on the transistors, -35 to -11 dBm available
.param vdd=1.5
.param ftone=60.5e9
.param emf=11.247e-3
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 0
xte tein te bondwire

* SOURCE
* The tone starts from the operating point with a 100 ps envelope ramp.
bsource source 0 v = {emf}*sin(2*pi*{ftone}*time)*min(1, time/100p)
rsource source rfin 50
cpad rfin 0 30f

* LOADS
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
rtx tx 0 50
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
set wr_singlescale
set wr_vecnames
* EMF for each level, sqrt(8*50*P)
foreach level -35 -23 -19 -17 -15 -13 -11
  let watts = 1e-3*10^($level/10)
  let volts = sqrt(400*watts)
  alterparam emf = $&volts
  reset
  save v(outp) v(outn) v(source)
  tran 0.2p 1.5n 0 0.2p
  wrdata compression_{$level}.txt v(outp) v(outn) v(source)
end
.endc
.end
