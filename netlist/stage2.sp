* Capacitively coupled degenerated common-emitter. Le3 and the balun primary are
* outside the core.
.subckt stage2 cc e3 c3 vdd3 bias3 vdd vss

* COUPLING
* 300 fF is about 9 ohm at 60 GHz, small against the Q3 input
xcc cc b3 cap_cmim w=14u l=14u

* BASE CHOKE
xrch3 bias3 b3 vss rppd w=0.5u l=2.6u

* OUTPUT DEVICE
* two Nx = 4 devices at 5.9 mA run at 0.73 mA per Nx, fT near 280 GHz
xq3a c3 b3 e3 vss npn13G2 Nx=4
xq3b c3 b3 e3 vss npn13G2 Nx=4

* BALUN TANK
* Ct resonates the primary near 64 GHz. It is placed at the c3 and vdd3 terminals,
* so the tank loop is the balun with its two feeds.
xct c3 vdd3 cap_cmim w=6u l=6u
* The primary's AC ground, at the vdd3 terminal on the local ground. About 0.6 pF
* is 4 ohm at 60 GHz.
xcdect vdd3 vss cap_cmim w=20u l=20u

* COLLECTOR SUPPLY
* The drop of about 0.35 V at fast_cold keeps Q3's VCE below BVCEO (1.4 V) at
* 1.575 V with mismatch and a large input tone.
xrdrop vdd vdd3 vss rppd w=10u l=1.75u
xcdec vdd3 vss cap_cmim w=30u l=30u
.ends stage2
