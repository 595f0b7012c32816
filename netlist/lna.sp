* Top level: the drawn core with its coils and output balun
.include lna_core.sp
.include coils.sp

.subckt lna rfin outp outn tx te det detref vdd vss routes=1 balun_dk=0
xcore rfin g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn tx te det detref vdd vss lna_core
xcoils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd vss coils routes={routes} balun_dk={balun_dk}
.ends lna
