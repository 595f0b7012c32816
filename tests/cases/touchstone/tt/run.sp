* run at tt, 1.5 V, 27 C
