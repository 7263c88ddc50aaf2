set capacitor(device) cap_mim_m3_1
set capacitor(w) 1.995
set capacitor(l) 8.5
set capacitor(c1_units) 4
set capacitor(cf_units) 4
set capacitor(cin_units) 4
