* Loopback injection from the transmit path into rfin, switched by te
.subckt loopback rfin tx te vss

* SWITCH
* 100 ohm on is small against the 1.8 kohm coupler reactance, and 2 um adds about 1 fF off
xmsw tx gsw cpl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrgate te gsw vss rppd w=0.5u l=19u

* COUPLER
* the smallest drawn cmim, about 2 fF, for near -35 dBm at the open pad
xccpl cpl rfin cap_cmim w=1.14u l=1.14u

* PAD BLEED
* gives the pad node its DC path when the tester leaves rfin open
xrbl rfin vss vss rppd w=0.5u l=19u
.ends loopback
