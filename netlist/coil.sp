* Lumped spiral with Q = 12 at 60.5 GHz. Half of the loss sits in the winding
* resistance, which also sets the DC drop, and half in a shunt resistor, so the
* DC resistance is wL/24 at 60.5 GHz rather than the whole wL/12.
.subckt coil a b vss l=100p
.param w0 = {2*3.14159265*60.5e9}

* FEEDS
lfeeda a na 6p
cfeeda a vss 2f
lfeedb nb b 6p
cfeedb b vss 2f

* WINDING
lwind na nw {l}
rwind nw nb {w0*l/24}
rshunt na nb {24*w0*l}
cwind na nb 1f
.ends coil
