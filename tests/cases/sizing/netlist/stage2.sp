.subckt stage2 c2 e3 c3 bias3 vss
xcc c2 b3 cap_cmim w=12u l=12u
xq3a c3 b3 e3 vss npn13G2 Nx=3
xq3b c3 b3 e3 vss npn13G2 Nx=3
.ends stage2
