* Top level: the drawn core, six coils, the output balun and the wire loads
.include lna_core.sp
.include wires.sp
.include coil.sp
.include balun.sp

.subckt lna rfin outp outn tx te det vdd vss
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 outp outn tx te det vdd vss lna_core
xwires rfin g1 b1 e1 c1 e2 b2 c2 e3 c3 outp outn vss wires

* INPUT MATCH
* Lg with the pad, Cin and the Q1 input gives the lowest S11 near 61 GHz at tt
xlg g1 b1 vss coil l=225p
xle1 e1 vss vss coil l=41p

* STAGE ONE
xlint c1 e2 vss coil l=15p
* Lb2 of 30 pH left K at 0.74 near 64 GHz at fast_cold, so the cascode base coil is short
xlb2 vcas b2 vss coil l=10p
* Ld1 puts the c2 load resonance near 72 GHz at tt, above the band, because a
* resonance near 57 GHz tilted the gain by 4 dB
xld1 vdd c2 vss coil l=50p

* STAGE TWO
xle3 e3 vss vss coil l=12p
* the primary resonates near 66 GHz at tt, loaded by 25 ohm from the 100 ohm load
xbalun c3 vdd outp outn vss vss balun lp=72p k=0.75 khalf=0.6

.ends lna
