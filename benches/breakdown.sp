* Q3 collector-emitter swing under a -25 dBm input tone, and the base-current reversal voltage of the Q3 pair
.param vdd=1.5
.param ftone=60.5e9
.param routes=1
.param balun_dk=0
* -25 dBm available from 50 ohm is an EMF of sqrt(8*50*10^-5.5) = 35.57 mV
.param emf=35.57e-3
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 0
xte tein te bondwire

* SOURCE
* The tone starts at 1 ns from the operating point with a 100 ps envelope ramp.
bsource source 0 v = {emf}*sin(2*pi*{ftone}*(time-1n))*min(1, max(0, (time-1n)/100p))
rsource source rfin 50
cpad rfin 0 30f

* LOADS
rloadp outp 0 50
rloadn outn 0 50
cloadp outp 0 20f
cloadn outn 0 20f
rtx tx 0 50
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

* Q3 PAIR ALONE
* Two npn13G2 Nx=4 as in stage two, for the IB against VCE sweep
vbeq3 bq3 0 0.9
vceq3 cq3 0 1
xq3a cq3 bq3 0 0 npn13G2 Nx=4
xq3b cq3 bq3 0 0 npn13G2 Nx=4

.control
set wr_singlescale
set wr_vecnames

* TONE
* The first nanosecond, before the tone, gives the quiescent point.
foreach frequency 57e9 60.5e9 64e9
  alterparam ftone=$frequency
  reset
  save v(xdut.c3) v(xdut.e3) v(source) @l.xdut.xcoils.xle3.lwind[i]
  tran 0.4p 4n 0 0.4p
  let vce3 = v(xdut.c3) - v(xdut.e3)
  let ie3 = @l.xdut.xcoils.xle3.lwind[i]
  wrdata breakdown_tone_{$frequency}.txt vce3 ie3 v(source)
end

* BASE CURRENT OF THE PAIR
* The pair is set to Q3's quiescent VCE and emitter current, then VCE is swept at that VBE.
meas tran vce_quiet avg vce3 from=0.5n to=0.95n
meas tran ie_quiet avg ie3 from=0.5n to=0.95n
set iebias = $&ie_quiet
reset
save i(vbeq3) i(vceq3)
alter vceq3 dc=$&vce_quiet
dc vbeq3 0.6 1.0 0.0005
let ie = -i(vbeq3) - i(vceq3)
meas dc vbe_bias find v-sweep when ie=$iebias
set vbebias = $&vbe_bias
alter vbeq3 dc=$vbebias
dc vceq3 0.8 2.5 0.005
let ib = -i(vbeq3)
wrdata breakdown_dc.txt ib
.endc
.end
