.subckt stage1 b1 e1 c1 e2 b2 c2 bias1 vss
xq1 c1 b1 e1 vss npn13G2 Nx=6
* xq1 c1 b1 e1 vss npn13G2 Nx=2
xq2a c2 b2 e2 vss npn13G2 Nx=7
xq2b c2 b2 e2 vss npn13G2 Nx=7
.ends stage1
