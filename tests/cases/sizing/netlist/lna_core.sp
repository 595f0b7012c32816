.subckt lna_core rfin g1 b1 e1 c1 e2 b2 vcas c2 e3 c3 outp outn tx te det vdd vss
xcin rfin g1 cap_cmim w=10u l=10u
.ends lna_core
