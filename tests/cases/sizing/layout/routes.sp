* Made-up routes, route coupling and feeds for the drawn coils of the sizing case
.param route_b1=7p
.param route_e1=3.5p
.param route_g1=5p
.param k_g1_b1=0.3
.param feed_balun_centre=14p
.param feed_balun_primary=3.5p
.param feed_balun_secondary=9p
.param feed_lb2=0.00p
.param feed_ld1=2.5p
.param feed_le1=2p
.param feed_le3=1.5p
.param feed_lg=4p
.param feed_lint=3p
