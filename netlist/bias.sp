* HBT mirrors fed from vdd through rppd. Each reference has a base resistor of N
* times the stage choke, so both choke drops follow beta together.
.subckt bias vdd bias1 bias3 vcas vss

* STAGE ONE REFERENCE
* (1.5 V - 0.85 V) / 0.96 kohm = 0.68 mA. Stage one takes 4.95 mA at tt, a little
* under N = 8 times, because the DC drop of Le1 takes a few mV off the VBE of Q1.
xrref1 vdd bias1 vss rppd w=2u l=7u
xqref1 bias1 nbase1 vss vss npn13G2 Nx=1
xrbase1 bias1 nbase1 vss rppd w=0.5u l=21u
xcdec1 bias1 vss cap_cmim w=20u l=20u

* STAGE TWO REFERENCE
* 0.78 mA in the reference, and stage two takes 5.9 mA at tt
xrref3 vdd bias3 vss rppd w=2u l=6.2u
xqref3 bias3 nbase3 vss vss npn13G2 Nx=1
xrbase3 bias3 nbase3 vss rppd w=0.5u l=21u
xcdec3 bias3 vss cap_cmim w=20u l=20u

* CASCODE BASE
* 300 ohm drops under 10 mV at the slow corner's 20 uA of Q2 base current
xrcas vdd vcas vss rppd w=2u l=2u
xcdecc vcas vss cap_cmim w=30u l=30u

* SUPPLY DECOUPLING
xcdecv1 vdd vss cap_cmim w=30u l=30u
xcdecv2 vdd vss cap_cmim w=30u l=30u
.ends bias
