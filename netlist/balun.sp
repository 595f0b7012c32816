* 1:2 centre-tapped transformer balun with Q = 12 at 60.5 GHz in each winding,
* feeds included, read with the other windings open. The loss is all in series,
* because a shunt across one winding would load the others through the coupling.
* The winding inductances and the couplings are those of the EM solve of the drawn
* balun (layout/balun.py), which make em-balun writes into balun_em.sp. The
* primary has a feed at each end, because the tank that Ct closes at the core's c3
* and vdd3 terminals runs through both. The centre tap reaches its ground terminal
* through a feed of its own. dk moves every coupling by the same amount, so that
* the rows can be held below the solved coupling.
.include balun_em.sp

.subckt balun p1 p2 outp outn ct vss dk=0 feed=6p feedsec=6p feedct=2p
.param w0 = {2*3.14159265*60.5e9}
.param lp = {balun_lp}
.param lh = {balun_lhalf}
.param wholep = {lp + 2*feed}
.param wholeh = {lh + feedsec}

* Feed and winding capacitance pull each Q down by about w0*C*X, so the
* windings themselves are made that much better. The two values of C were fitted
* to the one-port Q of this model.
.param shuntp = {w0*1.5f*w0*wholep}
.param qp = {(12 + sqrt(144 + 4*shuntp*(1 - shuntp)))/(2*(1 - shuntp))}
.param shunth = {w0*4f*w0*wholeh}
.param qh = {(12 + sqrt(144 + 4*shunth*(1 - shunth)))/(2*(1 - shunth))}

* FEEDS
lfeedp1 p1 np1 {feed}
cfeedp1 p1 vss 3f
lfeedp2 np2 p2 {feed}
cfeedp2 p2 vss 3f
lfeedo outp no {feedsec}
cfeedo outp vss 3f
lfeedn outn nn {feedsec}
cfeedn outn vss 3f

* PRIMARY
lpri np1 npr {lp}
rpri npr np2 {w0*wholep/qp}

* SECONDARY
lsec1 no ns1 {lh}
rsec1 ns1 mid {w0*wholeh/qh}
lsec2 mid ns2 {lh}
rsec2 ns2 nn {w0*wholeh/qh}

* CENTRE TAP
lfeedct mid nct {feedct}
rfeedct nct ct {w0*feedct/12}

* COUPLING
kps1 lpri lsec1 {balun_k+dk}
kps2 lpri lsec2 {balun_k+dk}
kss lsec1 lsec2 {balun_khalf+dk}

* WINDING CAPACITANCE
cwind1 np1 no 4f
cwind2 np2 nn 4f
.ends balun
