* The top level of lna, line for line, with the two tank nodes as pins
.subckt assembled rfin outp outn tx te det detref vdd vss c2 c3
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 vdd3 outp outn tx te det detref vdd vss lna_core
xlg g1 b1 vss coil l=173p route=7p
xle1 e1 vss vss coil l=21p route=3p
xlint c1 e2 vss coil l=27p route=4.3p
xlb2 vcas b2 vss coil l=2p route=8p
xld1 vdd c2 vss coil l=37p route=5.8p
xle3 e3 vss vss coil l=14p route=2.8p
xbalun c3 vdd3 outp outn vss vss balun lp=35p k=0.75 khalf=0.6 feed=6p route=1.4p
.ends assembled
