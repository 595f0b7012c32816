* Square-law output detector, powered from te. The bases are AC coupled so that
* any DC path on outp and outn leaves the bias alone.
.subckt detector outp outn te det vss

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

* COUPLING
* About 10 fF against 5.9 fF of base. A 200 fF coupler put the whole base on the
* outputs and shifted the gain by 0.27 dB, so the divider is taken small and its
* value (with the detector law) is measured as k.
xcdp outp bp cap_cmim w=2.5u l=2.5u
xcdn outn bn cap_cmim w=2.5u l=2.5u

* DETECTOR PAIR
xqdp det bp vss vss npn13G2 Nx=1
xqdn det bn vss vss npn13G2 Nx=1

* LOAD AND FILTER
* 12 kohm keeps VCE above 0.5 V at 1.425 V up to a ratio of 3, twice the highest
* ratio that the loopback bench reads
* 120 fF gives 1.5 ns with the load
xrdet te det vss rppd w=0.5u l=23u
xcdet det vss cap_cmim w=8.9u l=8.9u
.ends detector
