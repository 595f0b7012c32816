* Top level: the drawn core, six coils, the output balun and the wire loads
.include lna_core.sp
.include wires.sp
.include coil.sp
.include balun.sp

.subckt lna rfin outp outn tx te det vdd vss
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 outp outn tx te det vdd vss lna_core
xwires rfin g1 b1 e1 c1 e2 b2 c2 e3 c3 outp outn vss wires

* INPUT MATCH
xlg g1 b1 vss coil l=225p
xle1 e1 vss vss coil l=41p

* STAGE ONE
xlint c1 e2 vss coil l=15p
xlb2 vcas b2 vss coil l=10p
xld1 vdd c2 vss coil l=50p

* STAGE TWO
xle3 e3 vss vss coil l=12p
xbalun c3 vdd outp outn vss vss balun lp=72p k=0.75 khalf=0.6

.ends lna
