* Square-law output detector with a replica pair, powered from te. The bases are AC
* coupled so that any DC path on outp and outn leaves the bias alone. The replica
* has no RF drive, and the tester reads det and detref against te at one instant,
* so drift of te and of die temperature between readings cancels.
.subckt detector outp outn te det detref vss

* REFERENCE
* (1.5 V - 0.86 V) / 64 kohm = 10 uA in the reference, and each detector device
* runs 12 uA at tt
xrref te dref vss rppd w=0.5u l=30u b=3
xqref dref dref vss vss npn13G2 Nx=1
xcref dref vss cap_cmim w=6u l=6u

* BASE FEEDS
* 10 kohm is 20 times the base reactance at 60 GHz, and half the length of 20 kohm
* halves the rppd capacitance on the base
xrbp dref bp vss rppd w=0.5u l=9.5u b=1
xrbn dref bn vss rppd w=0.5u l=9.5u b=1
xrbrp dref brp vss rppd w=0.5u l=9.5u b=1
xrbrn dref brn vss rppd w=0.5u l=9.5u b=1

* COUPLING
* About 10 fF against 5.9 fF of base. A 200 fF coupler put the whole base on the
* outputs and shifted the gain by 0.27 dB, so the divider is taken small and its
* value (with the detector law) is measured as k. The replica couplers go to vss,
* so both pairs see the same base network.
xcdp outp bp cap_cmim w=2.5u l=2.5u
xcdn outn bn cap_cmim w=2.5u l=2.5u
xcdrp brp vss cap_cmim w=2.5u l=2.5u
xcdrn brn vss cap_cmim w=2.5u l=2.5u

* DETECTOR PAIR AND REPLICA
* Drawn as a cross-coupled quad, so that a gradient that moves between the two
* readings moves both pairs alike. A steady offset cancels in the ratio.
xqdp det bp vss vss npn13G2 Nx=1
xqdn det bn vss vss npn13G2 Nx=1
xqrp detref brp vss vss npn13G2 Nx=1
xqrn detref brn vss vss npn13G2 Nx=1

* LOADS AND FILTERS
* 12 kohm keeps VCE above 0.5 V at 1.425 V up to a ratio of 3, twice the highest
* ratio that the loopback bench reads
* 40 fF with the load and the collectors gives about 0.9 ns. The pair's own
* heating under the tone settles over some 5 ns more, so the tester waits 10 ns.
xrdet te det vss rppd w=0.5u l=23u
xcdet det vss cap_cmim w=5.2u l=5.2u
xrdetref te detref vss rppd w=0.5u l=23u
xcdetref detref vss cap_cmim w=5.2u l=5.2u
.ends detector
