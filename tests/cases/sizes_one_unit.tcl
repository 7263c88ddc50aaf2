set triode(device) nfet_01v8
set triode(w) 2.2
set triode(l) 4.4
set triode(units) 1
