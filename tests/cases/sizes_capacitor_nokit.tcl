set capacitor(device) nokit_cap
set capacitor(w) 8.5
set capacitor(l) 8.5
set capacitor(c1_units) 4
set capacitor(cf_units) 4
set capacitor(cin_units) 4
