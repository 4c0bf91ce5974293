.subckt winc_tgate a b on on_n vdd vss
xmn a on b vss sg13_hv_nmos w=1u l=0.6u ng=1 $ L is the shortest for a 3.6 V gate drive, W keeps Ron below 15 kOhm over VCM +-0.45 V at every corner
xmp a on_n b vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ covers the upper signal range where the NMOS body effect bites, and its 1 um well junction keeps VDD coupling near 0.5 fF a side
.ends winc_tgate
