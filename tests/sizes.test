source [file join [file dirname [file normalize [info script]]] common.tcl]

# THE PROJECT'S SIZES
test sizes-1.1 {the sizes source gives the triode unit} -body {
    set triode [sizes::require [sizes::read [file join $project sizing sizes.tcl]] triode {w l} units device]
    list [dict get $triode device] [dict get $triode w] [dict get $triode l] [dict get $triode units]
} -result {nfet_01v8 1.2 4.8 2}

test sizes-1.2 {both cells accept the sizes source} -body {
    set sizes [sizes::read [file join $project sizing sizes.tcl]]
    list [dict get [cell::triode_array $sizes] name] [dict get [cell::cc_pair $sizes] name]
} -result {triode_array cc_pair}

# MISSING AND GARBLED FILES
test sizes-2.1 {a missing sizes file} -body {
    sizes::read [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes: there is no sizes file */no_such_sizes.tcl}

test sizes-2.2 {a sizes file that does not parse} -body {
    sizes::read [file join $cases sizes_unbalanced.tcl]
} -returnCodes error -match glob -result {sizes: */sizes_unbalanced.tcl does not parse: *}

test sizes-2.3 {a sizes file that runs a command} -body {
    sizes::read [file join $cases sizes_runs_command.tcl]
} -returnCodes error -match glob -result {sizes: */sizes_runs_command.tcl does not parse: invalid command name "exec"}

test sizes-2.4 {a width that is not a number} -body {
    cell::triode_array [sizes::read [file join $cases sizes_width_text.tcl]]
} -returnCodes error -result {sizes: triode(w) is '1.1um', not a positive number}

test sizes-2.5 {a missing length} -body {
    cell::triode_array [sizes::read [file join $cases sizes_no_length.tcl]]
} -returnCodes error -result {sizes: triode(l) is missing}

test sizes-2.6 {a missing group} -body {
    cell::cc_pair [sizes::read [file join $cases sizes_no_length.tcl]]
} -returnCodes error -result {sizes: the group pair is missing}

# LIMITS
test sizes-3.1 {a width of zero} -body {
    cell::triode_array [sizes::read [file join $cases sizes_zero_width.tcl]]
} -returnCodes error -result {sizes: triode(w) is '0', not a positive number}

test sizes-3.2 {a triode device of one unit cannot share the centre} -body {
    cell::triode_array [sizes::read [file join $cases sizes_one_unit.tcl]]
} -returnCodes error -result {triode_array: triode(units) is 1; each device needs at least two units to share the centre}

test sizes-3.3 {a device of a kit that is not on this machine} -body {
    common_centroid::check [cell::triode_array [sizes::read [file join $cases sizes_nokit.tcl]]]
} -returnCodes error -result {common centroid: triode_array: device nokit_nfet is not one of nfet_01v8 pfet_01v8}

cleanupTests
