set triode(device) nfet_01v8
set triode(w) 1.1
set triode(units) 2
