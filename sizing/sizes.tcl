# TRIODE UNIT
# The starting triode device of the review, W 2.2 um and L 4.4 um, as two parallel units.
# Hand sizing replaces these values.
set triode(device) nfet_01v8
set triode(w) 1.1
set triode(l) 4.4
set triode(units) 2

# MATCHED PAIR TEST CELL
# A unit of the OTA's PMOS input pair at the short length the headroom plan needs, two units a device,
# until the OTA is sized.
set pair(device) pfet_01v8
set pair(w) 5.0
set pair(l) 0.15
set pair(units) 2
