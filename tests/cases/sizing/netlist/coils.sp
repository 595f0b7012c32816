* Coils and balun with their values moved from the real netlist
.subckt coils g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 vdd3 outp outn vdd vss
xlg g1 b1 vss coil l=200p
xle1 e1 vss vss coil
+ l=40p
xlint c1 e2 vss coil l=10p
xlb2 vcas b2 vss coil l=20p
xld1 vdd c2 vss coil l=50p
xle3 e3 vss vss coil l=8p
XBALUN c3 vdd3 outp outn vss vss balun dk=0 feed=2p
.ends coils
