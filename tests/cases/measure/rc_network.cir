rc network for the wrdata reader and tone phasor tests
v1 in 0 dc 0.2 ac 1 sin(0.2 1 60.5g)
r1 in a 50
r2 a 0 100
c1 a b 10f
r3 b 0 50
.control
set wr_singlescale
set wr_vecnames
ac dec 3 1g 100g
wrdata rc_ac.dat v(a) v(b)
tran 0.1p 0.2n 0 0.25p
wrdata rc_tran.dat v(b)
.endc
.end
