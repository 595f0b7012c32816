* Loopback injection from the transmit path into rfin, switched by te
.subckt loopback rfin tx te vss

* SWITCH
* about 280 ohm on, small against the 1.25 kohm of the coupler, and 1.6 fF off
xmsw tx gsw cpl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrgate te gsw vss rppd w=0.5u l=19u

* COUPLER
* the smallest legal cmim (MIM.f), about 2 fF, for -34.0 to -34.7 dBm at the terminated pad
xccpl cpl rfin cap_cmim w=1.15u l=1.15u

* TERMINATION
* About 50 ohm on, so the coupler current sees the 50 ohm that a source would
* give, whatever the amplifier's input impedance. It is also the DC path of the
* pad when the tester leaves rfin open, so no bleed resistor is fitted, because a
* 10 kohm rppd bleed cost 0.04 dB of gain through its own capacitance.
xmterm rfin gsw vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=2.4p as=2.4p pd=22u ps=22u
.ends loopback
