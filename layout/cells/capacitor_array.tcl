# C1 and Cf of both sides of the tuning loop and the coupler, and Cin of both sides, in one array of unit
# MiM capacitors inside a ring of dummies.
# C1P and C1N are the integrator's sampling capacitors on the M1 and M2 sides: the follower output F1 or
# F2 drives the bottom plate and the integrator side X1 or X2 takes the top plate. CFP and CFN run from
# the OTA outputs to the summing nodes, and CINP and CINN from the inputs to the summing nodes. Every
# bottom plate is on the low-impedance side, so that its larger capacitance to the substrate loads a
# driver and not a summing node.
# In each channel a VSS track separates the inputs from the outputs, the outputs from the loop's nets,
# and the loop's clocked top plates from the summing nodes. The top-plate spines stand at the left and
# the bottom-plate spines at the right, so that no track crosses a spine of its capacitor's other plate.
proc cell::capacitor_array {sizes} {
    set capacitor [sizes::require $sizes capacitor {w l} {c1_units cf_units cin_units} device]
    set capacitors [dict create]
    foreach {name units top bottom} [list \
        C1P [dict get $capacitor c1_units] X1 F1 \
        CFP [dict get $capacitor cf_units] SUMP OUTP \
        C1N [dict get $capacitor c1_units] X2 F2 \
        CFN [dict get $capacitor cf_units] SUMN OUTN \
        CINP [dict get $capacitor cin_units] SUMP INP \
        CINN [dict get $capacitor cin_units] SUMN INN] {
        dict set capacitors $name [dict create units $units top $top bottom $bottom]
    }
    return [dict create \
        name capacitor_array \
        device [dict get $capacitor device] \
        w [dict get $capacitor w] \
        l [dict get $capacitor l] \
        rows 4 \
        body VSS \
        ports {INP OUTP SUMP F1 X1 INN OUTN SUMN F2 X2 VSS} \
        order {INP INN VSS OUTP VSS OUTN VSS F1 F2 X1 X2 VSS SUMP VSS SUMN} \
        spines {left {X1 X2 VSS SUMP VSS SUMN} right {F1 F2 VSS OUTP VSS OUTN VSS INP INN}} \
        capacitors $capacitors]
}
