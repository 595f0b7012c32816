.subckt balun p1 p2 outp outn ct vss lp=80p k=0.75 khalf=0.6 feed=6p
lfeedp1 p1 np1 {feed}
lpri np1 np2 {lp}
lfeedp2 np2 p2 {feed}
.ends balun
