.subckt stage2 c2 e3 c3 vdd3 bias3 vdd vss
xcc c2 b3 cap_cmim w=12u l=12u
xq3a c3 b3 e3 vss npn13G2 Nx=3
xq3b c3 b3 e3 vss npn13G2 Nx=3
xct c3 vdd3 cap_cmim w=6u l=6u
.ends stage2
