# TRIODE UNIT
# The starting triode device of the review, W 2.2 um and L 4.4 um, as two parallel units.
# Hand sizing replaces these values.
set triode(device) nfet_01v8
set triode(w) 1.1
set triode(l) 4.4
set triode(units) 2

# MATCHED PAIR TEST CELL
# A Gm-cell PMOS source pair at W/L 4 and L 2 um, two units per device.
set pair(device) pfet_01v8
set pair(w) 4.0
set pair(l) 2.0
set pair(units) 2
