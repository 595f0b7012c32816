matched 6.02 dB t pad at 85 C, noiseless source and load
.options temp=85
v1 src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 16.6666666667
r2 mid 0 66.6666666667
r3 mid out 16.6666666667
rl out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) v1 lin 8 57g 64g
setplot noise1
wrdata pad_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
