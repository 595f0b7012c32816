.subckt detector outp outn te det vss
xcdp outp bp cap_cmim w=3u l=3u
xcdn outn bn cap_cmim w=3u l=3u
xqdp det bp vss vss npn13G2 Nx=1
xqdn det bn vss vss npn13G2 Nx=1
.ends detector
