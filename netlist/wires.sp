* Estimated wire loads of the core until it is drawn and extracted
.subckt wires rfin g1 b1 e1 c1 e2 b2 c2 e3 c3 outp outn vss
xwrfin rfin vss cparasitic c=4f
xwg1 g1 vss cparasitic c=2f
xwb1 b1 vss cparasitic c=3f
xwe1 e1 vss cparasitic c=3f
xwc1 c1 vss cparasitic c=2f
xwe2 e2 vss cparasitic c=3f
xwb2 b2 vss cparasitic c=2f
xwc2 c2 vss cparasitic c=4f
xwe3 e3 vss cparasitic c=3f
xwc3 c3 vss cparasitic c=4f
xwoutp outp vss cparasitic c=3f
xwoutn outn vss cparasitic c=3f
.ends wires
