* Board-to-chip feed of one supply or control pin: bond wire and pad
.subckt bondwire board chip
lwire board wire 1n
rwire wire chip 0.5
cpad chip 0 50f
.ends bondwire
