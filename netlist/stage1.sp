* Degenerated cascode. Lg, Le1, Lint, Lb2 and Ld1 are coils outside the core.
.subckt stage1 b1 e1 c1 e2 b2 c2 bias1 vdd vss

* INPUT DEVICE
* Nx = 8 puts Re Zopt near 50 ohm. At 4.95 mA it runs 0.62 mA per Nx, above the
* 85 C noise optimum of 0.29 mA per Nx (0.08 dB of NFmin), to keep stage-one gain
* at slow_hot.
xq1 c1 b1 e1 vss npn13G2 Nx=8

* BASE CHOKE
* 1.5 kohm keeps the choke drop near 10 mV and its noise 0.1 dB below the source
xrch1 bias1 b1 vss rppd w=0.5u l=2.6u

* CASCODE
* two Nx = 9 devices keep Q2 near 1 mA for each Nx = 4, so its VBE stays low enough
* for the Q1 headroom at 1.425 V and -20 C
xq2a c2 b2 e2 vss npn13G2 Nx=9
xq2b c2 b2 e2 vss npn13G2 Nx=9

* LOAD DAMPING
* About 800 ohm across Ld1 lowers stage one's loaded Q, so its peak near 57 GHz
* tilts the band by a few dB rather than dominating it
xrd1 vdd c2 vss rppd w=2u l=5.9u
.ends stage1
