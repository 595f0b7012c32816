* Coils and balun in their drawn form, with made-up values. Both route forms are
* here, so the reader must not depend on either. The include resolves from this
* folder and from the netlist folder of a copied case alike.
.include ../layout/routes.sp

.subckt coils g1 b1 e1 c1 e2 b2 vcas c2 cc e3 c3 vdd3 outp outn vdd vss routes=1
.param w0 = {2*3.14159265*60.5e9}
lrg1 g1 mg1 {routes*route_g1}
rrg1 mg1 ng1 {routes*route_g1*w0/12}
lrb1 b1 mb1 {routes*route_b1}
rrb1 mb1 nb1 {routes*route_b1*w0/12}
krg1b1 lrg1 lrb1 {k_g1_b1}
xlg ng1 nb1 vss coil l=200p feed={feed_lg}
xre1 e1 ne1 route l={routes*route_e1}
xle1 ne1 vss vss coil
+ l=40p feed={feed_le1}
xlint c1 e2 vss coil l=10p feed={feed_lint}
xlb2 vcas b2 vss coil l=20p feed={feed_lb2}
xld1 vdd c2 vss coil l=50p feed={feed_ld1}
xle3 e3 vss vss coil l=8p feed={feed_le3}
XBALUN c3 vdd3 outp outn vss vss balun dk=0 feed={feed_balun_primary}
+ feedsec={feed_balun_secondary} feedct={feed_balun_centre}
.ends coils
