set triode(device) nfet_01v8
set triode(w) 1.1um
set triode(l) 4.4
set triode(units) 2
