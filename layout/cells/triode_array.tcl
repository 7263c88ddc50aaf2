# The matched triode devices of the coupler and its tuning loop, in one common centroid.
# M1 and M2 are the diode-connected Gm-cell devices, M101 the VTUNE reference copy, MFP and MFN the
# feedback resistors M1'p and M1'n, and MRP0, MRP1, MRN0 and MRN1 the recovery devices beside them.
# The placement puts each P-side device at the mirror image of its N-side twin, so the N-side ports
# take their spines at the right and the two sides are wired alike. In the routing channels a VSS shield
# runs between each output and its summing node, whose coupling would add to Cf.
proc cell::triode_array {sizes} {
    set triode [sizes::require $sizes triode {w l} units device]
    set units [dict get $triode units]
    if {$units < 2} {
        error "triode_array: triode(units) is $units; each device needs at least two units to share the centre"
    }
    set devices [dict create]
    foreach {device d g s} {
        M101 D101 VTUNE VS
        MFP OUTP VTUNE SUMP
        MFN OUTN VTUNE SUMN
        M1 D1 D1 VS
        M2 D2 D2 VS
        MRP0 OUTP VREC SUMP
        MRN0 OUTN VREC SUMN
        MRP1 OUTP VREC SUMP
        MRN1 OUTN VREC SUMN
    } {
        dict set devices $device [dict create units $units d $d g $g s $s]
    }
    return [dict create \
        name triode_array \
        device [dict get $triode device] \
        w [dict get $triode w] \
        l [dict get $triode l] \
        rows 2 \
        body VSS \
        ports {D1 OUTP SUMP D2 OUTN SUMN VS D101 VTUNE VREC VSS} \
        right {D2 OUTN SUMN} \
        order {SUMP VSS OUTP D1 VTUNE VS D101 VREC D2 OUTN VSS SUMN} \
        devices $devices]
}
