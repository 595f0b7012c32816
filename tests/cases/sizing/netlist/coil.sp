.subckt coil a b vss l=100p
lfeeda a na 5p
lfeedb nb b 5p
lwind na nb {l}
.ends coil
