* LNA S-parameters, three 50 ohm ports, normal and test mode
.param vdd=1.5
.param temode=0
.param routes=1
.param balun_dk=0
.include ../netlist/lna.sp
.include bondwire.sp

* SUPPLY AND TEST ENABLE
vsupply supply 0 {vdd}
xvdd supply vdd bondwire
vte tein 0 {vdd*temode}
xte tein te bondwire

* PORTS
vport1 source1 0 dc 0 ac 0
rport1 source1 rfin 50
cpad rfin 0 30f
vport2 source2 0 dc 0 ac 0
rport2 source2 outp 50
cloadp outp 0 20f
vport3 source3 0 dc 0 ac 0
rport3 source3 outn 50
cloadn outn 0 20f
vtx sourcetx 0 0
rtx sourcetx tx 50
xdut rfin outp outn tx te det detref vdd 0 lna routes={routes} balun_dk={balun_dk}

.control
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  alterparam temode=$mode
  reset
  op
  let detector_drop = v(te) - v(det)
  let replica_drop = v(te) - v(detref)
  print detector_drop replica_drop
  foreach port 1 2 3
    alter vport1 acmag=0
    alter vport2 acmag=0
    alter vport3 acmag=0
    alter vport$port acmag=1
    ac lin 199 1e9 100e9
    wrdata sparams_mode{$mode}_port{$port}.txt v(rfin) v(outp) v(outn)
  end
end
.endc
.end
