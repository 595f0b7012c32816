* Coils and balun outside the drawn core. The core wiring behind each terminal,
* the coupling between those routes and each coil's feed come from the drawing,
* because extraction gives capacitance only, and make layout writes them. Each
* route has the Q of 12 of the coils, so the whole of each coil path does.
* routes scales every core route and keeps its couplings, and balun_dk moves
* every coupling of the balun.
.include coil.sp
.include balun.sp
.include ../build/layout/routes.sp

.subckt coils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd vss routes=1 balun_dk=0
.param w0 = {2*3.14159265*60.5e9}

* INPUT MATCH
* Lg and Le1 with the pad, Cin and Q1 match 50 ohm across the band at the slow
* and fast corners alike
lrg1 g1 mg1 {routes*route_g1}
rrg1 mg1 ng1 {routes*route_g1*w0/12}
lrb1 b1 mb1 {routes*route_b1}
rrb1 mb1 nb1 {routes*route_b1*w0/12}
xlg ng1 nb1 vss coil l=165p feed={feed_lg}
lre1 e1 me1 {routes*route_e1}
rre1 me1 ne1 {routes*route_e1*w0/12}
lrvss_e1 vss mvss_e1 {routes*route_vss_e1}
rrvss_e1 mvss_e1 nvsse1 {routes*route_vss_e1*w0/12}
xle1 ne1 nvsse1 vss coil l=24p feed={feed_le1}

* STAGE ONE
* Lint resonates the Q1 collector and the Q2 emitter near the band
lrc1 c1 mc1 {routes*route_c1}
rrc1 mc1 nc1 {routes*route_c1*w0/12}
lre2 e2 me2 {routes*route_e2}
rre2 me2 ne2 {routes*route_e2*w0/12}
xlint nc1 ne2 vss coil l=24p feed={feed_lint}
* A cascode base inductance of 30 pH left K at 0.74 near 64 GHz at fast_cold, so
* the coil is a short strap between the b2 and vcas terminals
lrvcas vcas mvcas {routes*route_vcas}
rrvcas mvcas nvcas {routes*route_vcas*w0/12}
lrb2 b2 mb2 {routes*route_b2}
rrb2 mb2 nb2 {routes*route_b2*w0/12}
xlb2 nvcas nb2 vss coil l=2p feed={feed_lb2}
* with Rd1 and the Miller capacitance of Q3, c2 peaks near 58 GHz. The c2 end
* lands on both the Q2 collector terminal and the Cc terminal.
lrvdd vdd mvdd {routes*route_vdd}
rrvdd mvdd nvdd {routes*route_vdd*w0/12}
lrc2 c2 mc2 {routes*route_c2}
rrc2 mc2 nld1 {routes*route_c2*w0/12}
lrcc cc mcc {routes*route_cc}
rrcc mcc nld1 {routes*route_cc*w0/12}
xld1 nvdd nld1 vss coil l=33p feed={feed_ld1}

* STAGE TWO
* With its 11 pH return to the plane, 17.25 pH sets the stage-two gain against
* its slow_hot margin
lre3 e3 me3 {routes*route_e3}
rre3 me3 ne3 {routes*route_e3*w0/12}
lrvss_e3 vss mvss_e3 {routes*route_vss_e3}
rrvss_e3 mvss_e3 nvsse3 {routes*route_vss_e3*w0/12}
xle3 ne3 nvsse3 vss coil l=17.25p feed={feed_le3}
* with Ct and its winding capacitance the primary resonates near 65 GHz, loaded
* through the drawn coupling by the 100 ohm load
lrc3 c3 mc3 {routes*route_c3}
rrc3 mc3 nc3 {routes*route_c3*w0/12}
lrvdd3 vdd3 mvdd3 {routes*route_vdd3}
rrvdd3 mvdd3 nvdd3 {routes*route_vdd3*w0/12}
lrvss_ct vss mvss_ct {routes*route_vss_ct}
rrvss_ct mvss_ct nvssct {routes*route_vss_ct*w0/12}
xbalun nc3 nvdd3 outp outn nvssct vss balun dk={balun_dk} feed={feed_balun_primary}
+ feedsec={feed_balun_secondary} feedct={feed_balun_centre}

* ROUTE COUPLING
* Route inductors are named lr and their net, with the terminal end dotted.
.include ../build/layout/route_coupling.sp
.ends coils
