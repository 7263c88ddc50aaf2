set triode(device) nokit_nfet
set triode(w) 1.1
set triode(l) 4.4
set triode(units) 2
