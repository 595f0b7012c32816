* LNA added noise from a noiseless 50 ohm source and a noiseless 100 ohm load
.param vdd=1.5
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include bondwire.sp

vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 0
xte tein te bondwire

* PORTS
* The source is noiseless and its 290 K noise is added by the script, because a
* resistor's own temperature in ngspice follows the die temperature.
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
cpad rfin 0 30f
rloadp outp 0 50 noisy=0
rloadn outn 0 50 noisy=0
cloadp outp 0 20f
cloadn outn 0 20f
vtx sourcetx 0 0
rtx sourcetx tx 50
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
set wr_singlescale
set wr_vecnames
op
noise v(outp,outn) vsource lin 29 57e9 64e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
