# Hand sizing: tclsh sizing/size.tcl CONFIG PLAN RUNS SIZES REPORT
# Reads the device tables that sizing/characterise.tcl left in RUNS/CORNER, picks the PMOS source unit,
# the triode unit and the centring, solves the operating point at every corner, checks the headroom
# plan, and writes the sizes source and a report. The sizes are chosen and the plan is held at the
# specification's corners, those of the limits file that CONFIG includes; the corners that CONFIG adds
# get their operating points for the benches, and the report lists their rows.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib sizes.tcl]
source [file join $here limits.tcl]
source [file join $here tables.tcl]
source [file join $here hand.tcl]

# Rounds a current up to a step, so that a bias reads as a round figure.
proc round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

proc size {config_path plan_path runs sizes_path report_path} {
    lassign [sizing::specification_corners $config_path] kit corners specification added
    set plan [sizes::read $plan_path]
    set nominal [dict get $plan target c1]

    # DEVICE TABLES
    set tables [dict create]
    foreach corner [concat $corners $added] {
        set name [dict get $corner name]
        dict set tables $name [sizing::device_tables [file join $runs $name] $plan $corner]
    }
    set typical_mim [dict get $tables tt mim]
    set capacitance [dict create]
    foreach corner [concat $corners $added] {
        set name [dict get $corner name]
        dict set capacitance $name [expr {[dict get $tables $name mim] / $typical_mim}]
    }

    # FOLLOWER AND OTA PAIR CURRENTS
    # Each bias is the greatest current that any corner needs.
    set top [tcl::mathfunc::max {*}[dict get $plan target sweep]]
    set followers {}
    set pairs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set c1 [expr {$top * [dict get $capacitance $name]}]
        lappend followers [dict create corner $name value [sizing::current_for_gm [dict get $tables $name follower source] \
            [expr {$c1 / [dict get $plan target follower_tau]}] follower]]

        set cf [expr {$nominal * [dict get $capacitance $name]}]
        set cin [expr {[dict get $plan choice cin] * [dict get $capacitance $name]}]
        set load [expr {[dict get $corner params cload] + $cf * $cin / ($cf + $cin) + [dict get $plan choice ota_self_load]}]
        set gm [expr {2 * acos(-1) * [dict get $plan target ota_ugf] * [dict get $plan target ota_ugf_margin] * $load}]
        lappend pairs [dict create corner $name value [sizing::current_for_gm [dict get $tables $name pair] $gm "OTA pair"]]
    }
    set follower_current [round_up [dict get [sizing::worst $followers value greatest] value] 1e-6]
    set pair_current [round_up [dict get [sizing::worst $pairs value greatest] value] 1e-6]

    # REFERENCE CURRENT
    # The largest I_R, in whole steps, whose swing I_R/g stays within the plan's M1 drain swing at every
    # corner; g is least where the MiM capacitance is low.
    set conductances {}
    foreach corner $corners {
        set name [dict get $corner name]
        set sampling [sizing::sampling [dict get $tables $name] $plan $corner \
            [expr {$nominal * [dict get $capacitance $name]}] $follower_current]
        lappend conductances [dict create corner $name value [dict get $sampling g]]
    }
    set least_g [dict get [sizing::worst $conductances value least] value]
    set step [dict get $plan choice ir_step]
    set ir [expr {$step * floor([dict get $plan limit drain_swing] * $least_g / $step + 1e-9)}]
    dict set plan choice ir $ir

    # PMOS SOURCE UNIT, TRIODE UNIT AND CENTRING
    # Each source candidate takes its own device tables and the triode unit and centring that they give.
    # Its mismatch then gives the sigma of tau at those points, which the plan's share bounds.
    set mismatch [sizing::kit_mismatch $kit [dict get $plan source device]]
    set source [dict get $plan source]
    set spread_share [dict get $plan limit source_spread]
    set sources_report {}
    set source_choices {}
    set index -1
    foreach w [dict get $source candidates] {
        incr index
        set name [format "%g/%g" [expr {[dict get $source units] * $w}] [dict get $source l]]
        if {[catch {sizing::check_source $w [dict get $source l] [dict get $source units] [dict get $plan limit]} message]} {
            if {![regexp {^sizing: (source |the source device)} $message]} {
                error $message $::errorInfo
            }
            lappend sources_report "candidate $name: $message"
            continue
        }
        lassign $message ratio_wl area
        set candidate_plan $plan
        dict set candidate_plan source w $w
        set candidate_tables [dict map {corner table} $tables {sizing::with_source $table $index}]
        set selection [sizing::select_triode $candidate_tables $candidate_plan $corners $capacitance $ir \
            $follower_current $pair_current $specification]
        set choice [dict create index $index w $w area $area plan $candidate_plan tables $candidate_tables \
            triode_report [dict get $selection report] spread Inf failures {}]
        if {![dict exists $selection chosen]} {
            dict set choice failures [list [dict get $selection failure]]
            lappend sources_report [format "candidate %s: %.0f um2 a device, W/L %.3g; %s" $name $area $ratio_wl \
                [dict get $selection failure]]
            lappend source_choices $choice
            continue
        }
        set chosen [dict get $selection chosen]
        set points [lmap point [dict get $chosen points] {
            dict merge $point [sizing::source_spread $point $mismatch [dict get $candidate_plan source] [dict get $chosen m]]
        }]
        dict set chosen points $points
        set worst [sizing::worst_spread $points]
        dict set choice spread [dict get $worst value]
        dict set choice triode $chosen
        lappend source_choices $choice
        lappend sources_report [format "candidate %s: %.0f um2 a device, W/L %.3g, triode %g/%g, M101 source %d units, worst sigma of tau %.3f %% at %s" \
            $name $area $ratio_wl [expr {[dict get $plan triode units] * [dict get $chosen w]}] [dict get $chosen l] \
            [dict get $chosen m] [dict get $worst value] [dict get $worst corner]]
    }
    if {[catch {sizing::choose_source $source_choices $spread_share} picked]} {
        set lines [list "HAND SIZING FAILED" "" "PMOS SOURCE CANDIDATES" {*}$sources_report]
        foreach choice $source_choices {
            lappend lines "" [format "TRIODE CANDIDATES WITH THE SOURCE UNIT OF %g um" [dict get $choice w]] \
                {*}[dict get $choice triode_report]
        }
        set channel [open $report_path w]
        puts $channel [join [concat $lines [list "" $picked]] \n]
        close $channel
        error $picked
    }
    set plan [dict get $picked plan]
    set tables [dict get $picked tables]
    set report [dict get $picked triode_report]
    set chosen [dict get $picked triode]
    set index [dict get $chosen index]
    set ratio [dict get $chosen ratio]
    set points {}
    foreach point [dict get $chosen points] {
        set change [sizing::find [dict get $chosen changes] corner [dict get $point corner]]
        lappend points [dict merge $point [dict create change [dict get $change change] taus [dict get $change taus]]]
    }
    set rows [dict get $chosen rows]
    set tau_row [sizing::find $specification name tau]

    # ADDED CORNERS
    # The chosen sizes at the corners that the configuration adds, with their rows, which are listed
    # and not held.
    set added_points {}
    set added_failures {}
    if {[llength $added]} {
        set setting [dict create tables $tables plan $plan corners $added capacitance $capacitance \
            index $index ir $ir follower $follower_current]
        set changes [sizing::sweep $setting $ratio]
        foreach point [sizing::corner_points $setting $ratio $pair_current] {
            set change [sizing::find $changes corner [dict get $point corner]]
            set point [dict merge $point [sizing::source_spread $point $mismatch [dict get $plan source] [dict get $chosen m]]]
            lappend added_points [dict merge $point [dict create change [dict get $change change] taus [dict get $change taus]]]
        }
        foreach message [sizing::plan_failures [sizing::headroom_rows $added_points $plan] $added_points $tau_row] {
            regexp {^sizing: (headroom|tau): (.*)$} $message -> kind failures
            lappend added_failures {*}[lmap failure [split $failures ";"] {string cat "$kind: " [string trim $failure]}]
        }
    }

    # OTA AND REFERENCE MIRROR
    sizing::check_ota [dict get $plan ota]
    # The start-up is held at the added corners too, since the benches run the OTA there.
    sizing::check_startup [concat $points $added_points] [dict get $plan limit ota_startup_share]
    sizing::check_mirror [dict get $plan mirror] [dict get $plan target n]
    foreach name {points added_points} {
        set $name [lmap point [set $name] {
            dict merge $point [sizing::mirror_nodes $point $plan] \
                [sizing::mirror_gates [dict get $tables [dict get $point corner] mirror] $plan]
        }]
    }

    # I_R STUDY
    set study {}
    foreach factor [dict get $plan choice ir_study] {
        set current [expr {$factor * $ir}]
        set setting [dict create tables $tables plan $plan corners $corners capacitance $capacitance \
            index $index ir $current follower $follower_current]
        set changes [sizing::sweep $setting $ratio]
        set worst [sizing::worst $changes change greatest]
        set point [sizing::operating_point [dict get $tables tt] $plan [sizing::corner $corners tt] \
            [lindex [dict get $tables tt candidates] $index] $ratio $nominal $current $follower_current]
        lappend study [format "I_R %.3g uA: differential swing %.1f mV, chord factor %.4f, sweep change %.3f %% at tt, worst %.3f %% at %s" \
            [expr {1e6 * $current}] [expr {2e3 * [dict get $point swing]}] [dict get $point chord_factor] \
            [dict get [sizing::find $changes corner tt] change] [dict get $worst change] [dict get $worst corner]]
    }
    set vref [dict get $plan choice vref]

    # LOCKABLE RANGE OF C1 AT TT
    set tt [sizing::corner $corners tt]
    set unit [lindex [dict get $tables tt candidates] $index]
    set factor [expr {[dict get $plan target n] / [dict get $tt params fclk] / [dict get [sizing::find $points corner tt] sampled]}]
    set room [expr {[dict get $tt vdd] - $vref - [dict get $plan limit source_vsd]}]
    set highest_vgs [sizing::interpolate [dict get $unit rising_vgs] [dict get $unit rising_id] $room "diode VGS"]
    set ranges {}
    foreach current [dict get $plan choice lock_currents] {
        set conductance [list sizing::node_conductance [dict get $tables tt] $unit $current [dict get $tt vdd] $vref \
            [dict get $plan source units]]
        lappend ranges [dict merge [dict create ir $current] [sizing::lock_range $conductance $current \
            [dict get $plan choice lock_floor] [expr {$highest_vgs - $current}] $factor]]
    }

    # FIGURES FOR THE TESTS
    set lines {"# Written by sizing/size.tcl: the hand figures of every corner for the tests."}
    foreach point [concat $points $added_points] {
        foreach key [lsort [dict keys $point]] {
            if {$key ni {corner taus}} {
                lappend lines [format "set %s(%s) %.10g" [dict get $point corner] $key [dict get $point $key]]
            }
        }
    }
    set channel [open [file join $runs points.tcl] w]
    puts $channel [join $lines \n]
    close $channel

    # UNIT MIM CAPACITOR
    # C1 and Cf take the plan's unit count, and Cin the whole number of the same unit nearest its value.
    lassign [dict get $plan capacitor probe_sides] small large
    lassign [sizing::mim_coefficients $small [dict get $tables tt mim_small] $large [dict get $tables tt mim]] area perimeter
    set units [dict get $plan capacitor units]
    set side [sizing::mim_side $area $perimeter [expr {$nominal / $units}] [dict get $plan capacitor grid]]
    set unit [sizing::mim_value $area $perimeter $side]
    set cin_units [expr {max(1, round([dict get $plan choice cin] / $unit))}]
    set capacitor [dict create area $area perimeter $perimeter side $side unit $unit units $units cin_units $cin_units]

    # TOP WIRING
    set top [sizing::top_wiring [dict get $plan top]]

    sizing::write_sizes $sizes_path $plan $chosen $points $follower_current $pair_current $capacitor $top
    set sources [dict create lines $sources_report mismatch $mismatch share $spread_share area [dict get $picked area]]
    sizing::write_report $report_path $plan [concat $report [list ""] $study] $sources $chosen $points $rows $ranges \
        $follower_current $pair_current $capacitor $added_points $added_failures $top
}

# TRIODE UNIT AND CENTRING
# Each triode candidate in the window gets the M101 source ratio that brings the seven corners closest
# to the target, then the sweep of C1 = Cf and the headroom plan at every corner. Returns the report's
# lines and the chosen candidate, or the lines and the failure.
proc sizing::select_triode {tables plan corners capacitance ir follower_current pair_current specification} {
    set triode [dict get $plan triode]
    set report {}
    set choices {}
    set index -1
    set tau_row [sizing::find $specification name tau]
    set share [expr {[dict get $plan limit sweep_share] * [dict get [sizing::find $specification name tau_cf_change] max]}]
    foreach {w l} [dict get $triode candidates] {
        incr index
        if {[catch {sizing::check_unit $w $l [dict get $triode units] [dict get $plan limit]} message]} {
            if {![string match "sizing: unit *" $message]} {
                error $message $::errorInfo
            }
            lappend report "candidate $w/$l: $message"
            continue
        }
        lassign $message ratio_wl area
        set setting [dict create tables $tables plan $plan corners $corners capacitance $capacitance \
            index $index ir $ir follower $follower_current]
        set centring [sizing::centre $setting]
        set changes [sizing::sweep $setting [dict get $centring ratio]]
        set points [sizing::corner_points $setting [dict get $centring ratio] $pair_current]
        set headroom [sizing::headroom_rows $points $plan]
        set failures [sizing::plan_failures $headroom $points $tau_row]
        set worst [sizing::worst $changes change greatest]
        set at_tt [dict get [sizing::find $changes corner tt] change]
        lappend choices [dict merge $centring [dict create index $index w $w l $l area $area \
            changes $changes typical $at_tt points $points rows $headroom failures $failures]]
        lappend report [format "candidate %g/%g: %.2f um2, M101 source %d units, worst tau error %.2f %%, sweep change %.3f %% at tt, worst %.3f %% at %s%s" \
            [expr {[dict get $triode units] * $w}] $l $area [dict get $centring m] [expr {100 * [dict get $centring error]}] \
            $at_tt [dict get $worst change] [dict get $worst corner] [join [lmap failure $failures {string cat "; " $failure}] ""]]
    }
    if {[catch {sizing::choose_unit $choices $share} chosen]} {
        if {![string match "sizing: no triode candidate *" $chosen]} {
            error $chosen $::errorInfo
        }
        return [dict create report $report failure $chosen]
    }
    return [dict create report $report chosen $chosen]
}

# FAILURES OF THE PLAN
# The message of the headroom plan and of the tau limits at the given points, one for each that fails.
# Any other error is passed on.
proc sizing::plan_failures {rows points tau_row} {
    set failures {}
    foreach check [list [list sizing::check_headroom $rows] \
        [list sizing::check_tau $points [dict get $tau_row min] [dict get $tau_row max]]] {
        if {[catch $check message]} {
            if {![regexp {^sizing: (headroom|tau):} $message]} {
                error $message $::errorInfo
            }
            lappend failures $message
        }
    }
    return $failures
}

# POINTS AT EVERY CORNER
# The operating point of every corner at C1 = 0.6 pF times the corner's MiM capacitance.
proc sizing::nominal_points {setting ratio} {
    dict with setting {}
    set points {}
    foreach corner $corners {
        set name [dict get $corner name]
        set point [sizing::operating_point [dict get $tables $name] $plan $corner \
            [lindex [dict get $tables $name candidates] $index] $ratio \
            [expr {[dict get $plan target c1] * [dict get $capacitance $name]}] $ir $follower]
        lappend points [dict merge $point [dict create capacitance [dict get $capacitance $name]]]
    }
    return $points
}

# CENTRING
# The M101 source unit count whose ratio brings the worst corner's tau at C1 = 0.6 pF closest to target.
proc sizing::centre {setting} {
    set plan [dict get $setting plan]
    set best {}
    foreach m [dict get $plan source m101_choices] {
        set ratio [expr {double($m) / [dict get $plan source units]}]
        set errors [lmap point [sizing::nominal_points $setting $ratio] {
            dict create corner [dict get $point corner] \
                value [expr {abs([dict get $point tau] / [dict get $plan target tau] - 1.0)}]
        }]
        lappend best [dict create m $m ratio $ratio error [dict get [sizing::worst $errors value greatest] value]]
    }
    return [sizing::worst $best error least]
}

# The nominal points with the OTA pair at its current and the gain that the follower would have with
# its body on VSS.
proc sizing::corner_points {setting ratio pair_current} {
    dict with setting {}
    set points {}
    foreach point [sizing::nominal_points $setting $ratio] corner $corners {
        set name [dict get $corner name]
        set pair [sizing::figures_at_current [dict get $tables $name pair] $pair_current {gm} "OTA pair"]
        dict set point pair_vsg [dict get $pair vgs]
        dict set point pair_gm [dict get $pair gm]
        dict set point ota_tail_vsd [expr {[dict get $corner vdd] - [dict get $plan choice vref] - [dict get $pair vgs]}]
        set point [dict merge $point [sizing::ota_point [dict get $tables $name ota] $plan $pair_current]]
        set plain [sizing::figures_at_current [dict get $tables $name follower vss] $follower {gm gmbs gds} follower]
        dict set point follower_gain_vss [expr {[dict get $plain gm] / ([dict get $plain gm] + [dict get $plain gmbs] + 2 * [dict get $plain gds])}]
        lappend points $point
    }
    return $points
}

# SWEEP OF C1 = CF
# tau at each C1 of the sweep, scaled by the corner's MiM capacitance, and its change: the spread of the
# three over the middle one.
proc sizing::sweep {setting ratio} {
    dict with setting {}
    set changes {}
    foreach corner $corners {
        set name [dict get $corner name]
        set taus {}
        foreach c1 [dict get $plan target sweep] {
            set point [sizing::operating_point [dict get $tables $name] $plan $corner \
                [lindex [dict get $tables $name candidates] $index] $ratio \
                [expr {$c1 * [dict get $capacitance $name]}] $ir $follower]
            lappend taus [dict get $point tau]
        }
        set middle [lindex $taus [expr {[llength $taus] / 2}]]
        set change [expr {100.0 * ([tcl::mathfunc::max {*}$taus] - [tcl::mathfunc::min {*}$taus]) / $middle}]
        lappend changes [dict create corner $name change $change taus $taus]
    }
    return $changes
}

# SIZES SOURCE
proc sizing::write_sizes {path plan chosen points follower_current pair_current capacitor top} {
    set tt [sizing::find $points corner tt]
    set triode [dict get $plan triode]
    set source [dict get $plan source]
    set follower [dict get $plan follower]
    set pair [dict get $plan pair]
    set lines [list \
        "# Written by sizing/size.tcl from sizing/plan.tcl and the device runs of every corner." \
        "# make sizes takes a new copy; make checks that this file equals what hand sizing writes." \
        "" \
        "# OPERATING POINT AT TT" \
        [format "set bias(vref) %s" [dict get $plan choice vref]] \
        [format "set bias(ir) %.4g" [dict get $plan choice ir]] \
        [format "set bias(nir) %.4g" [expr {[dict get $plan target n] * [dict get $plan choice ir]}]] \
        [format "set bias(ip) %.4g" [dict get $tt ip]] \
        [format "set bias(gm_tail) %.4g" [dict get $tt tail]] \
        [format "set bias(vtune) %.4f" [dict get $tt vtune]] \
        [format "set bias(follower) %.4g" $follower_current] \
        [format "set bias(ota_pair) %.4g" $pair_current] \
        "" \
        "# TRIODE UNIT" \
        "set triode(device) [dict get $triode device]" \
        "set triode(w) [dict get $chosen w]" \
        "set triode(l) [dict get $chosen l]" \
        "set triode(units) [dict get $triode units]" \
        "set triode(prime_devices) [dict get $triode prime_devices]" \
        "" \
        "# GM-CELL PMOS SOURCES" \
        "set source(device) [dict get $source device]" \
        "set source(w) [dict get $source w]" \
        "set source(l) [dict get $source l]" \
        "set source(units) [dict get $source units]" \
        "set source(m101_units) [dict get $chosen m]" \
        "" \
        "# SOURCE FOLLOWERS" \
        "set follower(device) [dict get $follower device]" \
        "set follower(w) [dict get $follower w]" \
        "set follower(l) [dict get $follower l]" \
        "set follower(units) [dict get $follower units]" \
        "set follower(body) source" \
        "" \
        "# GM CELL" \
        {*}[lmap key [lsort [dict keys [dict get $plan gm]]] {
            format "set gm(%s) %s" $key [dict get $plan gm $key]
        }] \
        "" \
        "# MATCHED PAIR TEST CELL" \
        "set pair(device) [dict get $pair device]" \
        "set pair(w) [dict get $pair w]" \
        "set pair(l) [dict get $pair l]" \
        "set pair(units) [dict get $pair units]" \
        "" \
        "# OTA" \
        "set ota(pair_units) [dict get $pair ota_units]" \
        [format "set ota(ibias) %.4g" [dict get $tt ota_unit]] \
        [format "set ota(midpoint_load) %.4g" [dict get $tt ota_midpoint_load]] \
        [format "set ota(top_output_load) %.4g" [dict get $top output]] \
        [format "set ota(top_summing_load) %.4g" [dict get $top summing]] \
        {*}[lmap key [lsort [dict keys [dict get $plan ota]]] {
            format "set ota(%s) %s" $key [dict get $plan ota $key]
        }] \
        "" \
        "# UNIT MIM CAPACITOR" \
        "set capacitor(device) [dict get $plan capacitor device]" \
        "set capacitor(w) [dict get $capacitor side]" \
        "set capacitor(l) [dict get $capacitor side]" \
        "set capacitor(c1_units) [dict get $capacitor units]" \
        "set capacitor(cf_units) [dict get $capacitor units]" \
        "set capacitor(cin_units) [dict get $capacitor cin_units]" \
        "" \
        "# REFERENCE MIRROR" \
        {*}[lmap key {n_device p_device w l cascode_w cascode_l bias_w bias_l ir_units nir_units bias_units bias_feed_units} {
            format "set mirror(%s) %s" $key [dict get $plan mirror $key]
        }]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# REPORT
proc sizing::write_report {path plan candidates sources chosen points rows ranges follower_current pair_current capacitor
    added_points added_failures top} {
    set lines {}
    set specification $points
    set points [concat $points $added_points]
    lappend lines "HAND SIZING" ""
    lappend lines [format "gm target C1/(N*T) at tt: %.4g uA/V" [expr {1e6 * [dict get $plan target c1] / [dict get $plan target tau]}]]
    lappend lines "" "PMOS SOURCE CANDIDATES" {*}[dict get $sources lines]
    lappend lines [format "chosen: %g x %g um units, %d a device for M1 and M2, %.0f um2 a device" \
        [dict get $plan source w] [dict get $plan source l] [dict get $plan source units] [dict get $sources area]]
    lappend lines "" "TRIODE CANDIDATES WITH THE CHOSEN SOURCE UNIT" {*}$candidates ""
    lappend lines [format "chosen: %g/%g um as %d fingers of %g um, M101 source %d of %d units" \
        [expr {[dict get $plan triode units] * [dict get $chosen w]}] [dict get $chosen l] \
        [dict get $plan triode units] [dict get $chosen w] [dict get $chosen m] [dict get $plan source units]]
    lappend lines [format "follower bias %.3g uA a follower, OTA pair %.3g uA a device" \
        [expr {1e6 * $follower_current}] [expr {1e6 * $pair_current}]] ""

    lappend lines "CORNERS AT C1 = Cf = 0.6 pF (scaled by the MiM corner)"
    lappend lines [format "%-16s %6s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s" corner Cmim g_uS Ip_uA VGS1 VGS101 VTUNE Vov g0/gd chord tau_ns sweep%]
    foreach point $points {
        lappend lines [format "%-16s %6.3f %7.3f %7.3f %7.4f %7.4f %7.4f %7.4f %7.4f %7.4f %7.3f %7.3f" \
            [dict get $point corner] [dict get $point capacitance] [expr {1e6 * [dict get $point g]}] \
            [expr {1e6 * [dict get $point ip]}] [dict get $point vgs_m1] [dict get $point vgs_m101] \
            [dict get $point vtune] [dict get $point overdrive] [dict get $point ratio_g0] \
            [dict get $point chord_factor] [expr {1e9 * [dict get $point tau]}] [dict get $point change]]
    }
    lappend lines "" "SWEEP OF C1 = Cf (tau in ns at 0.5, 0.6 and 0.7 pF times the MiM corner)"
    foreach point $points {
        lappend lines [format "%-16s %s  change %.3f %%" [dict get $point corner] \
            [join [lmap tau [dict get $point taus] {format %.3f [expr {1e9 * $tau}]}] " "] [dict get $point change]]
    }
    lappend lines "" "TERMS"
    lappend lines [format "%-16s %8s %8s %8s %9s %8s %8s %9s %9s %8s %8s" corner gain_src gain_vss tau_f_ns unsettled sampled Cx_fF Cgg/6_fF gds_p_nS %/mV_vgs %/mV_amp]
    foreach point $points {
        lappend lines [format "%-16s %8.5f %8.5f %8.3f %9.2e %8.5f %8.2f %9.2f %9.3f %8.3f %8.4f" \
            [dict get $point corner] [dict get $point follower_gain] [dict get $point follower_gain_vss] \
            [expr {1e9 * [dict get $point follower_tau]}] [dict get $point unsettled] [dict get $point sampled] \
            [expr {1e15 * [dict get $point channel]}] [expr {1e15 * [dict get $point cgg] / 6.0}] \
            [expr {1e9 * [dict get $point source_g]}] \
            [expr {0.1 * [dict get $point sensitivity_vgs]}] [expr {0.1 * [dict get $point sensitivity_amplifier]}]]
    }
    lappend lines "" [format "SPREAD OF TAU FROM THE PMOS SOURCES (threshold %.4g mV um and current factor %.4g %% um a device, share %g %%)" \
        [expr {1e3 * [dict get $sources mismatch threshold]}] [expr {100.0 * [dict get $sources mismatch current_factor]}] \
        [dict get $sources share]]
    lappend lines [format "%-16s %8s %8s %10s %10s %8s %8s" corner gm/I_V unit_% M101_vs_% VGS101_mV %/mV_vgs tau_%]
    foreach point $points {
        lappend lines [format "%-16s %8.2f %8.3f %10.3f %10.3f %8.3f %8.3f" [dict get $point corner] \
            [dict get $point source_gm_id] [expr {100.0 * [dict get $point source_sigma_unit]}] \
            [expr {100.0 * [dict get $point source_sigma_current]}] [expr {1e3 * [dict get $point source_sigma_vgs]}] \
            [expr {0.1 * [dict get $point sensitivity_vgs]}] [expr {100.0 * [dict get $point source_sigma_tau]}]]
    }
    lappend lines "" "HEADROOM (V)"
    lappend lines [format "%-16s %6s %8s %8s %8s %8s %8s %8s %8s %8s" corner VDD VGS1 VTUNE swing src_VSD src_sat pair_VSG tail_VSD fol_out]
    foreach point $points {
        lappend lines [format "%-16s %6.2f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f" \
            [dict get $point corner] [dict get $point vdd] [dict get $point vgs_m1] [dict get $point vtune] [dict get $point swing] \
            [dict get $point source_vsd] [dict get $point source_vdsat] [dict get $point pair_vsg] \
            [dict get $point ota_tail_vsd] [dict get $point follower_output]]
    }
    foreach name [lsort -unique [lmap row $rows {dict get $row name}]] {
        set named [lmap row $rows {expr {[dict get $row name] eq $name ? $row : [continue]}}]
        if {[dict exists [lindex $named 0] max]} {
            set row [sizing::worst $named value greatest]
            set sense greatest
            set limit [dict get $row max]
        } else {
            set row [sizing::worst $named value least]
            set sense least
            set limit [dict get $row min]
        }
        set end [expr {[dict exists $row end] ? [format ", VS = VREF %+.0f mV" [expr {1e3 * [dict get $row end]}]] : ""}]
        lappend lines [format "%s %s: %.4g at %s%s (limit %.4g)" $sense $name [dict get $row value] \
            [dict get $row corner] $end $limit]
    }
    if {[llength $added_points]} {
        lappend lines "" "ROWS OF THE PLAN AT THE ADDED CORNERS (listed, not held)"
        lappend lines {*}[expr {[llength $added_failures] ? $added_failures : [list "every row holds"]}]
    }
    lappend lines "" "OTA (currents in uA with startup the start-up's MUP, voltages in V, averager in MOhm, midpoint load in fF)"
    lappend lines [format "%-16s %7s %7s %7s %7s %7s %8s %8s %8s %8s %8s" corner unit fold booster cmfb VFR sink_sat casc_sat averager midpoint startup]
    foreach point $points {
        lappend lines [format "%-16s %7.2f %7.2f %7.2f %7.2f %7.4f %8.4f %8.4f %8.3f %8.1f %8.3f" [dict get $point corner] \
            [expr {1e6 * [dict get $point ota_unit]}] [expr {1e6 * [dict get $point ota_fold_current]}] \
            [expr {1e6 * [dict get $point ota_booster_current]}] [expr {1e6 * [dict get $point ota_cmfb_current]}] \
            [dict get $point ota_fold] [dict get $point ota_sink_vdsat] [dict get $point ota_cascode_vdsat] \
            [expr {1e-6 * [dict get $point ota_averager]}] [expr {1e15 * [dict get $point ota_midpoint_load]}] \
            [expr {1e6 * [dict get $point ota_startup_pull]}]]
    }
    set startup [sizing::worst_startup $points]
    lappend lines [format "greatest start-up share: MUP draws %.3f uA at %s, %.2f %% of the unit current (limit %g %%)" \
        [expr {1e6 * [dict get $startup pull]}] [dict get $startup corner] [expr {100.0 * [dict get $startup value]}] \
        [expr {100.0 * [dict get $plan limit ota_startup_share]}]]
    lappend lines "" "OTA NODES (V), which the benches take as nodesets; the outputs, MID and the inputs sit at VREF"
    lappend lines [format "%-16s %8s %8s %8s %8s %8s %8s %8s" corner V1 VFR IBIAS VBP VBPC GP TAIL]
    foreach point $points {
        lappend lines [format "%-16s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f" [dict get $point corner] \
            {*}[lmap key {ota_reference ota_fold ota_bias_n ota_bias_p ota_bias_p_cascode ota_cascode_gate} {
                dict get $point $key
            }] [expr {[dict get $point vdd] - [dict get $point ota_tail_vsd]}]]
    }
    lappend lines "" "TOP WIRING (fF), which the ota bench carries"
    lappend lines [format "track %.3f fF/um over %g um; each output %.1f fF, each summing node %.1f fF" \
        [expr {1e15 * [dict get $top track]}] [dict get $plan top route] [expr {1e15 * [dict get $top output]}] \
        [expr {1e15 * [dict get $top summing]}]]
    lappend lines "" "REFERENCE MIRROR NODES (V): I_R outputs at the M1 and M2 drains, N*I_R outputs at the summing nodes"
    lappend lines [format "%-16s %8s %8s %8s %8s %8s %8s" corner drain_lo drain_mid drain_hi sum_lo sum_mid sum_hi]
    foreach point $points {
        lappend lines [format "%-16s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f" [dict get $point corner] \
            {*}[lmap key {drain_low drain_mid drain_high summing_low summing_mid summing_high} {
                dict get $point mirror_$key
            }]]
    }
    lappend lines "" "REFERENCE MIRROR GATES (V), which the benches take as nodesets"
    lappend lines [format "%-16s %8s %8s %8s %8s" corner IREF VGP VCN VCP]
    foreach point $points {
        lappend lines [format "%-16s %8.4f %8.4f %8.4f %8.4f" [dict get $point corner] \
            {*}[lmap key {gate_n gate_p bias_n bias_p} {dict get $point mirror_$key}]]
    }
    lappend lines "" "UNIT MIM CAPACITOR AT TT"
    lassign [dict get $plan capacitor probe_sides] small large
    lappend lines [format "area %.4f fF/um2 and perimeter %.4f fF/um, from the squares of %g and %g um" \
        [expr {1e15 * [dict get $capacitor area]}] [expr {1e15 * [dict get $capacitor perimeter]}] $small $large]
    lappend lines [format "unit %s um square, %.2f fF; C1 = Cf = %.1f fF of %d units, Cin = %.1f fF of %d units" \
        [dict get $capacitor side] [expr {1e15 * [dict get $capacitor unit]}] \
        [expr {1e15 * [dict get $capacitor units] * [dict get $capacitor unit]}] [dict get $capacitor units] \
        [expr {1e15 * [dict get $capacitor cin_units] * [dict get $capacitor unit]}] [dict get $capacitor cin_units]]
    lappend lines "" "LOCKABLE C1 AT TT"
    foreach range $ranges {
        set locks {}
        foreach c1 [dict get $plan choice paper_c1] {
            lappend locks [format "%.2f:%s" [expr {1e12 * $c1}] \
                [expr {$c1 >= [dict get $range low] && $c1 <= [dict get $range high] ? "locks" : "cannot"}]]
        }
        lappend lines [format "I_R %.3g uA: C1 from %.3f to %.3f pF; %s" [expr {1e6 * [dict get $range ir]}] \
            [expr {1e12 * [dict get $range low]}] [expr {1e12 * [dict get $range high]}] [join $locks " "]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh sizing/size.tcl LIMITS PLAN RUNS SIZES REPORT"
    exit 2
}
if {[catch {size {*}$argv} message]} {
    puts stderr $message
    exit 1
}
