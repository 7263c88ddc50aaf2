source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project layout lib cascoded_mirror.tcl]
source [file join $project layout cells reference_mirror.tcl]

# A mirror with a cascoded input, a cascoded output, a plain output and a bias diode.
proc small_mirror {} {
    return [dict create name small device nfet_01v8 body VSS gate G cascode_gate C \
        ports {G C OUT PLAIN VSS} \
        mirror {w 1 l 2 rows 1} cascode {w 0.5 l 1 rows 1} \
        bias {w 0.42 l 2 rows 1 devices {MB {units 2 d C g C s VSS}}} \
        outputs {
            MIN {units 2 d G cascode MCIN node XIN}
            MOUT {units 2 d OUT cascode MCOUT node XOUT}
            MPLAIN {units 2 d PLAIN}}]
}

# The small mirror with one key changed; the key may be a path into the mirror.
proc changed {path value} {
    set mirror [small_mirror]
    dict set mirror {*}$path $value
    return $mirror
}

# Each group of a description as its name, unit and devices.
proc group_list {cell} {
    lmap group [dict get $cell groups] {
        list [dict get $group name] [dict get $group w] [dict get $group l] [dict get $group devices]
    }
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# DESCRIPTION
test cascoded_mirror-1.1 {cascoded outputs get a cascode through their node, a plain output none} -body {
    group_list [cascoded_mirror::describe [small_mirror]]
} -result {{mirror 1 2 {MIN {units 2 d XIN g G s VSS} MOUT {units 2 d XOUT g G s VSS} MPLAIN {units 2 d PLAIN g G s VSS}}} {cascode 0.5 1 {MCIN {units 2 d G g C s XIN} MCOUT {units 2 d OUT g C s XOUT}}} {bias 0.42 2 {MB {units 2 d C g C s VSS}}}}

test cascoded_mirror-1.2 {the nodes are internal nets and the spines stand wide enough for metal3} -body {
    set cell [cascoded_mirror::describe [small_mirror]]
    list [dict get $cell internal] [dict get $cell spine_pitch] [llength [common_centroid::placements $cell]]
} -result {{XIN XOUT} 0.65 3}

test cascoded_mirror-1.3 {the stack orders the groups from the top} -body {
    lmap group [group_list [cascoded_mirror::describe [dict replace [small_mirror] stack {bias cascode mirror}]]] {
        lindex $group 0
    }
} -result {bias cascode mirror}

test cascoded_mirror-1.4 {a mirror of plain outputs alone is one group and needs no cascode unit} -body {
    set mirror [dict remove [small_mirror] cascode cascode_gate bias]
    dict set mirror ports {G PLAIN VSS}
    dict set mirror outputs {MIN {units 2 d G} MPLAIN {units 2 d PLAIN}}
    group_list [cascoded_mirror::describe $mirror]
} -result {{mirror 1 2 {MIN {units 2 d G g G s VSS} MPLAIN {units 2 d PLAIN g G s VSS}}}}

# MIRRORS THAT DO NOT HOLD
test cascoded_mirror-2.1 {a cascode without its node} -body {
    cascoded_mirror::describe [changed {outputs MOUT} {units 2 d OUT cascode MCOUT}]
} -returnCodes error -result {cascoded mirror: small: output MOUT names a cascode without its node, or a node without its cascode}

test cascoded_mirror-2.2 {a cascoded output without a cascode unit} -body {
    cascoded_mirror::describe [dict remove [small_mirror] cascode]
} -returnCodes error -result {cascoded mirror: small: an output is cascoded, but the mirror has no cascode}

test cascoded_mirror-2.3 {a stack that leaves out a group} -body {
    cascoded_mirror::describe [dict replace [small_mirror] stack {mirror cascode}]
} -returnCodes error -result {cascoded mirror: small: the stack mirror cascode does not list each of the groups mirror cascode bias once}

test cascoded_mirror-2.4 {an output without its unit count} -body {
    cascoded_mirror::describe [changed {outputs MPLAIN} {d PLAIN}]
} -returnCodes error -result {cascoded mirror: small: output MPLAIN has no units}

test cascoded_mirror-2.5 {a bias group without devices} -body {
    cascoded_mirror::describe [changed bias {w 0.42 l 2 rows 1}]
} -returnCodes error -result {cascoded mirror: small: the bias unit has no devices}

test cascoded_mirror-2.6 {a node that is also a port} -body {
    common_centroid::placements [cascoded_mirror::describe [changed {outputs MOUT} \
        {units 2 d OUT cascode MCOUT node OUT}]]
} -returnCodes error -result {common centroid: small: internal net OUT is a port or is listed twice}

test cascoded_mirror-2.7 {a device named in two groups} -body {
    common_centroid::placements [cascoded_mirror::describe [changed {bias devices} \
        {MIN {units 2 d C g C s VSS}}]]
} -returnCodes error -result {common centroid: small: device MIN is listed twice}

test cascoded_mirror-2.8 {a track order that leaves out a node} -body {
    common_centroid::placements [cascoded_mirror::describe [changed order {G C OUT PLAIN VSS XIN}]]
} -returnCodes error -result {common centroid: small: the track order G C OUT PLAIN VSS XIN does not list each port and internal net once}

# NETLIST OF A MIRROR
test cascoded_mirror-3.1 {each group's units and dummies take the group's size, dummies numbered on} -body {
    set dummies 0
    set lines [common_centroid::instances [cascoded_mirror::describe [small_mirror]] dummies]
    list $dummies [lmap line $lines {list [lindex $line 0] [lrange $line 6 7]}]
} -result {6 {{XDUMMY0 {w=1 l=2}} {XMPLAIN_0 {w=1 l=2}} {XMOUT_0 {w=1 l=2}} {XMIN_0 {w=1 l=2}} {XMIN_1 {w=1 l=2}} {XMOUT_1 {w=1 l=2}} {XMPLAIN_1 {w=1 l=2}} {XDUMMY1 {w=1 l=2}} {XDUMMY2 {w=0.5 l=1}} {XMCOUT_0 {w=0.5 l=1}} {XMCIN_0 {w=0.5 l=1}} {XMCIN_1 {w=0.5 l=1}} {XMCOUT_1 {w=0.5 l=1}} {XDUMMY3 {w=0.5 l=1}} {XDUMMY4 {w=0.42 l=2}} {XMB_0 {w=0.42 l=2}} {XMB_1 {w=0.42 l=2}} {XDUMMY5 {w=0.42 l=2}}}}

# THE REFERENCE MIRROR
# Each device as name, polarity, unit prefix in the sizes group mirror, unit count key, drain, gate and
# source, as the plan of the cell gives them.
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

proc mirror_netlist {} {
    set path [file join [temporaryDirectory] reference_mirror.spice]
    cascoded_mirror::netlist [cell::reference_mirror $::project_sizes] $path
    set lines [read_lines $path]
    file delete $path
    return $lines
}
set project_sizes [sizes::read [file join $project sizing sizes.tcl]]

test cascoded_mirror-4.1 {the subcircuit line lists the ports in order} -body {
    lindex [mirror_netlist] 1
} -result {.subckt reference_mirror IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD VSS}

test cascoded_mirror-4.2 {every device has its units on its nets at its group's size, with no multiplier} -body {
    set mirror [dict get $project_sizes mirror]
    set lines [mirror_netlist]
    set wrong {}
    foreach {device polarity prefix count d g s} $devices {
        set body [expr {$polarity eq "n" ? "VSS" : "VDD"}]
        set model sky130_fd_pr__[dict get $mirror ${polarity}_device]
        set size "w=[dict get $mirror ${prefix}w] l=[dict get $mirror ${prefix}l]"
        set expected [lrepeat [dict get $mirror $count] "$d $g $s $body $model $size"]
        set found [lmap line [lsearch -all -inline -glob $lines "X${device}_*"] {lrange $line 1 end}]
        if {$found ne $expected} {
            lappend wrong $device
        }
    }
    list $wrong [llength [lsearch -all $lines X*]] [llength [lsearch -all $lines XDUMMY*]] [lsearch -all $lines *m=*]
} -result {{} 128 18 {}}

test cascoded_mirror-4.3 {every dummy sits on the body of its own mirror} -body {
    lsort -unique [lmap line [lsearch -all -inline [mirror_netlist] XDUMMY*] {lrange $line 1 5}]
} -result {{VDD VDD VDD VDD sky130_fd_pr__pfet_01v8} {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8}}

test cascoded_mirror-4.4 {a net of a mirror that reaches neither a port nor the other mirror} -body {
    set cell [cell::reference_mirror $project_sizes]
    dict set cell ports {IREF SOURCE_IR SINK_IR SOURCE_NIR VDD VSS}
    cascoded_mirror::blocks $cell
} -returnCodes error -result {cascoded mirror: reference_mirror: net SINK_NIR of reference_mirror_n reaches neither a port nor the other mirror}

test cascoded_mirror-4.5 {a cell of one mirror} -body {
    set cell [cell::reference_mirror $project_sizes]
    dict set cell mirrors [lrange [dict get $cell mirrors] 0 0]
    cascoded_mirror::blocks $cell
} -returnCodes error -result {cascoded mirror: reference_mirror: a cell holds two mirrors, not 1}

test cascoded_mirror-4.6 {the cell fails on a sizes source without the mirror's counts} -body {
    cell::reference_mirror [dict remove $project_sizes mirror]
} -returnCodes error -result {sizes: the group mirror is missing}

test cascoded_mirror-4.7 {a net of both mirrors in two spine slots} -body {
    set folder [file join [temporaryDirectory] mirror_slots]
    file mkdir $folder
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $cases mirror_slots.tcl] $project < /dev/null 2>@1} output
    cd $here
    lindex [regexp -inline -line {^error: .*$} $output] 0
} -cleanup {
    file delete -force $folder
} -result {error: cascoded mirror: reference_mirror: net VCN stands at x = -0.530 um in reference_mirror_n and at -1.180 um in reference_mirror_p, not in one slot at the left}

test cascoded_mirror-4.8 {a description of several groups has no single placement} -body {
    common_centroid::check [cascoded_mirror::describe [small_mirror]]
} -returnCodes error -result {common centroid: small: the description holds 3 groups, which common_centroid::placements places one by one}

cleanupTests
