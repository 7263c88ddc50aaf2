source [file join [file dirname [file normalize [info script]]] common.tcl]

set made [file join $project build netlist reference_mirror.spice]
set sizes_file [file join $project sizing sizes.tcl]

# THE CELL'S DEVICES
# Each device as name, kind, size prefix in the group mirror, unit count, drain, gate and source.
set devices {
    MN_IN    n {}       ir_units        XIN        IREF VSS
    MN_IR    n {}       ir_units        XIR        IREF VSS
    MN_NIR   n {}       nir_units       XNIR       IREF VSS
    MN_FEED  n {}       ir_units        XFEED      IREF VSS
    MN_BIAS  n {}       bias_feed_units VCP        IREF VSS
    MNC_IN   n cascode_ ir_units        IREF       VCN  XIN
    MNC_IR   n cascode_ ir_units        SINK_IR    VCN  XIR
    MNC_NIR  n cascode_ nir_units       SINK_NIR   VCN  XNIR
    MNC_FEED n cascode_ ir_units        VGP        VCN  XFEED
    MNB      n bias_    bias_units      VCN        VCN  VSS
    MP_IN    p {}       ir_units        XPIN       VGP  VDD
    MP_IR    p {}       ir_units        SOURCE_IR  VGP  VDD
    MP_NIR   p {}       nir_units       XPNIR      VGP  VDD
    MPC_IN   p cascode_ ir_units        VGP        VCP  XPIN
    MPC_NIR  p cascode_ nir_units       SOURCE_NIR VCP  XPNIR
    MPB      p bias_    bias_units      VCP        VCP  VDD
    MP_BN    p bias_    bias_feed_units VCN        VCP  VDD
}

# One line "drain gate source body model w l" for every unit that the table and a sizes file give.
proc expected_units {sizes_path} {
    set mirror [sizes::require [sizes::read $sizes_path] mirror \
        {w l cascode_w cascode_l bias_w bias_l} {ir_units nir_units bias_units bias_feed_units} {n_device p_device}]
    set lines {}
    foreach {name kind size count drain gate source} $::devices {
        set model sky130_fd_pr__[dict get $mirror ${kind}_device]
        set body [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set w [expr {double([dict get $mirror ${size}w])}]
        set l [expr {double([dict get $mirror ${size}l])}]
        for {set unit 0} {$unit < [dict get $mirror $count]} {incr unit} {
            lappend lines [list $drain $gate $source $body $model $w $l]
        }
    }
    return $lines
}

# The element lines of a netlist as "drain gate source body model w l", without instance names.
proc netlist_units {path} {
    set units {}
    foreach line [lsearch -all -inline -not -regexp [spice_lines $path] {^\s*\.}] {
        if {![regexp {\mW=(\S+)} $line -> w] || ![regexp {\mL=(\S+)} $line -> l]} {
            error "no W or L in: $line"
        }
        lappend units [list {*}[lrange $line 1 5] [expr {double($w)}] [expr {double($l)}]]
    }
    return $units
}

# The lines whose counts differ between two lists.
proc differences {got expected} {
    set counts [dict create]
    foreach line $got {
        dict incr counts $line
    }
    foreach line $expected {
        dict incr counts $line -1
    }
    return [lsort [dict keys [dict filter $counts script {line count} {expr {$count != 0}}]]]
}

# Netlists a schematic with xschem as the Makefile does, into a scratch folder, and returns the path.
proc xschem_netlist {name settings} {
    set folder [file join [temporaryDirectory] xschem_$name]
    file delete -force $folder
    file mkdir [file join $folder .xschem]
    exec env HOME=$folder xschem -n -s -q -x -r --rcfile [file join $::project xschem xschemrc] \
        --tcl "set undo_type memory; $settings" -o $folder -N $name.spice \
        [file join $::project xschem $name.sch] </dev/null 2>@1
    return [file join $folder $name.spice]
}

# THE NETLIST THAT MAKE WRITES
test schematic-1.1 {the subcircuit lists the ports in order and ends} -body {
    set lines [spice_lines $made]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt reference_mirror IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD VSS} .ends}

test schematic-1.2 {every unit of the table is a line with its nets and the size of the sizes source} -body {
    differences [netlist_units $made] [expected_units $sizes_file]
} -result {}

test schematic-1.3 {every element is a kit transistor with no multiplier} -body {
    set elements [lsearch -all -inline -not -regexp [spice_lines $made] {^\s*\.}]
    list [lsort -unique [lmap line $elements {lindex $line 5}]] \
        [lsort -unique [regexp -all -inline {\m(?:m|mult)=\S+} [join $elements \n]]]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {m=1 mult=1}}

# OTHER SIZES FILES
test schematic-2.1 {a wider mirror unit in the sizes file widens the netlist's mirror units} -body {
    set wide [file join $cases sizes_mirror_wide.tcl]
    set path [xschem_netlist reference_mirror "set top_is_subckt 1; set sizes_path $wide"]
    set units [netlist_units $path]
    list [differences $units [expected_units $wide]] \
        [lsort -unique [lmap unit [lsearch -all -inline -index 1 $units IREF] {lindex $unit 5}]]
} -result {{} 4.0}

test schematic-2.2 {a missing sizes file fails netlisting and leaves no netlist} -body {
    set missing [file join $cases no_such_sizes.tcl]
    set failed [catch {xschem_netlist reference_mirror "set top_is_subckt 1; set sizes_path $missing"} message]
    list $failed [string match "*there is no sizes file $missing*" $message] \
        [file exists [file join [temporaryDirectory] xschem_reference_mirror reference_mirror.spice]]
} -result {1 1 0}

# THE BENCH
test schematic-3.1 {the bench instantiates the cell without its subcircuit and ends with .end} -body {
    set lines [spice_lines [xschem_netlist reference_mirror_bench {}]]
    list [lsearch -all -inline -regexp $lines {^\s*\.subckt}] [lsearch -inline $lines XDUT*] [lindex $lines end]
} -result {{} {XDUT IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD_DUT 0 reference_mirror} .end}

# THE OTA
set ota_made [file join $project build netlist ota.spice]

# Each device as name, kind, sizes group, size prefix in that group, unit count (a key of the group ota,
# or 1), drain, gate, source and body.
set ota_devices {
    M1   p pair {}         pair_units         FOLDN INP   TAIL  TAIL
    M2   p pair {}         pair_units         FOLDP INN   TAIL  TAIL
    MT   p ota  tail_      tail_units         TAIL  VBP   VDD   VDD
    MLN  p ota  source_    load_units         LN    VBP   VDD   VDD
    MLP  p ota  source_    load_units         LP    VBP   VDD   VDD
    MBTN p ota  source_    booster_tail_units BTN   VBP   VDD   VDD
    MBTP p ota  source_    booster_tail_units BTP   VBP   VDD   VDD
    MCT  p ota  source_    cmfb_tail_units    CT    VBP   VDD   VDD
    MPH  p ota  source_    1                  V1    VBP   VDD   VDD
    MPD  p ota  source_    1                  ZP    VBP   VDD   VDD
    MPC  p ota  source_    1                  VBPC  VBPC  VDD   VDD
    MQN  p ota  pcascode_  load_cascode_units OUTN  VBPC  LN    VDD
    MQP  p ota  pcascode_  load_cascode_units OUTP  VBPC  LP    VDD
    MPDC p ota  pcascode_  1                  VBP   VBPC  ZP    VDD
    MSN  n ota  sink_      sink_units         FOLDN IBIAS VSS   VSS
    MSP  n ota  sink_      sink_units         FOLDP IBIAS VSS   VSS
    MCN  n ota  sink_      cmfb_sink_units    FOLDN VCMFB VSS   VSS
    MCP  n ota  sink_      cmfb_sink_units    FOLDP VCMFB VSS   VSS
    MCDA n ota  sink_      cmfb_diode_units   YA    CDA   VSS   VSS
    MCDB n ota  sink_      cmfb_diode_units   YB    VCMFB VSS   VSS
    MRS  n ota  sink_      1                  VFR   IBIAS VSS   VSS
    MNP  n ota  sink_      1                  XP    IBIAS VSS   VSS
    MNC  n ota  sink_      bias_sink_units    VBPC  IBIAS VSS   VSS
    MKN  n ota  ncascode_  ncascode_units     OUTN  GN    FOLDN VSS
    MKP  n ota  ncascode_  ncascode_units     OUTP  GP    FOLDP VSS
    MCAC n ota  ncascode_  cmfb_diode_units   CDA   V1    YA    VSS
    MCBC n ota  ncascode_  cmfb_diode_units   VCMFB V1    YB    VSS
    MRC  n ota  ncascode_  1                  IBIAS V1    VFR   VSS
    MNPC n ota  ncascode_  1                  VBP   V1    XP    VSS
    MBAN p ota  booster_   1                  BAN   VFR   BTN   BTN
    MBBN p ota  booster_   1                  GN    FOLDN BTN   BTN
    MBMN n ota  booster_load_ 1                 BAN   BAN   VSS   VSS
    MBON n ota  booster_load_ 1                 GN    BAN   VSS   VSS
    MBAP p ota  booster_   1                  BAP   VFR   BTP   BTP
    MBBP p ota  booster_   1                  GP    FOLDP BTP   BTP
    MBMP n ota  booster_load_ 1                 BAP   BAP   VSS   VSS
    MBOP n ota  booster_load_ 1                 GP    BAP   VSS   VSS
    MCA  p ota  cmfb_      cmfb_units         CDA   MID   CT    CT
    MCB  p ota  cmfb_      cmfb_units         VCMFB VREF  CT    CT
    MNH  n ota  reference_ 1                  V1    V1    VSS   VSS
    MUP  p ota  startup_   1                  START VSS   VDD   VDD
    MUS  n ota  reference_ 1                  START V1    VSS   VSS
    MUK  n ota  reference_ 1                  VBP   START VSS   VSS
}

# The averager resistors and bypass capacitors as name, model, size keys in the group ota, and nets.
set ota_passives {
    RAP res_xhigh_po_0p35 averager_w  averager_l  {OUTP MID VSS}
    RAN res_xhigh_po_0p35 averager_w  averager_l  {OUTN MID VSS}
    CAP cap_mim_m3_1 bypass_side bypass_side {MID OUTP}
    CAN cap_mim_m3_1 bypass_side bypass_side {MID OUTN}
}

proc ota_sizes {sizes_path} {
    set sizes [sizes::read $sizes_path]
    set pair [sizes::require $sizes pair {w l}]
    set ota [sizes::require $sizes ota {source_w source_l tail_w tail_l pcascode_w pcascode_l sink_w sink_l ncascode_w
        ncascode_l booster_w booster_l booster_load_w booster_load_l cmfb_w cmfb_l reference_w reference_l
        startup_w startup_l averager_w averager_l bypass_side} {pair_units tail_units load_units booster_tail_units cmfb_tail_units load_cascode_units
        sink_units cmfb_sink_units cmfb_diode_units bias_sink_units ncascode_units cmfb_units}]
    return [dict create pair $pair ota $ota]
}

# One line "nets model w l" for every unit and passive that the tables and a sizes file give.
proc ota_expected_units {sizes_path} {
    set sizes [ota_sizes $sizes_path]
    set lines {}
    foreach {name kind group size count drain gate source body} $::ota_devices {
        set model sky130_fd_pr__[expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
        set w [expr {double([dict get $sizes $group ${size}w])}]
        set l [expr {double([dict get $sizes $group ${size}l])}]
        set units [expr {$count eq "1" ? 1 : [dict get $sizes ota $count]}]
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend lines [list $drain $gate $source $body $model $w $l]
        }
    }
    foreach {name model width length nets} $::ota_passives {
        lappend lines [list {*}$nets sky130_fd_pr__$model [expr {double([dict get $sizes ota $width])}] \
            [expr {double([dict get $sizes ota $length])}]]
    }
    return $lines
}

# Every device name with its unit count, as the sizes file gives it.
proc ota_expected_counts {sizes_path} {
    set ota [dict get [ota_sizes $sizes_path] ota]
    set counts {}
    foreach {name kind group size count drain gate source body} $::ota_devices {
        lappend counts $name [expr {$count eq "1" ? 1 : [dict get $ota $count]}]
    }
    foreach {name model width length nets} $::ota_passives {
        lappend counts $name 1
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Every passive as "instance nets model w l", as the sizes file gives it.
proc ota_expected_passives {sizes_path} {
    set ota [dict get [ota_sizes $sizes_path] ota]
    lmap {name model width length nets} $::ota_passives {
        list X$name {*}$nets sky130_fd_pr__$model [expr {double([dict get $ota $width])}] \
            [expr {double([dict get $ota $length])}]
    }
}

# The element lines of a netlist that name a kit device, as "nets model w l" without instance names.
proc kit_units {path} {
    return [kit_units_of [lsearch -all -inline -not -regexp [spice_lines $path] {^\s*\.}]]
}

proc kit_units_of {lines} {
    set units {}
    foreach line $lines {
        set model [lsearch -glob $line sky130_fd_pr__*]
        if {$model < 0} {
            continue
        }
        # A resistor of fixed width, such as res_xhigh_po_0p35, gives its width in its model's name.
        if {[regexp {_(\d+)p(\d+)$} [lindex $line $model] -> whole fraction]} {
            set w $whole.$fraction
        } elseif {![regexp {\mW=(\S+)} $line -> w]} {
            error "no W in: $line"
        }
        if {![regexp {\mL=(\S+)} $line -> l]} {
            error "no L in: $line"
        }
        lappend units [list {*}[lrange $line 1 $model] [expr {double($w)}] [expr {double($l)}]]
    }
    return $units
}

# Instance names of the element lines with their counts, the array index taken off.
proc instance_counts {path} {
    set counts [dict create]
    foreach line [lsearch -all -inline -not -regexp [spice_lines $path] {^\s*\.}] {
        regsub {^X} [lindex $line 0] {} name
        dict incr counts [regsub {\[\d+\]$} $name {}]
    }
    return [lsort -stride 2 -index 0 [dict get $counts]]
}

test schematic-4.1 {the OTA's subcircuit lists the ports in order and ends} -body {
    set lines [spice_lines $ota_made]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS} .ends}

test schematic-4.2 {every OTA unit and passive is a line with its nets and the size of the sizes source} -body {
    differences [kit_units $ota_made] [ota_expected_units $sizes_file]
} -result {}

test schematic-4.3 {every OTA device has the unit count of the sizes source} -body {
    instance_counts $ota_made
} -result [ota_expected_counts $sizes_file]

test schematic-4.4 {the averager and bypass lines name their kit devices, the resistors at the width of their model} -body {
    set lines [lsearch -all -inline -regexp [spice_lines $ota_made] {^X(RA|CA)[PN] }]
    lmap line $lines {
        list [lindex $line 0] {*}[lindex [kit_units_of [list $line]] 0]
    }
} -result [ota_expected_passives $sizes_file]

test schematic-4.5 {every OTA element is a kit device with no multiplier other than 1} -body {
    set elements [lsearch -all -inline -not -regexp [spice_lines $ota_made] {^\s*\.}]
    list [lsort -unique [lmap line $elements {string index $line 0}]] \
        [lsort -unique [lmap line $elements {lsearch -inline -glob $line sky130_fd_pr__*}]] \
        [lsort -unique [regexp -all -inline -nocase {\m(?:m|mf|mult)=\S+} [join $elements \n]]]
} -result {X {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8\
    sky130_fd_pr__res_xhigh_po_0p35} {MF=1 m=1 mult=1}}

test schematic-5.1 {a wider OTA sink unit in the sizes file widens the netlist's sink units} -body {
    set wide [file join $cases sizes_ota_sink_wide.tcl]
    set path [xschem_netlist ota "set top_is_subckt 1; set sizes_path $wide"]
    set units [kit_units $path]
    list [differences $units [ota_expected_units $wide]] \
        [lsort -unique [lmap unit [lsearch -all -inline -index 1 $units IBIAS] {lindex $unit 5}]]
} -result {{} 12.0}

# THE OTA BENCH
set ota_bench [file join $project build bench ota_bench.spice]

# One line "nets model w l" for every coupler unit that a sizes file gives.
proc coupler_units {sizes_path} {
    set sizes [sizes::read $sizes_path]
    set capacitor [sizes::require $sizes capacitor {w l} {cin_units cf_units} {device}]
    set triode [sizes::require $sizes triode {w l} {units} {device}]
    set lines {}
    set cin [dict get $capacitor cin_units]
    set cf [dict get $capacitor cf_units]
    foreach {units summing bottom} [list $cin SUMP INP $cin SUMN INN $cf SUMP OUTP $cf SUMN OUTN] {
        lappend lines {*}[lrepeat $units [list $summing $bottom sky130_fd_pr__[dict get $capacitor device] \
            [expr {double([dict get $capacitor w])}] [expr {double([dict get $capacitor l])}]]]
    }
    set units [dict get $triode units]
    set recovery [expr {2 * $units}]
    set model sky130_fd_pr__[dict get $triode device]
    foreach {count output gate summing} [list $units OUTP VTUNE SUMP $units OUTN VTUNE SUMN \
            $recovery OUTP VREF SUMP $recovery OUTN VREF SUMN] {
        lappend lines {*}[lrepeat $count [list $output $gate $summing 0 $model \
            [expr {double([dict get $triode w])}] [expr {double([dict get $triode l])}]]]
    }
    return $lines
}

test schematic-6.1 {the OTA bench instantiates the cell without its subcircuit and ends with .end} -body {
    set lines [spice_lines $ota_bench]
    list [lsearch -all -inline -regexp $lines {^\s*\.subckt}] [lsearch -inline $lines XDUT*] [lindex $lines end]
} -result {{} {XDUT SUMN SUMP OTAP OTAN MID VREF IBIAS VDD_DUT 0 ota} .end}

test schematic-6.2 {every coupler unit of the bench has its nets and the size of the sizes source} -body {
    differences [kit_units $ota_bench] [coupler_units $sizes_file]
} -result {}

test schematic-6.3 {the bench's sources, probes and loads carry the names the control text reads} -body {
    set lines [spice_lines $ota_bench]
    set lines [lrange $lines 0 [lsearch -exact $lines .control]-1]
    lsort [lsearch -all -inline -not -regexp $lines {^\s*\.|^X}]
} -result {{C_LOAD_N OUTN 0 {cload} m=1} {C_LOAD_P OUTP 0 {cload} m=1} {C_MID MID 0 {c_mid} m=1}\
    {C_TOP_OUTN OUTN 0 {c_top_output} m=1} {C_TOP_OUTP OUTP 0 {c_top_output} m=1}\
    {C_TOP_SUMN SUMN 0 {c_top_summing} m=1} {C_TOP_SUMP SUMP 0 {c_top_summing} m=1}\
    {I_BIAS VDD IBIAS {ibias}} {I_PROBE_N 0 OTAN dc 0 ac {iprobe_n}} {I_PROBE_P 0 OTAP dc 0 ac {iprobe}}\
    {VDD VDD 0 {vdd}} {V_IDD VDD VDD_DUT 0} {V_INN INN 0 {vref}} {V_INP INP 0 {vref}}\
    {V_PROBE_N OUTN OTAN dc 0 ac {vprobe_n}} {V_PROBE_P OUTP OTAP dc 0 ac {vprobe}} {V_VREF VREF 0 {vref}}\
    {V_VTUNE VTUNE 0 {vtune}}}

test schematic-6.4 {the bench leaves the runner's parameters undefined and holds one control section} -body {
    set lines [spice_lines $ota_bench]
    list [lsearch -all -inline -regexp -nocase $lines {^\s*\.param.*\m(vdd|vref|vtune|ibias|cload|c_mid|c_top_output|c_top_summing)\s*=}] \
        [llength [lsearch -all -exact $lines .control]] [llength [lsearch -all -exact $lines .endc]]
} -result {{} 1 1}

# THE REDRAWN SCHEMATICS
# Each schematic as redrawn must give the devices and nets of its grid drawing. A circuit line is an
# element line with the sizes of a kit device left out, since other tests hold the sizes to the sizes
# source: its name, nets and model, or the whole line of any other element.
proc circuit_lines {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set result {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -regexp $words {^sky130_fd_pr__}]
        if {[string match -nocase x* [lindex $words 0]] && $model > 0} {
            set words [lrange $words 0 $model]
        }
        lappend result [join $words " "]
    }
    return $result
}

foreach {number name netlist} {1 ota netlist 2 reference_mirror netlist 3 ota_bench bench 4 reference_mirror_bench bench} {
    test schematic-7.$number "the redrawn $name gives the devices and nets of its grid drawing" -body {
        differences [circuit_lines [file join $project build $netlist $name.spice]] \
            [circuit_lines [file join $cases schematic_before_$name.spice]]
    } -result {}
}

test schematic-7.5 {one unit on another net is a difference, named on both sides} -body {
    differences [circuit_lines [file join $cases schematic_moved_ota.spice]] \
        [circuit_lines [file join $cases schematic_before_ota.spice]]
} -result {{XMKP[0] OUTP GN FOLDP VSS sky130_fd_pr__nfet_01v8} {XMKP[0] OUTP GP FOLDP VSS sky130_fd_pr__nfet_01v8}}

test schematic-7.6 {a missing netlist fails} -body {
    circuit_lines [file join $cases schematic_before_missing.spice]
} -returnCodes error -match glob -result {no netlist *schematic_before_missing.spice}

file delete -force [file join [temporaryDirectory] xschem_reference_mirror] \
    [file join [temporaryDirectory] xschem_reference_mirror_bench] [file join [temporaryDirectory] xschem_ota]
cleanupTests
