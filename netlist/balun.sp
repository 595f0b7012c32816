* 1:2 centre-tapped transformer balun with Q = 12 at 60.5 GHz in each winding.
* The secondary halves are sized so that the whole secondary is four times the
* primary inductance, so the impedance ratio is 1:4 whatever their own coupling.
.subckt balun p1 p2 outp outn ct vss lp=80p k=0.75 khalf=0.6
.param w0 = {2*3.14159265*60.5e9}
.param lh = {2*lp/(1+khalf)}

* FEEDS
lfeedp p1 np 6p
cfeedp p1 vss 3f
lfeedo outp no 6p
cfeedo outp vss 3f
lfeedn outn nn 6p
cfeedn outn vss 3f

* PRIMARY
lpri np npr {lp}
rpri npr p2 {w0*lp/24}
rpshunt np p2 {24*w0*lp}

* SECONDARY
lsec1 no ns1 {lh}
rsec1 ns1 ct {w0*lh/24}
rs1shunt no ct {24*w0*lh}
lsec2 ct ns2 {lh}
rsec2 ns2 nn {w0*lh/24}
rs2shunt ct nn {24*w0*lh}

* COUPLING
kps1 lpri lsec1 {k}
kps2 lpri lsec2 {k}
kss lsec1 lsec2 {khalf}

* WINDING CAPACITANCE
cwind1 np no 4f
cwind2 p2 nn 4f
.ends balun
