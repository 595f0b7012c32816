* Coils and balun outside the drawn core. Each route is the core wiring behind
* that terminal, taken from the lengths that the layout draws, because extraction
* gives capacitance only.
.include coil.sp
.include balun.sp

.subckt coils g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 vdd3 outp outn vdd vss

* INPUT MATCH
* Lg and Le1 with the pad, Cin and Q1 match 50 ohm across the band at the slow
* and fast corners alike
xlg g1 b1 vss coil l=173p route=7p
xle1 e1 vss vss coil l=21p route=3p

* STAGE ONE
* Lint resonates the Q1 collector and the Q2 emitter near the band
xlint c1 e2 vss coil l=27p route=4.3p
* A cascode base inductance of 30 pH left K at 0.74 near 64 GHz at fast_cold, so
* the coil is short. With its feeds and the core route it is 22 pH.
xlb2 vcas b2 vss coil l=2p route=8p
* with Rd1 and the Miller capacitance of Q3, c2 peaks near 57 GHz
xld1 vdd c2 vss coil l=37p route=5.8p

* STAGE TWO
* 14 pH sets the stage-two gain against its slow_hot margin
xle3 e3 vss vss coil l=14p route=2.8p
* with Ct the primary resonates near 64 GHz, loaded by 25 ohm from the 100 ohm load
xbalun c3 vdd3 outp outn vss vss balun lp=35p k=0.75 khalf=0.6 feed=6p route=1.4p
.ends coils
