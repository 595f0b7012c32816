* Port loads only
cpad rfin 0 25f
cloadp outp 0 15f
cloadn outn 0 15f
