.subckt coil a b vss l=100p feed=5p
lfeeda a na {feed}
lfeedb nb b {feed}
lwind na nb {l}
.ends coil
