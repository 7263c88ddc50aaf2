set triode(device) nfet_01v8
set triode(w) 1.5
set triode(l) 3.0
set triode(units) 2

set pair(device) nfet_01v8
set pair(w) 2.0
set pair(l) 1.0
set pair(units) 2
