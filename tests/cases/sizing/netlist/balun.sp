.subckt balun p1 p2 outp outn ct vss lp=80p k=0.75 khalf=0.6
lfeedp p1 np 4p
lpri np p2 {lp}
.ends balun
