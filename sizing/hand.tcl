namespace eval sizing {}

# DEVICE TABLES OF A CORNER
# Gathers the three outputs of a corner's run into per-device tables, scaled from one unit to the
# device. Voltages are gate or source voltages against VREF, currents and conductances positive.
proc sizing::device_tables {folder plan corner} {
    set vref [dict get $plan choice vref]
    set vdd [dict get $corner vdd]
    set triode [dict get $plan triode]
    set units [dict get $triode units]
    set nfet [dict get $triode device]

    set columns {}
    set count [expr {[llength [dict get $triode candidates]] / 2}]
    for {set index 1} {$index <= $count} {incr index} {
        lappend columns i(vd$index) i(vp$index) i(vn$index)
    }
    set gate [sizing::read_table [file join $folder gate.txt] $columns]
    set gate_source {}
    foreach value [dict get $gate v-sweep] {
        lappend gate_source [expr {$value - $vref}]
    }

    set tables [dict create]
    set index 0
    foreach {w l} [dict get $triode candidates] {
        incr index
        set unit [dict create w $w l $l vgs $gate_source]
        dict set unit id [sizing::scale [dict get $gate i(vd$index)] -1]
        set g0 {}
        foreach plus [dict get $gate i(vp$index)] minus [dict get $gate i(vn$index)] {
            lappend g0 [expr {($minus - $plus) / 0.002}]
        }
        dict set unit g0 $g0
        foreach key {gm gds} {
            set column [sizing::parameter d$index $nfet $key]
            sizing::require_column $gate $column $folder
            dict set unit $key [sizing::scale [dict get $gate $column] $units]
        }
        foreach {key name} {cgg cgg csd channel vth vth} {
            set column [sizing::parameter p$index $nfet $key]
            sizing::require_column $gate $column $folder
            dict set unit $name [expr {$key eq "vth" ? [dict get $gate $column] : [sizing::scale [dict get $gate $column] $units]}]
        }
        dict lappend tables candidates [sizing::with_rising $unit]
    }

    set follower [dict get $plan follower]
    set device [dict get $follower device]
    foreach {name body} {fa vss fb source} {
        set table [dict create vgs $gate_source]
        foreach key {id gm gmbs gds} {
            set column [sizing::parameter $name $device $key]
            sizing::require_column $gate $column $folder
            dict set table $key [sizing::scale [dict get $gate $column] [dict get $follower units]]
        }
        dict set tables follower $body [sizing::with_rising $table]
    }

    set pair [dict get $plan pair]
    set device [dict get $pair device]
    set table [dict create vgs $gate_source]
    foreach key {id gm} {
        set column [sizing::parameter pair $device $key]
        sizing::require_column $gate $column $folder
        dict set table $key [sizing::scale [dict get $gate $column] [dict get $pair ota_units]]
    }
    dict set table id [lmap value [dict get $table id] {expr {abs($value)}}]
    dict set tables pair [sizing::with_rising $table]

    set source [dict get $plan source]
    set device [dict get $source device]
    set keys {}
    for {set index 1} {$index <= [llength [dict get $source candidates]]} {incr index} {
        lappend keys [lmap key {id gds vdsat gm} {sizing::parameter src$index $device $key}]
    }
    set table [sizing::read_table [file join $folder source.txt] [concat v(sg) v(sd) {*}$keys]]
    dict set tables sources [lmap unit $keys {sizing::source_levels $table $unit $vdd}]

    dict set tables ota [sizing::ota_table [file join $folder ota.txt] [file join $folder ota_values.txt]]
    dict set tables mirror [sizing::mirror_table [file join $folder mirror.txt]]

    dict set tables mim [sizing::read_value [file join $folder mim.txt] mim]
    dict set tables mim_small [sizing::read_value [file join $folder mim.txt] mim_small]
    return $tables
}

# The OTA's table over the unit current: V1, VFR, the VDSAT of a sink and a cascode unit, the IBIAS
# node, the PMOS bias diodes at one and at bias_sink_units units, and the gate of the cascode diode on
# VFR, with the averager's resistance, the midpoint's load and the start-up's pull-up current.
proc sizing::ota_table {path values_path} {
    set vdsat [lmap device {sink cd} {sizing::parameter $device nfet_01v8 vdsat}]
    set table [sizing::read_table $path [concat v(v1) v(vfr) $vdsat v(rb) v(bp) v(bpc) v(cgate)]]
    return [dict create current [dict get $table i-sweep] reference [dict get $table v(v1)] \
        fold [dict get $table v(vfr)] sink_vdsat [dict get $table [lindex $vdsat 0]] \
        cascode_vdsat [dict get $table [lindex $vdsat 1]] bias_n [dict get $table v(rb)] \
        bias_p [dict get $table v(bp)] bias_p_cascode [dict get $table v(bpc)] cascode_gate [dict get $table v(cgate)] \
        averager [sizing::read_value $values_path averager] midpoint_load [sizing::read_value $values_path gm_cmfb] \
        startup_pull [sizing::read_value $values_path startup_pull]]
}

# The reference mirror's table over one unit's current: the gates of an NMOS and a PMOS mirror unit and
# of an NMOS and a PMOS bias unit, each as a diode.
proc sizing::mirror_table {path} {
    set table [sizing::read_table $path {v(mgn) v(mgp) v(mbn) v(mbp)}]
    return [dict create current [dict get $table i-sweep] gate_n [dict get $table v(mgn)] gate_p [dict get $table v(mgp)] \
        bias_n [dict get $table v(mbn)] bias_p [dict get $table v(mbp)]]
}

# The PMOS source table of one unit as a dict of VSD levels, each with its VSG, current, g_ds, VDSAT
# and gm columns and the rising part of its current. keys name the current, g_ds, VDSAT and gm columns.
proc sizing::source_levels {table keys vdd} {
    set columns [dict create]
    foreach gate_voltage [dict get $table v(sg)] drain [dict get $table v(sd)] \
        id [dict get $table [lindex $keys 0]] gds [dict get $table [lindex $keys 1]] \
        vdsat [dict get $table [lindex $keys 2]] gm [dict get $table [lindex $keys 3]] {
        set vsd [format %.3f [expr {$vdd - $drain}]]
        dict lappend columns $vsd [list [expr {$vdd - $gate_voltage}] [expr {abs($id)}] $gds [expr {abs($vdsat)}] [expr {abs($gm)}]]
    }
    set levels [dict create]
    dict for {vsd rows} $columns {
        set rows [lsort -real -index 0 $rows]
        set level [dict create]
        foreach {key index} {vsg 0 id 1 gds 2 vdsat 3 gm 4} {
            dict set level $key [lmap row $rows {lindex $row $index}]
        }
        lassign [sizing::rising [dict get $level id] [dict get $level vsg]] currents voltages
        dict set level rising_id $currents
        dict set level rising_vsg $voltages
        dict set levels $vsd $level
    }
    return $levels
}

# The tables of a corner with the PMOS source of one candidate, by its index in the plan's list.
proc sizing::with_source {tables index} {
    return [dict replace $tables source [lindex [dict get $tables sources] $index]]
}

# A table with its current and VGS columns cut to where the current rises, for lookups by current.
proc sizing::with_rising {table} {
    lassign [sizing::rising [dict get $table id] [dict get $table vgs]] currents voltages
    return [dict merge $table [dict create rising_id $currents rising_vgs $voltages]]
}

proc sizing::require_column {table column folder} {
    if {![dict exists $table $column]} {
        error "sizing: the device table [file join $folder gate.txt] has no column $column"
    }
}

# VGS of a diode at a current, and the table's figures at a VGS.
proc sizing::diode_vgs {unit current} {
    return [sizing::interpolate [dict get $unit rising_id] [dict get $unit rising_vgs] $current "diode current"]
}

proc sizing::at_vgs {unit key vgs} {
    return [sizing::interpolate [dict get $unit vgs] [dict get $unit $key] $vgs "$key against VGS"]
}

# CHORD CONDUCTANCE OF THE GM CELL
# M1 carries Ip + I_R and M2 carries Ip - I_R, so the loop sees 2*I_R over the difference of their VGS.
proc sizing::chord {unit ip ir} {
    set high [sizing::diode_vgs $unit [expr {$ip + $ir}]]
    set low [sizing::diode_vgs $unit [expr {$ip - $ir}]]
    return [expr {2.0 * $ir / ($high - $low)}]
}

# The Ip at which a rising conductance, a command prefix called with Ip, reaches g; by bisection
# between low and high.
proc sizing::solve_ip {conductance g low high} {
    if {$high <= $low} {
        error "sizing: there is no room for Ip between [format %.3g $low] and [format %.3g $high] A"
    }
    set g_low [{*}$conductance $low]
    set g_high [{*}$conductance $high]
    if {$g < $g_low || $g > $g_high} {
        error "sizing: no Ip gives a conductance of [format %.4g $g] S; the range spans [format %.4g $g_low] to [format %.4g $g_high] S"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$conductance $middle] < $g} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ip [expr {0.5 * ($low + $high)}]

    # A conductance that jumps, as at the edge of the PMOS source table, leaves the bisection on the
    # jump; only a solution that gives g is one.
    set reached [{*}$conductance $ip]
    if {abs($reached / $g - 1.0) > 1e-3} {
        error "sizing: no Ip gives a conductance of [format %.4g $g] S; the closest, [format %.4g $ip] A, gives [format %.4g $reached] S"
    }
    return $ip
}

# PMOS SOURCE OF THE GM CELL
# VSG, g_ds, VDSAT and gm of the source device at a current and VSD, interpolated between the two
# VSD columns of the table that bracket vsd.
proc sizing::source_at {source current vsd} {
    set levels [lsort -real [dict keys $source]]
    if {$vsd < [lindex $levels 0] || $vsd > [lindex $levels end]} {
        error "sizing: the PMOS source at VSD [format %.3f $vsd] V lies outside the table"
    }
    set below [lindex $levels 0]
    foreach level $levels {
        if {$level <= $vsd} {
            set below $level
        }
    }
    set above [lindex $levels end]
    foreach level [lreverse $levels] {
        if {$level >= $vsd} {
            set above $level
        }
    }
    set figures {}
    foreach level [list $below $above] {
        set table [dict get $source $level]
        set at_vsg [sizing::interpolate [dict get $table rising_id] [dict get $table rising_vsg] $current "PMOS source current"]
        lappend figures [list $at_vsg \
            [sizing::interpolate [dict get $table vsg] [dict get $table gds] $at_vsg "PMOS source g_ds"] \
            [sizing::interpolate [dict get $table vsg] [dict get $table vdsat] $at_vsg "PMOS source VDSAT"] \
            [sizing::interpolate [dict get $table vsg] [dict get $table gm] $at_vsg "PMOS source gm"]]
    }
    if {$above == $below} {
        return [lindex $figures 0]
    }
    set weight [expr {($vsd - $below) / ($above - $below)}]
    set result {}
    foreach low [lindex $figures 0] high [lindex $figures 1] {
        lappend result [expr {$low + $weight * ($high - $low)}]
    }
    return $result
}

# LOCKABLE RANGE OF C1
# The loop can hold Ip between the M2 floor, I_R*(1 + floor), and highest, the Ip at which M1's VGS
# leaves the PMOS source its VSD limit. conductance is a command prefix of Ip that gives what the loop
# sees, and C1 = factor*conductance, with factor = N*T over the sampled fraction. Returns low and high
# C1, both 0 when no Ip fits.
proc sizing::lock_range {conductance ir floor highest factor} {
    set lowest [expr {$ir * (1.0 + $floor)}]
    if {$highest <= $lowest} {
        return [dict create low 0 high 0]
    }
    set result [dict create]
    foreach {name ip} [list low $lowest high $highest] {
        set g [{*}$conductance $ip]
        if {$g == Inf} {
            error "sizing: the PMOS source cannot carry Ip = [format %.3g $ip] A at the edge of the lockable range"
        }
        dict set result $name [expr {$g * $factor}]
    }
    return $result
}

# SAMPLING OF C1
# The part of a first-order charge of C1 through the follower that is still missing at the end of the
# sampling window, and the settled fraction, one less that part.
proc sizing::unsettled {window time_constant} {
    if {$window <= 0 || $time_constant <= 0} {
        error "sizing: the sampling window and time constant must be positive"
    }
    return [expr {exp(-$window / $time_constant)}]
}

proc sizing::settled_fraction {window time_constant} {
    return [expr {1.0 - [sizing::unsettled $window $time_constant]}]
}

# Phase 1 ends early by the bottom-plate advance and loses a non-overlap gap at each end.
proc sizing::sampling_window {period gap advance} {
    set window [expr {$period / 2.0 - 2.0 * $gap - $advance}]
    if {$window <= 0} {
        error "sizing: the sampling window of a [format %.4g $period] s period is not positive"
    }
    return $window
}

# CHARGE BALANCE OF THE INTEGRATOR
# Per period C1 brings C1*I_R/g of opposite signs into the two summing nodes, and each node gets N*I_R*T
# with its own sign (+1 sources, -1 sinks). The differential charge vanishes where g = C1/(N*T) only if
# the M1 side sinks and the M2 side sources; injections of one sign are common mode and cannot balance.
proc sizing::balance_conductance {c1 n period sign_m1 sign_m2} {
    set differential [expr {($sign_m1 - $sign_m2) * $n * $period}]
    if {$differential >= 0} {
        error "sizing: N*I_R injections with signs $sign_m1 and $sign_m2 cannot balance C1; the M1 side must sink and the M2 side source"
    }
    return [expr {2.0 * $c1 / -$differential}]
}

# WORST AND LEAST
# The row of rows (dicts) with the least or greatest value of key; the first of equal rows wins.
proc sizing::worst {rows key sense} {
    if {[llength $rows] == 0} {
        error "sizing: there is no row to pick the $sense $key from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set value [dict get $row $key]
        set current [dict get $best $key]
        if {($sense eq "least" && $value < $current) || ($sense eq "greatest" && $value > $current)} {
            set best $row
        }
    }
    return $best
}

# CHOICE OF A CANDIDATE
# Among the candidates without failures whose figure under key is the share or less, the one with the
# least or greatest area (sense); the first of equal areas wins. refusal is the error when none is left.
proc sizing::choose {choices key share sense refusal} {
    set eligible {}
    foreach choice $choices {
        if {[llength [dict get $choice failures]] == 0 && [dict get $choice $key] <= $share} {
            lappend eligible $choice
        }
    }
    if {[llength $eligible] == 0} {
        error $refusal
    }
    return [sizing::worst $eligible area $sense]
}

# CHOICE OF THE TRIODE UNIT
# Among the candidates without failures (headroom or tau) that leave the given share of the sweep row at
# tt, the one with the greatest gate area, since mismatch falls with area.
proc sizing::choose_unit {choices share} {
    return [sizing::choose $choices typical $share greatest \
        "sizing: no triode candidate meets the headroom plan and the tau limits with a sweep change at tt of $share % or less"]
}

# TAU AT EVERY CORNER
# Each point's tau, in ns, against the specification's limits.
proc sizing::check_tau {points low high} {
    set failures {}
    foreach point $points {
        set tau [expr {1e9 * [dict get $point tau]}]
        if {$tau < $low || $tau > $high} {
            lappend failures [format "%s at %.3f ns" [dict get $point corner] $tau]
        }
    }
    if {[llength $failures]} {
        error "sizing: tau: outside $low to $high ns at [join $failures {, }]"
    }
}

# UNIT WINDOW
# Checks a triode device of units fingers of w by l against the window of the plan.
proc sizing::check_unit {w l units limits} {
    set width [expr {$units * $w}]
    set ratio [expr {$width / $l}]
    set area [expr {$width * $l}]
    if {$ratio < [dict get $limits ratio_low] || $ratio > [dict get $limits ratio_high]} {
        error [format "sizing: unit %g/%g has W/L %.4f, outside %g to %g" $width $l $ratio \
            [dict get $limits ratio_low] [dict get $limits ratio_high]]
    }
    if {$l < [dict get $limits length_min]} {
        error [format "sizing: unit %g/%g is shorter than %g um" $width $l [dict get $limits length_min]]
    }
    if {$area < [dict get $limits area_low] || $area > [dict get $limits area_high]} {
        error [format "sizing: unit %g/%g has %.3f um2, outside %g to %g um2" $width $l $area \
            [dict get $limits area_low] [dict get $limits area_high]]
    }
    return [list $ratio $area]
}

# HEADROOM ROWS
# The rows of the plan's operating-point table at every corner, at both ends of the window of VREF
# within which the OTA's CMFB holds the output common mode, and so VS (review case C3). Rows that move
# with the common mode carry the end they were taken at. The OTA's sinks keep the op-point margin at
# the folding node, and its cascodes stay in saturation at the bottom of the output swing.
proc sizing::headroom_rows {points plan} {
    set vref [dict get $plan choice vref]
    set window [dict get $plan choice cm_window]
    set swing [dict get $plan choice output_swing]
    set margin [dict get $plan limit ota_vds_margin]
    set rows {}
    foreach point $points {
        set corner [dict get $point corner]
        lappend rows [dict create name "M1 drain swing" corner $corner value [dict get $point swing] \
            max [dict get $plan limit drain_swing]]
        lappend rows [dict create name "OTA sink VDS over VDSAT" corner $corner \
            value [expr {[dict get $point ota_fold] - [dict get $point ota_sink_vdsat]}] min $margin]
        lappend rows [dict create name "averager resistance" corner $corner value [dict get $point ota_averager] \
            min [dict get $plan limit averager] unit Ohm]
        foreach end [list [expr {-$window}] $window] {
            set low [expr {$vref + $end - $swing}]
            set source_vsd [expr {[dict get $point source_vsd] - $end}]
            foreach {name value min} [list \
                "PMOS source VSD" $source_vsd [dict get $plan limit source_vsd] \
                "PMOS source VSD over VDSAT" [expr {$source_vsd - [dict get $point source_vdsat]}] 0.0 \
                "OTA tail VSD" [expr {[dict get $point ota_tail_vsd] - $end}] [dict get $plan limit ota_tail_vsd] \
                "OTA output low" $low [dict get $plan limit ota_output_low] \
                "OTA cascode VDS over VDSAT at output low" \
                    [expr {$low - [dict get $point ota_fold] - [dict get $point ota_cascode_vdsat]}] 0.0] {
                lappend rows [dict create name $name corner $corner end $end value $value min $min]
            }
        }
    }
    return $rows
}

# HEADROOM
# Each headroom row is a dict with name, corner, value, and a min or a max; a value past either fails.
proc sizing::check_headroom {rows} {
    set failures {}
    foreach row $rows {
        set value [dict get $row value]
        set where [dict get $row corner]
        if {[dict exists $row end]} {
            append where [format ", VS = VREF %+.0f mV," [expr {1e3 * [dict get $row end]}]]
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : "V"}]
        set format [expr {$unit eq "V" ? "%.4f" : "%.6g"}]
        foreach {key sense test} {min below < max above >} {
            if {[dict exists $row $key] && [expr "\$value $test [dict get $row $key]"]} {
                lappend failures [format "%s at %s is $format %s, %s $format %s" [dict get $row name] $where \
                    $value $unit $sense [dict get $row $key] $unit]
            }
        }
    }
    if {[llength $failures]} {
        error "sizing: headroom: [join $failures {; }]"
    }
}

# CURRENT FOR A CONDUCTANCE
# The current at which a table's gm reaches a target, from the gm and id columns against VGS.
proc sizing::current_for_gm {table target what} {
    lassign [sizing::rising [dict get $table gm] [dict get $table vgs]] conductances voltages
    set vgs [sizing::interpolate $conductances $voltages $target "$what gm"]
    return [sizing::interpolate [dict get $table vgs] [dict get $table id] $vgs "$what current"]
}

# The table's figures at the VGS where its current is current.
proc sizing::figures_at_current {table current keys what} {
    set vgs [sizing::interpolate [dict get $table rising_id] [dict get $table rising_vgs] $current "$what current"]
    set result [dict create vgs $vgs]
    foreach key $keys {
        dict set result $key [sizing::interpolate [dict get $table vgs] [dict get $table $key] $vgs "$what $key"]
    }
    return $result
}

# The conductance that the loop sees at the diode nodes: the chord conductance of M1 and M2 and the g_ds
# of their PMOS sources at the common-mode drain voltage. A current that the PMOS source cannot carry
# at that VSD reads as an infinite conductance, so that the bisection stays below it.
proc sizing::node_conductance {tables unit ir vdd vref units ip} {
    set high [sizing::diode_vgs $unit [expr {$ip + $ir}]]
    set low [sizing::diode_vgs $unit [expr {$ip - $ir}]]
    set vsd [expr {$vdd - $vref - 0.5 * ($high + $low)}]
    if {[catch {sizing::source_at [dict get $tables source] [expr {double($ip) / $units}] $vsd} figures]} {
        if {[string match "*outside the table*" $figures]} {
            return Inf
        }
        error $figures
    }
    return [expr {2.0 * $ir / ($high - $low) + [lindex $figures 1] * $units}]
}

# SAMPLING THROUGH THE FOLLOWER
# The follower's gain and the settled fraction of C1 in the sampling window scale the charge that the
# loop balances, so the conductance it forces is the balance conductance times the sampled fraction.
# The follower's sink is taken to have the follower's own g_ds.
proc sizing::sampling {tables plan corner c1 follower_current} {
    set period [expr {1.0 / [dict get $corner params fclk]}]
    set follower [sizing::figures_at_current [dict get $tables follower source] $follower_current {gm gds} follower]
    set follower_g [expr {[dict get $follower gm] + 2.0 * [dict get $follower gds]}]
    set gain [expr {[dict get $follower gm] / $follower_g}]
    set window [sizing::sampling_window $period [dict get $plan choice clock_gap] [dict get $plan choice clock_advance]]
    set time_constant [expr {$c1 / $follower_g}]
    set unsettled [sizing::unsettled $window $time_constant]
    set settled [expr {1.0 - $unsettled}]
    set sampled [expr {$gain * $settled}]
    set balance [sizing::balance_conductance $c1 [dict get $plan target n] $period \
        [dict get $plan choice injection_m1] [dict get $plan choice injection_m2]]
    return [dict create gain $gain time_constant $time_constant unsettled $unsettled settled $settled sampled $sampled \
        follower_vgs [dict get $follower vgs] g [expr {$sampled * $balance}]]
}

# OPERATING POINT OF THE TUNING LOOP
# Solves the Gm cell and the triode copy at one corner for one triode unit, one M101 source ratio,
# one C1 (= Cf) and one I_R. The loop forces the chord conductance of M1 and M2, plus the g_ds of their
# PMOS sources, to the sampled fraction of C1/(N*T). M101 carries ratio*Ip at the M1/M2 common-mode
# drain voltage, and M1' sits at M101's VGS with VDS = 0.
proc sizing::operating_point {tables plan corner unit ratio c1 ir follower_current} {
    set vdd [dict get $corner vdd]
    set vref [dict get $plan choice vref]
    set units [dict get $plan source units]

    # LOOP SOLVE
    set sampling [sizing::sampling $tables $plan $corner $c1 $follower_current]
    set g [dict get $sampling g]
    set lowest [expr {$ir * (1.0 + [dict get $plan choice lock_floor])}]
    set room [expr {$vdd - $vref - [lindex [lsort -real [dict keys [dict get $tables source]]] 0]}]
    set highest [expr {[sizing::interpolate [dict get $unit rising_vgs] [dict get $unit rising_id] $room "diode VGS"] - $ir}]
    set ip [sizing::solve_ip [list sizing::node_conductance $tables $unit $ir $vdd $vref $units] $g $lowest $highest]
    set vgs_m1 [sizing::diode_vgs $unit [expr {$ip + $ir}]]
    set vgs_m2 [sizing::diode_vgs $unit [expr {$ip - $ir}]]
    set common [expr {0.5 * ($vgs_m1 + $vgs_m2)}]
    lassign [sizing::source_at [dict get $tables source] [expr {double($ip) / $units}] \
        [expr {$vdd - $vref - $common}]] source_vsg unit_gds - unit_gm
    set source_g [expr {$unit_gds * $units}]
    set source_vsd [expr {$vdd - $vref - $vgs_m1}]
    set source_vdsat [lindex [sizing::source_at [dict get $tables source] [expr {double($ip) / $units}] $source_vsd] 2]
    set chord [expr {$g - $source_g}]
    set diode_vgs [sizing::diode_vgs $unit $ip]
    set diode_g [expr {[sizing::at_vgs $unit gm $diode_vgs] + [sizing::at_vgs $unit gds $diode_vgs]}]

    # M101 AND M1'
    # M101's drain sits at the common mode rather than at its own VGS, which moves its VGS by g_ds/g_m.
    set diode [sizing::diode_vgs $unit [expr {$ratio * $ip}]]
    set m101_gm [sizing::at_vgs $unit gm $diode]
    set m101_gds [sizing::at_vgs $unit gds $diode]
    set vgs [expr {$diode - $m101_gds / $m101_gm * ($common - $diode)}]
    set g0 [sizing::at_vgs $unit g0 $vgs]
    set cgg [sizing::at_vgs $unit cgg $vgs]
    set channel [sizing::at_vgs $unit channel $vgs]
    set slope [expr {([sizing::at_vgs $unit g0 [expr {$vgs + 0.001}]] - [sizing::at_vgs $unit g0 [expr {$vgs - 0.001}]]) / 0.002}]

    return [dict create \
        corner [dict get $corner name] vdd $vdd c1 $c1 ir $ir ratio $ratio \
        ip $ip tail [expr {2.0 * $ip}] g $g chord $chord chord_factor [expr {$chord / $diode_g}] diode_g $diode_g \
        vgs_m1 $vgs_m1 vgs_m2 $vgs_m2 vgs_m101 $vgs vtune [expr {$vref + $vgs}] \
        overdrive [expr {$vgs - [sizing::at_vgs $unit vth $vgs]}] \
        swing [expr {$ir / $g}] \
        g0 $g0 ratio_g0 [expr {$g0 / $diode_g}] cgg $cgg channel $channel \
        tau [expr {($c1 - $channel) / $g0}] \
        sensitivity_vgs [expr {$slope / $g0}] \
        sensitivity_amplifier [expr {$slope / $g0 * $m101_gds / $m101_gm}] \
        source_vsg $source_vsg source_g $source_g source_vdsat $source_vdsat \
        source_gm_id [expr {$unit_gm * $units / $ip}] m101_current [expr {$ratio * $ip}] m101_gm $m101_gm \
        source_vsd $source_vsd \
        follower_gain [dict get $sampling gain] follower_tau [dict get $sampling time_constant] \
        unsettled [dict get $sampling unsettled] settled [dict get $sampling settled] sampled [dict get $sampling sampled] \
        follower_output [expr {$vref + $vgs_m2 - [dict get $sampling follower_vgs]}]]
}

# MISMATCH OF THE KIT
# The Pelgrom coefficients of a device in the kit's continuous models, which sign-off includes.
# threshold is the sigma of one device's threshold times the square root of its gate area, in V um,
# and current_factor the same for its relative current factor, in um. The transistor models draw each
# device's threshold through delvto and may draw its oxide thickness through deltox, which moves the
# current factor. Each names its coefficient in the kit's global parameters. A model without a deltox
# term has a current factor of zero, and a term of any other form or on any other parameter fails.
proc sizing::kit_mismatch {kit device} {
    if {$kit ne "sky130"} {
        error "sizing: kit $kit is not on this machine"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    return [sizing::mismatch_coefficients [file join $folder models_fet.spice] [file join $folder models_global.spice] $device]
}

proc sizing::mismatch_coefficients {models globals device} {
    foreach path [list $models $globals] {
        if {![file isfile $path]} {
            error "sizing: the kit file $path is missing"
        }
    }
    set channel [open $models r]
    set text [read $channel]
    close $channel
    set name sky130_fd_pr__$device
    if {![regexp -line -indices "^\\.subckt\\s+$name\\s" $text start]} {
        error "sizing: the kit file $models has no subcircuit $name"
    }
    set from [lindex $start 0]
    if {![regexp -line -indices -start $from "^\\.ends" $text end]} {
        error "sizing: the subcircuit $name of $models has no end"
    }

    # STATEMENTS OF THE SUBCIRCUIT
    set statements {}
    foreach line [split [string range $text $from [lindex $end 0]] \n] {
        if {[string match "+*" $line] && [llength $statements]} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {![string match "\\**" $line]} {
            lappend statements $line
        }
    }

    # MISMATCH TERMS
    set term {([A-Za-z_]\w*)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)}
    set names [dict create]
    foreach statement $statements {
        foreach {- parameter value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*')} $statement] {
            if {![regexp -nocase {MC_MM_SWITCH} $value]} {
                continue
            }
            if {$parameter ni {delvto deltox}} {
                error "sizing: the kit's model of $device draws mismatch on $parameter, which hand sizing does not model"
            }
            if {![regexp -nocase $term $value -> coefficient]} {
                error "sizing: the kit's model of $device draws $parameter mismatch in a form that hand sizing does not read: $value"
            }
            dict set names $parameter $coefficient
        }
    }
    if {![dict exists $names delvto]} {
        error "sizing: the kit's model of $device has no threshold mismatch term"
    }

    # COEFFICIENTS
    set channel [open $globals r]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\+\s*(\w+)\s*=\s*([^;]*?)\s*(;.*)?$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $channel
    set result [dict create threshold_name [dict get $names delvto] current_factor_name ""]
    set key [dict get $names delvto]
    if {![dict exists $values $key]} {
        error "sizing: the kit's global parameters in $globals hold no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "sizing: the kit's mismatch parameter $key is '$value', not a positive number"
    }
    dict set result threshold $value
    dict set result current_factor 0.0
    if {[dict exists $names deltox]} {
        set key [dict get $names deltox]
        if {![dict exists $values $key]} {
            error "sizing: the kit's global parameters in $globals hold no $key"
        }
        set value [dict get $values $key]
        # The oxide coefficient is the nominal thickness times a ratio, and the ratio is the current
        # factor's coefficient.
        if {![regexp {^\{\s*(\S+?)\s*\*\s*sw_tox_\w+_nom\s*\}$} $value -> ratio] || ![string is double -strict $ratio] || $ratio <= 0} {
            error "sizing: the kit's mismatch parameter $key is '$value', not a positive ratio of the nominal oxide"
        }
        dict set result current_factor $ratio
        dict set result current_factor_name $key
    }
    return $result
}

# SPREAD OF TAU FROM THE PMOS SOURCES (review case C5)
# The sigma of one unit's relative current at a gm/I by Pelgrom's rule. The threshold term times gm/I
# and the current-factor term add in root-sum-square, over the square root of the unit's area in um2.
proc sizing::unit_current_sigma {mismatch w l gm_over_id} {
    foreach value [list $w $l $gm_over_id] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: the unit figure '$value' is not a positive number"
        }
    }
    return [expr {hypot($gm_over_id * [dict get $mismatch threshold], [dict get $mismatch current_factor]) / sqrt($w * $l)}]
}

# The chop averages the errors of M1's and M2's sources, of units units each, and leaves M101's source,
# of m101_units, against their mean. M101's error moves its VGS by dI/gm, which moves tau through
# sensitivity_vgs. Returns the sigmas of one unit's current, of M101's current against the mean, of its
# VGS in V, and of tau, relative.
proc sizing::source_spread {point mismatch source m101_units} {
    set unit [sizing::unit_current_sigma $mismatch [dict get $source w] [dict get $source l] [dict get $point source_gm_id]]
    set current [expr {$unit * sqrt(1.0 / $m101_units + 0.5 / [dict get $source units])}]
    set vgs [expr {$current * [dict get $point m101_current] / [dict get $point m101_gm]}]
    return [dict create source_sigma_unit $unit source_sigma_current $current source_sigma_vgs $vgs \
        source_sigma_tau [expr {[dict get $point sensitivity_vgs] * $vgs}]]
}

# The corner whose sigma of tau from the sources, in %, is greatest.
proc sizing::worst_spread {points} {
    return [sizing::worst [lmap point $points {
        dict create corner [dict get $point corner] value [expr {100.0 * [dict get $point source_sigma_tau]}]
    }] value greatest]
}

# SOURCE UNIT WINDOW
# A source device of units units of w by l needs W/L of the plan's least or more and an even count, so
# that the array can share its centre.
proc sizing::check_source {w l units limits} {
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        error "sizing: the source device has '$units' units, not an even count of two or more"
    }
    set ratio [expr {$units * $w / $l}]
    if {$ratio < [dict get $limits source_ratio_low]} {
        error [format "sizing: source %g/%g has W/L %.3g, under %g" [expr {$units * $w}] $l $ratio \
            [dict get $limits source_ratio_low]]
    }
    return [list $ratio [expr {$units * $w * $l}]]
}

# CHOICE OF THE SOURCE UNIT
# Among the candidates without failures whose worst sigma of tau, in %, is the share or less, the one
# with the least area, since the gate node's capacitance grows with it.
proc sizing::choose_source {choices share} {
    return [sizing::choose $choices spread $share least \
        "sizing: no PMOS source candidate keeps the sigma of tau from the sources at $share % or less with a triode unit that fits"]
}

# MIM COEFFICIENTS
# Area and perimeter coefficients, in F/um2 and F/um, of C = area * s^2 + perimeter * 4 * s through the
# capacitance of two squares of side small and large. Both hold the kit's width shrink.
proc sizing::mim_coefficients {small c_small large c_large} {
    foreach value [list $small $c_small $large $c_large] {
        if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} positive] || !$positive} {
            error "sizing: the MiM probe figure '$value' is not a positive number"
        }
    }
    if {$large <= $small} {
        error "sizing: the MiM probe sides $small and $large do not rise"
    }
    set area [expr {($c_large / $large - $c_small / $small) / ($large - $small)}]
    set perimeter [expr {($c_small / $small - $area * $small) / 4.0}]
    if {$area <= 0} {
        error "sizing: the MiM probes give an area coefficient of [format %.4g $area] F/um2"
    }
    return [list $area $perimeter]
}

# MIM UNIT
# The side of the square unit, on the grid, whose capacitance is value.
proc sizing::mim_side {area perimeter value grid} {
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $value)) / (2.0 * $area)}]
    return [format %g [expr {$grid * round($side / $grid)}]]
}

proc sizing::mim_value {area perimeter side} {
    return [expr {$area * $side ** 2 + 4.0 * $perimeter * $side}]
}

# NODES OF THE REFERENCE MIRROR
# The voltages that the mirror's outputs see at one corner, at both ends and the middle of each swing.
# The I_R outputs reach the M1 and M2 drains, which the I_R swap takes from VS + VGS(M2) to VS + VGS(M1),
# with VS anywhere in VREF +/- cm_window. The N*I_R outputs reach the integrator's summing nodes.
proc sizing::mirror_nodes {point plan} {
    set vref [dict get $plan choice vref]
    set window [dict get $plan choice cm_window]
    set drain_low [expr {$vref - $window + [dict get $point vgs_m2]}]
    set drain_high [expr {$vref + $window + [dict get $point vgs_m1]}]
    set summing [dict get $plan choice summing_node]
    set swing [dict get $plan choice summing_swing]
    return [dict create \
        mirror_drain_low $drain_low mirror_drain_mid [expr {0.5 * ($drain_low + $drain_high)}] \
        mirror_drain_high $drain_high \
        mirror_summing_low [expr {$summing - $swing}] mirror_summing_mid $summing \
        mirror_summing_high [expr {$summing + $swing}]]
}

# GATES OF THE REFERENCE MIRROR
# The voltages of the mirror's gates at one corner. A mirror unit carries I_R over ir_units, in the
# NMOS mirror on IREF and in the PMOS mirror on VGP. bias_feed_units NMOS mirror units feed the PMOS
# bias diode of bias_units units on VCP, and a PMOS copy of bias_feed_units bias units feeds the NMOS
# bias diode of bias_units units on VCN.
proc sizing::mirror_gates {table plan} {
    set mirror [dict get $plan mirror]
    set unit [expr {[dict get $plan choice ir] / double([dict get $mirror ir_units])}]
    set bias_p [expr {$unit * [dict get $mirror bias_feed_units] / double([dict get $mirror bias_units])}]
    set bias_n [expr {$bias_p * [dict get $mirror bias_feed_units] / double([dict get $mirror bias_units])}]
    set result {}
    foreach {key column current} [list mirror_gate_n gate_n $unit mirror_gate_p gate_p $unit \
        mirror_bias_p bias_p $bias_p mirror_bias_n bias_n $bias_n] {
        dict set result $key [sizing::interpolate [dict get $table current] [dict get $table $column] $current "mirror $column"]
    }
    return $result
}

# UNIT COUNTS OF THE REFERENCE MIRROR
# N*I_R over I_R is nir_units over ir_units, and each count is even so that it shares its group's centre.
proc sizing::check_mirror {mirror n} {
    foreach key {ir_units nir_units bias_units bias_feed_units} {
        set count [dict get $mirror $key]
        if {![string is integer -strict $count] || $count < 2 || $count % 2} {
            error "sizing: mirror($key) is '$count', not an even count of two or more"
        }
    }
    set ratio [expr {double([dict get $mirror nir_units]) / [dict get $mirror ir_units]}]
    if {abs($ratio - $n) > 1e-9} {
        error "sizing: the mirror gives N = [dict get $mirror nir_units]/[dict get $mirror ir_units] = $ratio, not $n"
    }
}

# OTA AT ONE CORNER
# The unit current that IBIAS sets is twice the pair's current over the tail's units, and every branch
# is a whole number of units of it. The folding node sits at the reference of the low-voltage stack,
# and the table gives the VDSAT of a sink unit there and of a cascode unit at its share of the folding
# current, with the averager's resistance, the load of the Gm cell's CMFB pair on the midpoint and the
# current that the start-up's MUP draws while MUS holds START low.
# The bias nodes are the IBIAS node of the stack, VBP and VBPC of the PMOS bias, and the cascodes'
# gates, the gate of a cascode diode at its share whose source sits on VFR, body effect and all.
proc sizing::ota_point {table plan pair_current} {
    set ota [dict get $plan ota]
    set unit [expr {2.0 * $pair_current / [dict get $ota tail_units]}]
    set result [dict create ota_unit $unit \
        ota_fold_current [expr {[dict get $ota load_units] * $unit}] \
        ota_booster_current [expr {[dict get $ota booster_tail_units] * $unit}] \
        ota_cmfb_current [expr {[dict get $ota cmfb_tail_units] * $unit}] \
        ota_averager [dict get $table averager] ota_midpoint_load [dict get $table midpoint_load] \
        ota_startup_pull [dict get $table startup_pull]]
    foreach {key column} {ota_reference reference ota_fold fold ota_sink_vdsat sink_vdsat ota_cascode_vdsat cascode_vdsat
        ota_bias_n bias_n ota_bias_p bias_p ota_bias_p_cascode bias_p_cascode ota_cascode_gate cascode_gate} {
        dict set result $key [sizing::interpolate [dict get $table current] [dict get $table $column] $unit "OTA $column"]
    }
    return $result
}

# START-UP OF THE OTA
# MUP draws its current all the time, and MUS, which can sink the unit current, holds START low against
# it. Each point's MUP current may be the share of its unit current or less. A figure that is missing or
# not a current fails as a corner past the share does.
proc sizing::check_startup {points share} {
    set failures {}
    foreach point $points {
        set corner [dict get $point corner]
        foreach {key what} {ota_startup_pull "MUP's current" ota_unit "the unit current"} {
            if {![dict exists $point $key]} {
                error "sizing: start-up: hand sizing gives no $what at $corner"
            }
            set value [dict get $point $key]
            if {![string is double -strict $value] || [catch {expr {$value >= 0 && $value < Inf}} fine] || !$fine} {
                error "sizing: start-up: $what at $corner is '$value', not a current"
            }
        }
        set pull [dict get $point ota_startup_pull]
        set unit [dict get $point ota_unit]
        if {$pull > $share * $unit} {
            lappend failures [format "MUP draws %.4g uA at %s, over %g of the %.4g uA unit current" \
                [expr {1e6 * $pull}] $corner $share [expr {1e6 * $unit}]]
        }
    }
    if {[llength $failures]} {
        error "sizing: start-up: [join $failures {; }]"
    }
}

# The corner whose MUP draws the greatest share of its unit current.
proc sizing::worst_startup {points} {
    return [sizing::worst [lmap point $points {
        dict create corner [dict get $point corner] pull [dict get $point ota_startup_pull] \
            value [expr {[dict get $point ota_startup_pull] / [dict get $point ota_unit]}]
    }] value greatest]
}

# TOP WIRING
# The estimated wiring of the top cell on one OTA output and on one summing node, in F, and the
# capacitance of the route's track per um: its area and two fringes to the substrate and its sidewall to
# a shield on each side.
proc sizing::top_wiring {top} {
    foreach key {route track_width area_cap fringe_cap sidewall_cap} {
        if {![dict exists $top $key]} {
            error "sizing: top($key) is missing from the plan"
        }
        set value [dict get $top $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: top($key) is '$value', not a positive number"
        }
    }
    set track [expr {[dict get $top track_width] * [dict get $top area_cap] + 2.0 * [dict get $top fringe_cap] \
        + 2.0 * [dict get $top sidewall_cap]}]
    set result [dict create track $track]
    foreach {name key} {output output_ports summing summing_ports} {
        if {![dict exists $top $key]} {
            error "sizing: top($key) is missing from the plan"
        }
        set ports 0.0
        foreach {cell value} [dict get $top $key] {
            if {![string is double -strict $value] || $value < 0} {
                error "sizing: the port wiring of $cell in top($key) is '$value', not a capacitance"
            }
            set ports [expr {$ports + $value}]
        }
        dict set result $name [expr {$ports + [dict get $top route] * $track}]
    }
    return $result
}

# UNIT COUNTS OF THE OTA
# At balance each sink carries half the tail and the load, and the CMFB diodes carry half the CMFB tail,
# both at the unit current.
proc sizing::check_ota {ota} {
    set sinks [expr {[dict get $ota sink_units] + [dict get $ota cmfb_sink_units]}]
    set needed [expr {[dict get $ota tail_units] / 2.0 + [dict get $ota load_units]}]
    if {$sinks != $needed} {
        error "sizing: the OTA's sinks are $sinks units where half the tail and the load need $needed"
    }
    if {[dict get $ota cmfb_tail_units] != 2 * [dict get $ota cmfb_diode_units]} {
        error "sizing: the OTA's CMFB tail is [dict get $ota cmfb_tail_units] units, not twice its diodes' [dict get $ota cmfb_diode_units]"
    }
}
