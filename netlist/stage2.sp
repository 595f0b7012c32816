* Capacitively coupled degenerated common-emitter. Le3 and the balun primary are
* outside the core.
.subckt stage2 c2 e3 c3 bias3 vss

* COUPLING
* 300 fF is about 9 ohm at 60 GHz, small against the Q3 input
xcc c2 b3 cap_cmim w=14u l=14u

* BASE CHOKE
xrch3 bias3 b3 vss rppd w=0.5u l=2.6u

* OUTPUT DEVICE
* two Nx = 4 devices at 6.4 mA run at 0.8 mA per Nx, fT near 285 GHz (80 percent of its peak)
xq3a c3 b3 e3 vss npn13G2 Nx=4
xq3b c3 b3 e3 vss npn13G2 Nx=4
.ends stage2
