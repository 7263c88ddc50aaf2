source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project sizing limits.tcl]
source [file join $project sizing deck.tcl]
source [file join $project sizing tables.tcl]
source [file join $project sizing hand.tcl]
source [file join $project characterise wiring.tcl]

set limits_path [file join $project signoff accoupler.limits.toml]
set runs [file join $project build sizing]
set plan [sizes::read [file join $project sizing plan.tcl]]

# A unit whose diode current follows the square law, k*(VGS - vt)^2 above vt, on a 1 mV grid.
proc square_unit {k vt} {
    set vgs {}
    set id {}
    for {set step 0} {$step <= 1500} {incr step} {
        set v [expr {$step * 0.001}]
        lappend vgs $v
        lappend id [expr {$v > $vt ? $k * ($v - $vt) ** 2 : 1e-15 * $step}]
    }
    lassign [sizing::rising $id $vgs] currents voltages
    return [dict create vgs $vgs id $id rising_id $currents rising_vgs $voltages]
}

# VGS of the square-law unit at a current.
proc square_vgs {k vt current} {
    return [expr {$vt + sqrt($current / $k)}]
}

# The chord conductance of the square-law unit as a command prefix of Ip.
proc square_chord {ir ip} {
    return [sizing::chord $::square $ip $ir]
}

# Runs a deck in its own folder under build/decks and returns what ngspice printed.
proc run_deck {name text} {
    set folder [file join $::project build decks $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder ngspice.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status || [regexp -line {^.*Error.*$} $output line]} {
        error "ngspice failed on $name: [string range $output end-400 end]"
    }
    return $output
}

# The number printed under a name.
proc printed {output name} {
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+=\s+(\S+)} $line -> key value] && $key eq $name && [string is double -strict $value]} {
            return $value
        }
    }
    error "ngspice printed no $name"
}

# Relative difference of a hand figure from a simulated one.
proc deviation {hand simulated} {
    return [expr {abs($hand / $simulated - 1.0)}]
}

# LIMITS FILE
test sizing-1.1 {the locked limits give the kit and seven corners} -body {
    lassign [sizing::corners $limits_path] kit corners
    list $kit [lmap corner $corners {dict get $corner name}] [dict get [sizing::corner $corners ss_cold] cap] \
        [dict get [sizing::corner $corners tt] params fclk]
} -result {sky130 {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} high 6.25e6}

test sizing-1.2 {a missing limits file} -body {
    sizing::corners [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {limits: there is no limits file */no_such_limits.toml}

test sizing-1.3 {a corner line without a value} -body {
    sizing::corners [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {limits: */limits_garbled.toml:7 does not parse: vdd 1.8}

test sizing-1.4 {an unknown corner key} -body {
    sizing::corners [file join $cases limits_unknown_key.toml]
} -returnCodes error -match glob -result {limits: */limits_unknown_key.toml:9 has the unknown corner key voltage}

test sizing-1.5 {an unknown process} -body {
    sizing::corners [file join $cases limits_unknown_process.toml]
} -returnCodes error -result {limits: corner tt has the unknown process xx}

test sizing-1.6 {a limits file without corners} -body {
    sizing::corners [file join $cases limits_no_corner.toml]
} -returnCodes error -match glob -result {limits: */limits_no_corner.toml has no corner}

test sizing-1.7 {a kit that is not on this machine} -body {
    lassign [sizing::corners [file join $cases limits_nokit.toml]] kit corners
    sizing::deck $kit [lindex $corners 0] $plan
} -returnCodes error -result {sizing: kit nokit is not on this machine}

test sizing-1.8 {the corner run of a kit that is not on this machine fails} -body {
    set folder [file join $project build decks nokit]
    list [catch {exec tclsh [file join $project sizing characterise.tcl] tt [file join $cases limits_nokit.toml] \
        [file join $project sizing plan.tcl] $folder} message] $message
} -result {1 {sizing: kit nokit is not on this machine}}

test sizing-1.9 {a corner that the limits do not name} -body {
    sizing::corner [lindex [sizing::corners $limits_path] 1] nominal
} -returnCodes error -result {sizing: there is no row with name nominal}

# DEVICE TABLES
test sizing-2.1 {a missing device table} -body {
    sizing::read_table [file join $cases no_such_table.txt] {i(vd1)}
} -returnCodes error -match glob -result {sizing: the device table */no_such_table.txt is missing}

test sizing-2.2 {a garbled number in a device table} -body {
    sizing::read_table [file join $cases table_garbled.txt] {i(vd1)}
} -returnCodes error -match glob -result {sizing: */table_garbled.txt:3 does not parse: *-1.0220570Xe-12*}

test sizing-2.3 {a short row in a device table} -body {
    sizing::read_table [file join $cases table_short_row.txt] {i(vd1)}
} -returnCodes error -match glob -result {sizing: */table_short_row.txt:3 does not parse: *}

test sizing-2.4 {a device table without a needed column} -body {
    sizing::read_table [file join $cases table_good.txt] {i(vd1) i(vn1)}
} -returnCodes error -match glob -result {sizing: the device table */table_good.txt has no column i(vn1)}

test sizing-2.5 {a good device table} -body {
    dict get [sizing::read_table [file join $cases table_good.txt] {i(vd1)}] i(vd1)
} -result {-1.00000000e-12 -2.00000000e-12 -4.00000000e-12}

test sizing-2.6 {a capacitance file without its number} -body {
    sizing::read_value [file join $cases mim_garbled.txt] mim
} -returnCodes error -match glob -result {sizing: */mim_garbled.txt holds no number for mim}

test sizing-2.7 {a corner folder without tables} -body {
    sizing::device_tables [file join $cases no_such_corner] $plan [sizing::corner [lindex [sizing::corners $limits_path] 1] tt]
} -returnCodes error -match glob -result {sizing: the device table */no_such_corner/gate.txt is missing}

test sizing-2.8 {interpolation outside the table} -body {
    sizing::interpolate {0 1 2} {0 10 20} 2.5 "test value"
} -returnCodes error -result {sizing: the test value at 2.5 lies outside the table, 0 to 2}

test sizing-2.9 {interpolation inside the table} -body {
    sizing::interpolate {0 1 2} {0 10 30} 1.5
} -result 20.0

# UNIT WINDOW
set window [dict get $plan limit]

test sizing-3.1 {a unit inside the window} -body {
    lassign [sizing::check_unit 1.2 4.8 2 $window] ratio area
    list [format %.3f $ratio] [format %.2f $area]
} -result {0.500 11.52}

test sizing-3.2 {W/L just under the window} -body {
    sizing::check_unit 0.998 4.44 2 $window
} -returnCodes error -result {sizing: unit 1.996/4.44 has W/L 0.4495, outside 0.45 to 0.55}

test sizing-3.3 {W/L just over the window} -body {
    sizing::check_unit 1.102 4.0 2 $window
} -returnCodes error -result {sizing: unit 2.204/4 has W/L 0.5510, outside 0.45 to 0.55}

test sizing-3.4 {a length just under 3 um} -body {
    sizing::check_unit 0.75 2.995 2 [dict merge $window {area_low 4}]
} -returnCodes error -result {sizing: unit 1.5/2.995 is shorter than 3 um}

test sizing-3.5 {an area just under the window} -body {
    sizing::check_unit 0.995 4.0 2 $window
} -returnCodes error -result {sizing: unit 1.99/4 has 7.960 um2, outside 8 to 12 um2}

test sizing-3.6 {an area just over the window} -body {
    sizing::check_unit 1.225 4.9 2 $window
} -returnCodes error -result {sizing: unit 2.45/4.9 has 12.005 um2, outside 8 to 12 um2}

test sizing-3.7 {the sizes source holds a unit inside the window} -body {
    set triode [sizes::require [sizes::read [file join $project sizing sizes.tcl]] triode {w l} units device]
    llength [sizing::check_unit [dict get $triode w] [dict get $triode l] [dict get $triode units] $window]
} -result 2

# HEADROOM
proc headroom {name value limit {sense min}} {
    return [dict create name $name corner ss_cold value $value $sense $limit]
}

test sizing-4.1 {every row at its limit passes} -body {
    sizing::check_headroom [list [headroom "PMOS source VSD" 0.20 0.20] [headroom "OTA tail VSD" 0.17 0.17] \
        [headroom "OTA output low" 0.35 0.35] [headroom "M1 drain swing" 0.030 0.030 max]]
} -result {}

test sizing-4.2 {PMOS source VSD just under its limit} -body {
    sizing::check_headroom [list [headroom "PMOS source VSD" 0.1999 0.20]]
} -returnCodes error -result {sizing: headroom: PMOS source VSD at ss_cold is 0.1999 V, below 0.2000 V}

test sizing-4.3 {OTA tail VSD just under its limit} -body {
    sizing::check_headroom [list [headroom "OTA tail VSD" 0.1699 0.17]]
} -returnCodes error -result {sizing: headroom: OTA tail VSD at ss_cold is 0.1699 V, below 0.1700 V}

test sizing-4.4 {OTA output just under its limit} -body {
    sizing::check_headroom [list [headroom "OTA output low" 0.3499 0.35]]
} -returnCodes error -result {sizing: headroom: OTA output low at ss_cold is 0.3499 V, below 0.3500 V}

test sizing-4.5 {M1 drain swing just over its limit} -body {
    sizing::check_headroom [list [headroom "M1 drain swing" 0.0301 0.030 max]]
} -returnCodes error -result {sizing: headroom: M1 drain swing at ss_cold is 0.0301 V, above 0.0300 V}

test sizing-4.6 {VSD of the PMOS source just under its VDSAT} -body {
    sizing::check_headroom [list [headroom "PMOS source VSD over VDSAT" -0.0001 0.0]]
} -returnCodes error -result {sizing: headroom: PMOS source VSD over VDSAT at ss_cold is -0.0001 V, below 0.0000 V}

# The hand figures of every corner, as points with their corner names.
proc built_points {} {
    set points {}
    dict for {corner point} [sizes::read [file join $::runs points.tcl]] {
        lappend points [dict merge $point [dict create corner $corner]]
    }
    return $points
}

# Thirteen rows at each of the seven corners of the specification and the four that the project adds.
test sizing-4.7 {the rows of the plan at every corner of the sizing run meet their limits} -body {
    set rows [sizing::headroom_rows [built_points] $plan]
    sizing::check_headroom $rows
    list [llength $rows] [lsort -unique [lmap row $rows {expr {[dict exists $row max] ? "max [dict get $row name]" : [continue]}}]]
} -result {143 {{max M1 drain swing}}}

# The PMOS source keeps least VSD where VS sits highest, at VREF + 15 mV.
test sizing-4.8 {a point just past its limits fails the rows of the plan} -body {
    set point [lindex [built_points] 0]
    dict set point source_vsd [expr {[dict get $plan limit source_vsd] + [dict get $plan choice cm_window] - 0.0001}]
    dict set point swing [expr {[dict get $plan limit drain_swing] + 0.0001}]
    sizing::check_headroom [sizing::headroom_rows [list $point] $plan]
} -returnCodes error -match glob -result {sizing: headroom: M1 drain swing at * is 0.0301 V, above 0.0300 V; PMOS source VSD at *, VS = VREF +15 mV, is 0.1999 V, below 0.2000 V}

test sizing-4.13 {each bias serves the specification's corner that needs most, and I_R is the largest step that fits} -body {
    set names [lmap corner [lindex [sizing::corners $limits_path] 1] {dict get $corner name}]
    set points [lmap point [built_points] {expr {[dict get $point corner] in $names ? $point : [continue]}}]
    set slowest [sizing::worst [lmap point $points {dict create corner [dict get $point corner] \
        value [expr {[dict get $point follower_tau] * 0.7 / 0.6}]}] value greatest]
    set corners [lindex [sizing::corners $limits_path] 1]
    set weakest [sizing::worst [lmap point $points {
        set c1 [dict get $point c1]
        set cin [expr {$c1 * [dict get $plan choice cin] / [dict get $plan target c1]}]
        set cload [dict get [sizing::corner $corners [dict get $point corner]] params cload]
        set load [expr {$cload + $c1 * $cin / ($c1 + $cin) + [dict get $plan choice ota_self_load]}]
        dict create corner [dict get $point corner] value [expr {[dict get $point pair_gm] / (2 * acos(-1) * 250e6 * $load)}]
    }] value least]
    set least_g [dict get [sizing::worst [lmap point $points {dict create corner [dict get $point corner] value [dict get $point g]}] value least] value]
    set ir [dict get [lindex $points 0] ir]
    list [expr {[dict get $slowest value] <= 2e-9}] [expr {[dict get $weakest value] >= 1.0}] \
        [expr {$ir / $least_g <= 0.030}] [expr {($ir + [dict get $plan choice ir_step]) / $least_g > 0.030}]
} -result {1 1 1 1}

# THE WINDOW OF THE OUTPUT COMMON MODE (review case C3)
# The rows of one built point, as name, end in mV and value.
proc ended_rows {point} {
    set result {}
    foreach row [sizing::headroom_rows [list $point] $::plan] {
        if {[dict exists $row end]} {
            lappend result [list [dict get $row name] [format %+.0f [expr {1e3 * [dict get $row end]}]] \
                [format %.4f [dict get $row value]]]
        }
    }
    return $result
}

test sizing-4.14 {the PMOS source VSD and the OTA output low are taken at both ends of the window} -body {
    set point [lindex [built_points] 0]
    set rows [ended_rows $point]
    set found {}
    foreach name {"PMOS source VSD" "OTA output low"} {
        foreach end {-15 +15} {
            lappend found [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 1 $rows $end] $name] 2]
        }
    }
    set vsd [dict get $point source_vsd]
    list [expr {abs([lindex $found 0] - ($vsd + 0.015)) < 1e-4}] [expr {abs([lindex $found 1] - ($vsd - 0.015)) < 1e-4}] \
        [lrange $found 2 3]
} -result {1 1 {0.3550 0.3850}}

test sizing-4.15 {an output low just under its limit at VREF - 15 mV fails, and passes at VREF + 15 mV} -body {
    set narrow [dict replace $plan choice [dict merge [dict get $plan choice] [dict create output_swing 0.1051]]]
    set rows [sizing::headroom_rows [list [sizing::find [built_points] corner tt]] $narrow]
    list [catch {sizing::check_headroom [lmap row $rows {expr {[dict get $row name] eq "OTA output low" ? $row : [continue]}}]} message] \
        $message
} -result {1 {sizing: headroom: OTA output low at tt, VS = VREF -15 mV, is 0.3499 V, below 0.3500 V}}

# OTA ROWS
test sizing-4.16 {a sink just under its margin and a cascode just out of saturation at the bottom of the swing fail} -body {
    set point [sizing::find [built_points] corner tt]
    dict set point ota_sink_vdsat [expr {[dict get $point ota_fold] - 0.0499}]
    set low [expr {[dict get $plan choice vref] - [dict get $plan choice cm_window] - [dict get $plan choice output_swing]}]
    dict set point ota_cascode_vdsat [expr {$low - [dict get $point ota_fold] + 0.0001}]
    sizing::check_headroom [sizing::headroom_rows [list $point] $plan]
} -returnCodes error -result {sizing: headroom: OTA sink VDS over VDSAT at tt is 0.0499 V, below 0.0500 V; OTA cascode VDS over VDSAT at output low at tt, VS = VREF -15 mV, is -0.0001 V, below 0.0000 V}

test sizing-4.17 {an averager just under 2 MOhm fails} -body {
    set point [sizing::find [built_points] corner tt]
    dict set point ota_averager 1.9999e6
    sizing::check_headroom [sizing::headroom_rows [list $point] $plan]
} -returnCodes error -result {sizing: headroom: averager resistance at tt is 1.9999e+06 Ohm, below 2e+06 Ohm}

test sizing-4.18 {every OTA branch is a whole number of units of the current that the pair fixes} -body {
    set table [dict create current {4e-6 24e-6} reference {0.7 0.9} fold {0.1 0.2} sink_vdsat {0.05 0.1} \
        cascode_vdsat {0.06 0.12} averager 3e6 midpoint_load 4e-13]
    set point [sizing::ota_point $table $plan 106e-6]
    lmap key {ota_unit ota_fold_current ota_booster_current ota_cmfb_current ota_fold} {
        format %.4g [dict get $point $key]
    }
} -result {1.06e-05 6.36e-05 2.12e-05 8.48e-05 0.133}

test sizing-4.19 {sinks that do not carry half the tail and the load fail} -body {
    sizing::check_ota [dict replace [dict get $plan ota] sink_units [expr {[dict get $plan ota sink_units] - 1}]]
} -returnCodes error -result {sizing: the OTA's sinks are 15 units where half the tail and the load need 16.0}

test sizing-4.20 {a CMFB tail that is not twice its diodes fails} -body {
    sizing::check_ota [dict replace [dict get $plan ota] cmfb_tail_units 3]
} -returnCodes error -result {sizing: the OTA's CMFB tail is 3 units, not twice its diodes' 4}

# TAU LIMITS
proc tau_point {corner tau} {
    return [dict create corner $corner tau $tau]
}

test sizing-4.9 {tau at both limits passes} -body {
    sizing::check_tau [list [tau_point tt 28.8e-9] [tau_point ss_hot 35.2e-9]] 28.8 35.2
} -result {}

test sizing-4.10 {tau just under the low limit} -body {
    sizing::check_tau [list [tau_point tt 30e-9] [tau_point ff_cold 28.79e-9]] 28.8 35.2
} -returnCodes error -result {sizing: tau: outside 28.8 to 35.2 ns at ff_cold at 28.790 ns}

test sizing-4.11 {tau just over the high limit} -body {
    sizing::check_tau [list [tau_point ss_hot 35.21e-9] [tau_point tt 30e-9]] 28.8 35.2
} -returnCodes error -result {sizing: tau: outside 28.8 to 35.2 ns at ss_hot at 35.210 ns}

test sizing-4.12 {the sizing run keeps tau inside the specification at every corner} -body {
    lassign [sizing::corners $limits_path] kit corners specification
    set row [sizing::find $specification name tau]
    sizing::check_tau [built_points] [dict get $row min] [dict get $row max]
} -result {}

# WORST AND LEAST
set low [dict create corner ss_cold value 0.21]
set high [dict create corner ff_hot value 0.74]

test sizing-5.1 {the least value, least first} -body {
    dict get [sizing::worst [list $low $high] value least] corner
} -result ss_cold

test sizing-5.2 {the least value, least last} -body {
    dict get [sizing::worst [list $high $low] value least] corner
} -result ss_cold

test sizing-5.3 {the greatest value, greatest first} -body {
    dict get [sizing::worst [list $high $low] value greatest] corner
} -result ff_hot

test sizing-5.4 {the greatest value, greatest last} -body {
    dict get [sizing::worst [list $low $high] value greatest] corner
} -result ff_hot

test sizing-5.5 {no rows to pick from} -body {
    sizing::worst {} value least
} -returnCodes error -result {sizing: there is no row to pick the least value from}

proc candidate {name area typical {failures {}}} {
    return [dict create name $name area $area typical $typical failures $failures]
}

test sizing-5.6 {the greatest area, greatest first} -body {
    dict get [sizing::choose_unit [list [candidate big 11.5 0.7] [candidate small 9.7 0.7]] 1.0] name
} -result big

test sizing-5.7 {the greatest area, greatest last} -body {
    dict get [sizing::choose_unit [list [candidate small 9.7 0.7] [candidate big 11.5 0.7]] 1.0] name
} -result big

test sizing-5.8 {a unit that breaks the headroom plan or the tau limits is passed over} -body {
    list [dict get [sizing::choose_unit [list [candidate big 11.5 0.7 {{sizing: headroom: ...}}] [candidate small 9.7 0.7]] 1.0] name] \
        [dict get [sizing::choose_unit [list [candidate small 9.7 0.7] [candidate big 11.5 0.7 {{sizing: tau: ...}}]] 1.0] name]
} -result {small small}

test sizing-5.9 {a unit just past its share of the sweep row is passed over} -body {
    dict get [sizing::choose_unit [list [candidate big 11.5 1.001] [candidate small 9.7 1.0]] 1.0] name
} -result small

test sizing-5.10 {no unit fits} -body {
    sizing::choose_unit [list [candidate big 11.5 1.001]] 1.0
} -returnCodes error -result {sizing: no triode candidate meets the headroom plan and the tau limits with a sweep change at tt of 1.0 % or less}

# CHARGE BALANCE (review finding R1)
set period 160e-9
set c1 0.6e-12
set n 0.2
set reference 0.45e-6

test sizing-6.1 {sinking on the M1 side and sourcing on the M2 side balances at C1/(N*T)} -body {
    format %.4g [sizing::balance_conductance $c1 $n $period -1 1]
} -result 1.875e-05

test sizing-6.2 {same-sign sinks on both sides cannot balance} -body {
    sizing::balance_conductance $c1 $n $period -1 -1
} -returnCodes error -result {sizing: N*I_R injections with signs -1 and -1 cannot balance C1; the M1 side must sink and the M2 side source}

test sizing-6.3 {same-sign sources on both sides cannot balance} -body {
    sizing::balance_conductance $c1 $n $period 1 1
} -returnCodes error -result {sizing: N*I_R injections with signs 1 and 1 cannot balance C1; the M1 side must sink and the M2 side source}

test sizing-6.4 {the injections swapped between the sides cannot balance} -body {
    sizing::balance_conductance $c1 $n $period 1 -1
} -returnCodes error -result {sizing: N*I_R injections with signs 1 and -1 cannot balance C1; the M1 side must sink and the M2 side source}

# Hand residual of the charge into the two summing nodes per period: C1 samples each side's offset from
# V_cm, and each side gets the N*I_R injection with its sign. Returns the differential part.
proc charge_residual {c1 g ir n period sign_m1 sign_m2} {
    set side_m1 [expr {$c1 * $ir / $g + $sign_m1 * $n * $ir * $period}]
    set side_m2 [expr {-$c1 * $ir / $g + $sign_m2 * $n * $ir * $period}]
    return [expr {$side_m1 - $side_m2}]
}

# The ideal switched-capacitor deck of both sides at a conductance g, with the injections' signs. Returns
# the differential change of the integrator outputs per period, and the hand value -residual/C_int.
proc balance_run {name g sign_m1 sign_m2} {
    global c1 n period reference cases
    set channel [open [file join $cases charge_balance.sp] r]
    set template [read $channel]
    close $channel
    set swing [expr {$reference / $g}]
    set deck [string map [list {{VSIDE1}} [expr {0.5 + $swing}] {{VSIDE2}} [expr {0.5 - $swing}] {{C1}} $c1 \
        {{INJECT1}} [expr {$sign_m1 * $n * $reference}] {{INJECT2}} [expr {$sign_m2 * $n * $reference}]] $template]
    set output [run_deck $name $deck]
    set simulated [expr {(([printed $output last1] - [printed $output first1]) - ([printed $output last2] - [printed $output first2])) / 6.0}]
    set hand [expr {-[charge_residual $c1 $g $reference $n $period $sign_m1 $sign_m2] / 2e-12}]
    return [list $simulated $hand]
}

test sizing-6.5 {the simulated integrator ramps as the hand residual says, 10 % off balance} -body {
    lassign [balance_run balance_off [expr {0.9 * $c1 / ($n * $period)}] -1 1] simulated hand
    list [expr {abs($simulated / $hand - 1.0) < 0.02}] [expr {$hand < 0}]
} -result {1 1}

test sizing-6.6 {the simulated integrator holds at the balance conductance} -body {
    lassign [balance_run balance_on [sizing::balance_conductance $c1 $n $period -1 1] -1 1] simulated hand
    set sampled [expr {2.0 * $c1 * $reference / ($c1 / ($n * $period)) / 2e-12}]
    list [expr {abs($simulated) < 0.01 * $sampled}] [expr {abs($hand) < 1e-9}]
} -result {1 1}

test sizing-6.7 {with same-sign sinks the simulated integrator ramps by C1's whole differential charge} -body {
    set g [expr {$c1 / ($n * $period)}]
    lassign [balance_run balance_same_sign $g -1 -1] simulated hand
    set whole [expr {-2.0 * $c1 * $reference / $g / 2e-12}]
    list [expr {abs($simulated / $whole - 1.0) < 0.02}] [expr {abs($hand / $whole - 1.0) < 1e-9}]
} -result {1 1}

test sizing-6.8 {a plan with same-sign sinks on both sides fails} -body {
    set corner [sizing::corner [lindex [sizing::corners $limits_path] 1] tt]
    set tables [sizing::device_tables [file join $runs tt] $plan $corner]
    set same_sign $plan
    dict set same_sign choice injection_m2 -1
    sizing::sampling $tables $same_sign $corner 0.6e-12 [dict get [sizes::read [file join $project sizing sizes.tcl]] bias follower]
} -returnCodes error -result {sizing: N*I_R injections with signs -1 and -1 cannot balance C1; the M1 side must sink and the M2 side source}

# SAMPLING OF C1 (review finding R2)
test sizing-7.1 {the sampling window at 6.25 MHz} -body {
    format %.4g [sizing::sampling_window 160e-9 2e-9 1e-9]
} -result 7.5e-08

test sizing-7.2 {the unsettled part at C1/gm_follower = 2 ns against its hand value, e^-37.5} -body {
    expr {abs([sizing::unsettled 75e-9 2e-9] / 5.1755550e-17 - 1.0) < 1e-6}
} -result 1

test sizing-7.3 {the settled fraction after three time constants against its hand value} -body {
    format %.6f [sizing::settled_fraction 6e-9 2e-9]
} -result 0.950213

test sizing-7.4 {without followers C1 settles through 1/g, which the loop lowers until tau leaves the limit} -body {
    set fraction 1.0
    for {set pass 0} {$pass < 200} {incr pass} {
        set fraction [sizing::settled_fraction 75e-9 [expr {32e-9 / $fraction}]]
    }
    list [format %.3f $fraction] [format %.1f [expr {32.0 / $fraction}]]
} -result {0.870 36.8}

test sizing-7.5 {a window that closes before it opens} -body {
    sizing::sampling_window 160e-9 20e-9 45e-9
} -returnCodes error -result {sizing: the sampling window of a 1.6e-07 s period is not positive}

test sizing-7.6 {a time constant of zero} -body {
    sizing::settled_fraction 75e-9 0
} -returnCodes error -result {sizing: the sampling window and time constant must be positive}

# CHORD CONDUCTANCE AND THE LOCKABLE RANGE (review finding R9)
set square [square_unit 60e-6 0.5]

test sizing-8.1 {the chord conductance of a square-law unit against its closed form} -body {
    set chord [sizing::chord $square 2e-6 0.5e-6]
    set closed [expr {1e-6 / ([square_vgs 60e-6 0.5 2.5e-6] - [square_vgs 60e-6 0.5 1.5e-6])}]
    expr {abs($chord / $closed - 1.0) < 0.002}
} -result 1

test sizing-8.2 {the Ip found for a conductance gives that conductance} -body {
    set ip [sizing::solve_ip [list square_chord 0.5e-6] 1.5e-5 0.55e-6 50e-6]
    expr {abs([sizing::chord $square $ip 0.5e-6] / 1.5e-5 - 1.0) < 1e-6}
} -result 1

test sizing-8.3 {a conductance that no Ip reaches} -body {
    sizing::solve_ip [list square_chord 0.5e-6] 1.0 0.55e-6 50e-6
} -returnCodes error -match glob -result {sizing: no Ip gives a conductance of 1 S; *}

test sizing-8.4 {the lockable C1 range of a square-law unit} -body {
    set high_ip [expr {60e-6 * 0.4 ** 2 - 1e-6}]
    set range [sizing::lock_range [list square_chord 1e-6] 1e-6 0.1 $high_ip 32e-9]
    set low [expr {32e-9 * 2e-6 / ([square_vgs 60e-6 0.5 2.1e-6] - [square_vgs 60e-6 0.5 0.1e-6])}]
    set high [expr {32e-9 * 2e-6 / ([square_vgs 60e-6 0.5 [expr {$high_ip + 1e-6}]] - [square_vgs 60e-6 0.5 [expr {$high_ip - 1e-6}]])}]
    list [expr {abs([dict get $range low] / $low - 1.0) < 0.01}] [expr {abs([dict get $range high] / $high - 1.0) < 0.01}]
} -result {1 1}

test sizing-8.5 {no room for Ip above the M2 floor} -body {
    sizing::lock_range [list square_chord 5e-6] 5e-6 0.1 5.4e-6 32e-9
} -result {low 0 high 0}

test sizing-8.6 {a lockable range whose edge the PMOS source cannot carry} -body {
    sizing::lock_range [list apply {{ip} {expr {$ip > 2e-6 ? Inf : 1e-5}}}] 1e-6 0.1 3e-6 32e-9
} -returnCodes error -result {sizing: the PMOS source cannot carry Ip = 3e-06 A at the edge of the lockable range}

test sizing-8.7 {a conductance that jumps past the target} -body {
    sizing::solve_ip [list apply {{ip} {expr {$ip > 2e-6 ? Inf : 1e-5}}}] 2e-5 1e-6 3e-6
} -returnCodes error -match glob -result {sizing: no Ip gives a conductance of 2e-05 S; the closest, * A, gives inf S}

# HAND FIGURES AGAINST NGSPICE OPERATING POINTS
# One deck at tt with the devices at the hand operating point of the sizing run, and one at ss_cold
# with one finger of the OTA pair.
set sizes [sizes::read [file join $project sizing sizes.tcl]]
set points [sizes::read [file join $runs points.tcl]]
lassign [sizing::corners $limits_path] kit corners

proc operating_deck {} {
    global sizes points kit corners
    set tt [dict get $points tt]
    set triode [dict get $sizes triode]
    set source [dict get $sizes source]
    set vref [dict get $sizes bias vref]
    set common [expr {$vref + 0.5 * ([dict get $tt vgs_m1] + [dict get $tt vgs_m2])}]
    set units [dict get $triode units]
    set nfet [dict get $triode device]
    set w [dict get $triode w]
    set l [dict get $triode l]
    set text "* hand figures against operating points at tt\n"
    append text [sizing::model_header $kit [sizing::corner $corners tt]]
    append text ".temp 27\nvs s 0 $vref\nvsup sup 0 1.8\n"
    append text "ihigh sup high [expr {[dict get $tt ip] + [dict get $tt ir]}]\n"
    append text [sizing::instances high $nfet $units $w $l high high s 0]
    append text "idiode sup diode [dict get $tt ip]\n"
    append text [sizing::instances diode $nfet $units $w $l diode diode s 0]
    foreach {name offset} {tune 0 above 0.005 below -0.005} {
        append text "v$name g$name 0 [expr {[dict get $tt vtune] + $offset}]\n"
        append text [sizing::instances $name $nfet $units $w $l s g$name s 0]
    }
    append text "vdrain d101 0 $common\n"
    append text [sizing::instances m101 $nfet $units $w $l d101 gtune s 0]
    set follower [dict get $sizes follower]
    append text "vfollower fg 0 [expr {$common}]\nifollower fs 0 [dict get $sizes bias follower]\n"
    append text [sizing::instances follower [dict get $follower device] [dict get $follower units] [dict get $follower w] [dict get $follower l] sup fg fs fs]
    append text "vplain pg 0 [expr {$common}]\niplain ps 0 [dict get $sizes bias follower]\n"
    append text [sizing::instances plain [dict get $follower device] [dict get $follower units] [dict get $follower w] [dict get $follower l] sup pg ps 0]
    append text "isource src 0 [dict get $tt ip]\n"
    append text [sizing::instances src [dict get $source device] [dict get $source units] [dict get $source w] [dict get $source l] src src sup sup]
    append text ".control\nset num_threads=1\nop\n"
    append text "print v(high) v(src)\n"
    foreach {name key} {diode gm diode gds tune gds above gds below gds m101 gm m101 gds
        follower gm follower gds plain gm plain gmbs plain gds} {
        append text "print [sizing::parameter $name $nfet $key]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

set tt [dict get $points tt]
set units [dict get $sizes triode units]

# What the operating-point run printed for a unit of the triode device.
proc figure {name key} {
    return [printed $::operating [sizing::parameter $name [dict get $::sizes triode device] $key]]
}
if {[catch {run_deck operating_tt [operating_deck]} operating]} {
    set operating "failed: $operating"
}

test sizing-9.1 {VGS of M1 at Ip + I_R} -body {
    set simulated [expr {[printed $operating v(high)] - [dict get $sizes bias vref]}]
    list [format %.4f $simulated] [expr {[deviation [dict get $tt vgs_m1] $simulated] < 0.01}]
} -match glob -result {0.8* 1}

test sizing-9.2 {the diode conductance gm + g_ds at Ip} -body {
    set simulated [expr {$units * ([figure diode gm] + [figure diode gds])}]
    expr {[deviation [dict get $tt diode_g] $simulated] < 0.01}
} -result 1

test sizing-9.3 {g_ds0 of M1' at VTUNE with VDS = 0} -body {
    set simulated [expr {$units * [figure tune gds]}]
    expr {[deviation [dict get $tt g0] $simulated] < 0.01}
} -result 1

test sizing-9.4 {VSG of the Gm-cell PMOS source at Ip} -body {
    set simulated [expr {1.8 - [printed $operating v(src)]}]
    expr {[deviation [dict get $tt source_vsg] $simulated] < 0.01}
} -result 1

test sizing-9.5 {tau's sensitivity to an offset on VGS (review finding R10)} -body {
    set slope [expr {$units * ([figure above gds] - [figure below gds]) / 0.01}]
    set simulated [expr {$slope / ($units * [figure tune gds])}]
    expr {[deviation [dict get $tt sensitivity_vgs] $simulated] < 0.05}
} -result 1

test sizing-9.6 {tau's sensitivity to the VTUNE amplifier's offset on M101's VDS (review finding R10)} -body {
    set ratio [expr {[figure m101 gds] / [figure m101 gm]}]
    set hand [expr {[dict get $tt sensitivity_amplifier] / [dict get $tt sensitivity_vgs]}]
    list [expr {[deviation $hand $ratio] < 0.1}] [expr {[dict get $tt sensitivity_amplifier] < 0.01 * [dict get $tt sensitivity_vgs]}]
} -result {1 1}

test sizing-9.7 {the follower's gain with its body on its source and on VSS (review finding R2)} -body {
    set gm [figure follower gm]
    set gain [expr {$gm / ($gm + 2.0 * [figure follower gds])}]
    set gm [figure plain gm]
    set plain [expr {$gm / ($gm + [figure plain gmbs] + 2.0 * [figure plain gds])}]
    list [expr {[deviation [dict get $tt follower_gain] $gain] < 0.002}] \
        [expr {[deviation [dict get $tt follower_gain_vss] $plain] < 0.01}] [expr {$plain < 0.9}]
} -result {1 1 1}

proc pair_deck {} {
    global sizes points kit corners
    set pair [dict get $sizes pair]
    set vref [dict get $sizes bias vref]
    set current [expr {[dict get $sizes bias ota_pair] / [dict get $sizes ota pair_units]}]
    set text "* OTA pair VSG at ss_cold\n"
    append text [sizing::model_header $kit [sizing::corner $corners ss_cold]]
    append text ".temp -40\nvg g 0 $vref\nvfold fold 0 0.25\nvsup sup 0 1.62\nipair sup src $current\n"
    append text [sizing::instances pair [dict get $pair device] 1 [dict get $pair w] [dict get $pair l] fold g src src]
    append text ".control\nset num_threads=1\nop\nprint v(src)\n.endc\n.end\n"
    return $text
}

test sizing-9.8 {VSG of the OTA pair at ss, -40 C, 1.62 V (review finding R4)} -body {
    set output [run_deck operating_ss_cold [pair_deck]]
    set simulated [expr {[printed $output v(src)] - [dict get $sizes bias vref]}]
    set ss_cold [dict get $points ss_cold]
    list [expr {[deviation [dict get $ss_cold pair_vsg] $simulated] < 0.01}] \
        [expr {1.62 - [printed $output v(src)] >= [dict get $plan limit ota_tail_vsd]}]
} -result {1 1}

# THE TUNING LOOP'S OPERATING POINT IN ONE SIMULATION
# A second route to tau: the Gm cell with its real PMOS sources, whose gate a bench servo sets so that
# the M1 and M2 drains differ by 2*N*I_R*T/(sampled*C1), and M101 with its own source copy, whose gate a
# second servo sets so that its drain sits at the M1/M2 common mode. M1' then sits at VTUNE with VDS = 0,
# and an AC analysis gives the current that its drain passes to its source, g_ds0 - j*w*C_x, so that
# tau = (Cf - C_x)/g_ds0 comes from the simulation alone.
proc loop_deck {name} {
    global sizes points kit corners
    set corner [sizing::corner $corners $name]
    set point [dict get $points $name]
    set triode [dict get $sizes triode]
    set source [dict get $sizes source]
    set vref [dict get $sizes bias vref]
    set vdd [dict get $corner vdd]
    set nfet [dict get $triode device]
    set pfet [dict get $source device]
    set swing [expr {2.0 * 0.2 * [dict get $point ir] / [dict get $corner params fclk] / ([dict get $point sampled] * [dict get $point c1])}]
    set text "* tuning loop operating point at $name\n"
    append text [sizing::model_header $kit $corner]
    append text ".temp [dict get $corner temp]\nvs s 0 $vref\nvsup sup 0 $vdd\n"
    append text "iin sup d1 [dict get $point ir]\niout d2 0 [dict get $point ir]\n"
    foreach {device drain units} [list m1 d1 [dict get $source units] m2 d2 [dict get $source units] m101 d101 [dict get $source m101_units]] {
        append text [sizing::instances p$device $pfet $units [dict get $source w] [dict get $source l] $drain gp sup sup]
    }
    set units [dict get $triode units]
    append text [sizing::instances m1 $nfet $units [dict get $triode w] [dict get $triode l] d1 d1 s 0]
    append text [sizing::instances m2 $nfet $units [dict get $triode w] [dict get $triode l] d2 d2 s 0]
    append text [sizing::instances m101 $nfet $units [dict get $triode w] [dict get $triode l] d101 tune s 0]
    append text "vmfd mfd s dc 0 ac 1\nvmfs mfs s 0\n"
    append text [sizing::instances mf $nfet $units [dict get $triode w] [dict get $triode l] mfd tune mfs 0]
    append text "bcommon cm 0 v = (v(d1) + v(d2)) / 2\n"
    append text "bgate gp 0 v = [expr {$vdd - [dict get $point source_vsg]}] - 1e4 * (v(d1) - v(d2) - $swing)\n"
    append text "btune tune 0 v = [dict get $point vtune] + 1e4 * (v(d101) - v(cm))\n"
    set common [expr {$vref + 0.5 * ([dict get $point vgs_m1] + [dict get $point vgs_m2])}]
    append text ".nodeset v(d1)=[expr {$vref + [dict get $point vgs_m1]}] v(d2)=[expr {$vref + [dict get $point vgs_m2]}]"
    append text " v(d101)=$common v(cm)=$common v(tune)=[dict get $point vtune] v(gp)=[expr {$vdd - [dict get $point source_vsg]}]\n"
    append text ".control\nset num_threads=1\nop\nprint v(tune) v(d1) v(d2)\n"
    append text "ac lin 1 1e6 1e6\nlet conductance = real(vmfs#branch)\nlet transcapacitance = -imag(vmfs#branch) / (2 * pi * 1e6)\n"
    append text "print conductance transcapacitance\n.endc\n.end\n"
    return $text
}

foreach {number name} {10.1 tt 10.2 ss_hot} {
    test sizing-$number "tau of the hand sizing against the loop's operating point at $name" -body {
        set output [run_deck loop_$name [loop_deck $name]]
        set point [dict get $points $name]
        set tau [expr {([dict get $point c1] - [printed $output transcapacitance]) / [printed $output conductance]}]
        list [expr {[deviation [dict get $point tau] $tau] < 0.01}] \
            [expr {abs([printed $output v(tune)] - [dict get $point vtune]) < 0.002}]
    } -result {1 1}
}

# UNIT MIM CAPACITOR
# A square of side s holds area*s^2 + perimeter*4*s; the coefficients below are the kit's typical ones
# with its 0.025 um shrink folded in.
proc square {area perimeter side} {
    expr {$area * $side ** 2 + 4.0 * $perimeter * $side}
}

test sizing-11.1 {the coefficients come back from two squares} -body {
    lassign [sizing::mim_coefficients 5.0 [square 2.0e-15 0.165e-15 5.0] 10.0 [square 2.0e-15 0.165e-15 10.0]] area perimeter
    list [format %.4g $area] [format %.4g $perimeter]
} -result {2e-15 1.65e-16}

test sizing-11.2 {probe sides that do not rise} -body {
    sizing::mim_coefficients 10.0 206e-15 5.0 53e-15
} -returnCodes error -result {sizing: the MiM probe sides 10.0 and 5.0 do not rise}

test sizing-11.3 {a probe figure that is not a number} -body {
    sizing::mim_coefficients 5.0 nan 10.0 206e-15
} -returnCodes error -result {sizing: the MiM probe figure 'nan' is not a positive number}

test sizing-11.4 {probes that give no area coefficient} -body {
    sizing::mim_coefficients 5.0 60e-15 10.0 100e-15
} -returnCodes error -result {sizing: the MiM probes give an area coefficient of -4e-16 F/um2}

test sizing-11.5 {the unit side holds a quarter of 0.6 pF to within its grid} -body {
    set side [sizing::mim_side 2.0e-15 0.165e-15 150e-15 0.01]
    set value [sizing::mim_value 2.0e-15 0.165e-15 $side]
    list $side [expr {abs($value / 150e-15 - 1.0) < 0.5 * 0.01 * (4.0 * $side + 0.66) / 150.0}]
} -result {8.5 1}

test sizing-11.6 {the tt run gives the kit's typical coefficients} -body {
    set tables [sizing::device_tables [file join $project build sizing tt] [sizes::read [file join $project sizing plan.tcl]] \
        [sizing::corner [lindex [sizing::corners [file join $project signoff accoupler.limits.toml]] 1] tt]]
    lassign [sizing::mim_coefficients 5.0 [dict get $tables mim_small] 10.0 [dict get $tables mim]] area perimeter
    # The kit's 2.00 fF/um2 and 0.19 fF/um over a side shrunk by 0.025 um give 0.19 - 0.025 * 2.00 / 2,
    # less what the fit takes up of the shrink's constant term.
    list [format %.3f [expr {1e15 * $area}]] [expr {abs(1e15 * $perimeter / 0.165 - 1.0) < 0.02}]
} -result {2.000 1}

# TOP WIRING
# A route of 100 um on a 0.3 um track with 10 aF/um2 of area, 20 aF/um of fringe and 30 aF/um of sidewall
# holds 3 + 40 + 60 aF/um, 10.3 fF in all.
set top_case {route 100.0 track_width 0.3 area_cap 10e-18 fringe_cap 20e-18 sidewall_cap 30e-18
    output_ports {capacitor_array 10e-15 triode_array 5e-15} summing_ports {capacitor_array 12e-15 triode_array 0}}

test sizing-12.1 {the top wiring of an output and a summing node against its hand value} -body {
    set top [sizing::top_wiring $top_case]
    list [format %.4g [dict get $top track]] [format %.4g [dict get $top output]] [format %.4g [dict get $top summing]]
} -result {1.03e-16 2.53e-14 2.23e-14}

test sizing-12.2 {a plan without the route fails} -body {
    sizing::top_wiring [dict remove $top_case route]
} -returnCodes error -result {sizing: top(route) is missing from the plan}

test sizing-12.3 {a coefficient that is not a number fails} -body {
    sizing::top_wiring [dict replace $top_case sidewall_cap 5e-17x]
} -returnCodes error -result {sizing: top(sidewall_cap) is '5e-17x', not a positive number}

test sizing-12.4 {a port figure that is not a capacitance fails} -body {
    sizing::top_wiring [dict replace $top_case output_ports {capacitor_array -1e-15}]
} -returnCodes error -result {sizing: the port wiring of capacitor_array in top(output_ports) is '-1e-15', not a capacitance}

test sizing-12.5 {the sizes source carries the top wiring of the plan} -body {
    set top [sizing::top_wiring [dict get $plan top]]
    set ota [dict get [sizes::read [file join $project sizing sizes.tcl]] ota]
    list [expr {abs([dict get $ota top_output_load] / [dict get $top output] - 1) < 1e-3}] \
        [expr {abs([dict get $ota top_summing_load] / [dict get $top summing] - 1) < 1e-3}]
} -result {1 1}

# The plan's port figures against the wiring of the extracted arrays, the larger of the P and N sides.
test sizing-12.6 {the plan's port wiring of each array lies within 5 % of the extracted arrays} -body {
    set misses {}
    foreach {key positive negative} {output_ports OUTP OUTN summing_ports SUMP SUMN} {
        foreach {cell value} [dict get $plan top $key] {
            set sums [wiring::measure_nets [file join $project build extracted $cell.spice] $cell [list $positive $negative]]
            set larger [expr {max([dict get $sums $positive], [dict get $sums $negative])}]
            puts [format "sizing-12.6: %s %s/%s %.2f fF extracted, %.2f fF in the plan" $cell $positive $negative \
                [expr {1e15 * $larger}] [expr {1e15 * $value}]]
            if {abs($value / $larger - 1.0) > 0.05} {
                lappend misses $cell $positive
            }
        }
    }
    set misses
} -result {}

# CORNERS OF THE CONFIGURATION
test sizing-13.1 {the configuration adds its own corners to those of the limits file it includes} -body {
    lassign [sizing::specification_corners [file join $cases limits_include.toml]] kit specification rows added
    list $kit [lmap corner $specification {dict get $corner name}] [lmap corner $added {dict get $corner name}] \
        [dict get [lindex $added 0] cap]
} -result {sky130 {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} hot_low_supply high}

test sizing-13.2 {the corners of a configuration are the specification's and the added ones in turn} -body {
    lmap corner [lindex [sizing::corners [file join $cases limits_include.toml]] 1] {dict get $corner name}
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot hot_low_supply}

test sizing-13.3 {a file without includes holds the specification's corners alone} -body {
    lassign [sizing::specification_corners $limits_path] kit specification rows added
    list [llength $specification] [llength $added]
} -result {7 0}

test sizing-13.4 {an included file that is not there fails} -body {
    sizing::corners [file join $cases limits_include_missing.toml]
} -returnCodes error -match glob -result {limits: there is no limits file tests/cases/no_such_limits.toml}

test sizing-13.5 {a corner that the configuration names again fails} -body {
    sizing::corners [file join $cases limits_include_twice.toml]
} -returnCodes error -match glob -result {limits: corner ss_hot stands twice in */limits_include_twice.toml and what it includes}

test sizing-13.6 {a file that includes itself fails} -body {
    sizing::corners [file join $cases limits_include_self.toml]
} -returnCodes error -match glob -result {limits: tests/cases/limits_include_self.toml includes itself}

test sizing-13.7 {the sizing run gives points at every corner of the project's configuration} -body {
    set names [lmap corner [lindex [sizing::corners [file join $project signoff accoupler.toml]] 1] {dict get $corner name}]
    set built [dict keys [sizes::read [file join $runs points.tcl]]]
    list [expr {[llength $names] > 7}] [expr {[lsort $names] eq [lsort $built]}]
} -result {1 1}

cleanupTests
