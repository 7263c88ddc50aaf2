source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise loops.tcl]

set bench [file join $project build bench held_bench.spice]
set schematic [file join $project build netlist ota.spice]
set points_file [file join $project build sizing points.tcl]
set sizes_file [file join $project sizing sizes.tcl]
set runs [file join $project build decks held]

# POLE OF THE COUPLER
# The gain of -K s tau/(1 + s tau), with a far pole at far Hz, at frequency, as {frequency real imaginary}.
proc gain_point {frequency tau gain far} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set x [expr {$omega * $tau}]
    set y [expr {$frequency / $far}]
    # -K j x / ((1 + j x)(1 + j y)) = -K j x (1 - j x)(1 - j y) / ((1 + x^2)(1 + y^2))
    set real [expr {-$gain * ($x * $x + $x * $y) / ((1 + $x * $x) * (1 + $y * $y))}]
    set imaginary [expr {-$gain * ($x - $x * $x * $y) / ((1 + $x * $x) * (1 + $y * $y))}]
    return [list $frequency $real $imaginary]
}

test held-1.1 {a first-order high-pass gives its tau} -body {
    set tau [held::pole_tau [list [gain_point 0.5e6 32e-9 1.0 1e30] [gain_point 1e6 32e-9 1.0 1e30]]]
    expr {abs($tau / 32e-9 - 1) < 1e-9}
} -result 1

# A far pole at 100 MHz puts 2.9 degrees on the gain at the 5 MHz pole, where the 45-degree point moves
# by about 10 %. The fit keeps tau within 0.5 %.
test held-1.2 {a far pole at 100 MHz and a gain under one leave tau within 0.5 %} -body {
    set tau [held::pole_tau [list [gain_point 0.5e6 32e-9 0.98 100e6] [gain_point 1e6 32e-9 0.98 100e6]]]
    expr {abs($tau / 32e-9 - 1) < 0.005}
} -result 1

test held-1.3 {the points in either order give one tau} -body {
    set low [gain_point 0.5e6 30e-9 0.98 100e6]
    set high [gain_point 1e6 30e-9 0.98 100e6]
    expr {[held::pole_tau [list $low $high]] == [held::pole_tau [list $high $low]]}
} -result 1

test held-1.4 {one point is not enough} -body {
    held::pole_tau [list [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the pole needs the gain at two frequencies, not 1}

test held-1.5 {a garbled value fails} -body {
    held::pole_tau [list {0.5e6 -0.01 x} [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the gain point '0.5e6 -0.01 x' holds 'x', not a number}

test held-1.6 {a gain of zero fails} -body {
    held::pole_tau [list {0.5e6 0 0} [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the gain at 5e+05 Hz is zero}

test held-1.7 {a pole in the right half-plane fails} -body {
    held::pole_tau [list [gain_point 0.5e6 -32e-9 1.0 1e30] [gain_point 1e6 -32e-9 1.0 1e30]]
} -returnCodes error -match glob -result {held: the coupler's pole lies at * rad/s, not in the left half-plane}

test held-1.8 {two points at one frequency fail} -body {
    held::pole_tau [list [gain_point 1e6 32e-9 1.0 1e30] [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the two gain points share one frequency}

# FIGURES
# The PMOS sources' least VSD is taken at the highest of the three drains.
proc printed {drain1 drain101} {
    return [dict create vtune 1.29 vdd 1.8 drain1 $drain1 drain2 1.26 drain101 $drain101 vs_error_mv 0.2 \
        m101_drain_error_mv -3 idd_ua 135 balance_mv 48 h0_f 0.5e6 h0_re -0.0103 h0_im -0.1004 \
        h1_f 1e6 h1_re -0.0400 h1_im -0.1951 start_window_pct 35]
}
set margin_rows {{instance xm1 margin 0.2} {instance xm7 margin 0.1}}

test held-2.1 {the source VSD is taken at the highest drain, M1's first} -body {
    format %.1f [dict get [held::figures [printed 1.31 1.29] $margin_rows 6e-13] source_vsd_mv]
} -result 490.0

test held-2.2 {the source VSD is taken at the highest drain, M101's first} -body {
    format %.1f [dict get [held::figures [printed 1.29 1.31] $margin_rows 6e-13] source_vsd_mv]
} -result 490.0

# START OF THE OPERATING POINT
test held-2.4 {the node voltages of a solution become nodesets} -body {
    bench::nodesets [bench::voltages "* Intermediate Transient Solution\n* Circuit: * held bench\n.ic v(vdd) = 1.8\n.ic v(xgm.vpg) = 1.1327\n" start.ic held]
} -result ".nodeset v(vdd)=1.8\n.nodeset v(xgm.vpg)=1.1327"

test held-2.5 {a garbled line of node voltages fails} -body {
    bench::voltages ".ic v(vdd) = 1.8\n.ic v(vtune) = nan\n" start.ic held
} -returnCodes error -result {held: node vtune of start.ic has 'nan', not a number}

test held-2.6 {a line that is no node voltage fails} -body {
    bench::voltages ".ic v(vdd) = 1.8\n.ic i(v_idd) = 1e-6\n" start.ic held
} -returnCodes error -result {held: '.ic i(v_idd) = 1e-6' of start.ic is not a node voltage}

test held-2.7 {a file without node voltages fails} -body {
    bench::voltages "* Intermediate Transient Solution\n" start.ic held
} -returnCodes error -result {held: start.ic holds no node voltage}

test held-2.8 {the solution's nodesets replace the bench's own, continuation lines too, and a node that a source ties to ground takes none} -body {
    set deck "* bench\nV1 a 0 1\n.nodeset v(a)=1 v(b)=0.5\n+ v(c)=0.2\nR1 a b 1k\n.control\nop\n.endc\n.end\n"
    bench::started $deck {a 0.9 b 0.45} held
} -result "* bench\nV1 a 0 1\n\nR1 a b 1k\n.nodeset v(b)=0.45\n.control\nop\n.endc\n.end\n"

test held-2.9 {a bench without nodesets fails} -body {
    bench::started "* bench\nV1 a 0 1\n.control\nop\n.endc\n.end\n" {a 0.9} held
} -returnCodes error -result {held: the bench sets no nodeset to replace}

test held-2.10 {a deck without a control section fails at the start} -body {
    held::run "* bench\nV1 a 0 1\n.nodeset v(a)=1\n.end\n" [file join $runs no_control] held $schematic {INP 0.5}
} -returnCodes error -result {held: the bench has no control section}

# A deck of one source and an unbiased OTA whose control section prints a servo's figures and
# solves the held point.
proc servo_deck {converged written} {
    global schematic runs
    set header [corner_header [file join $runs header_tt.spice] tt]
    set deck "* bench\n.include \"$header\"\n.include \"$schematic\"\nV_DD vdd 0 1.8\nV_VF2 vf2 0 0.5\nR1 vf2 half 1k\nR5 half 0 1k\n"
    append deck "XDUT vf2 vf2 outp outn mid vf2 vf2 vdd 0 ota\nR2 outp 0 1k\nR3 outn 0 1k\nR4 mid 0 1k\n"
    append deck ".nodeset v(vf2)=0.5\n.control\nset num_threads=1\n"
    append deck "echo servo_converged = $converged\necho servo_iterations = 3\necho vf2 = 0.8\n"
    append deck "op\n"
    if {$written} {
        append deck "wrnodev balance.ic\n"
    }
    append deck "* HELD POINT\nop\nlet held = v(vf2)\necho held_vf2 = \$&held\n.endc\n.end\n"
    return $deck
}

test held-2.11 {the control section splits into the servo and the held point, less the thread count} -body {
    held::parts "* bench\n.control\nset num_threads=1\nlet a = 1\n* HELD POINT\nop\n.endc\n.end\n" held
} -result [list "\nlet a = 1\n" "op\n"]

test held-2.12 {a control section without its held point fails} -body {
    held::parts "* bench\n.control\nset num_threads=1\nop\n.endc\n.end\n" held
} -returnCodes error -result {held: the bench's control section has no held point after its servo}

test held-2.13 {the held point is solved at the servo's VF2 from the servo's last solution} -body {
    set values [bench::values [held::run [servo_deck 1 1] [file join $runs servo_balanced] held $schematic {INP 0.5}] held]
    list [dict get $values vf2] [dict get $values held_vf2] \
        [regexp {\.nodeset v\(half\)=0\.25} [ngspice::checked [file join $runs servo_balanced held deck.sp] held]]
} -result {0.8 0.8 1}

test held-2.14 {a servo that did not balance fails} -body {
    held::run [servo_deck 0 1] [file join $runs servo_unbalanced] held $schematic {INP 0.5}
} -returnCodes error -result {held: the servo on VF2 did not balance the followers in 3 steps}

test held-2.15 {a servo that wrote no solution fails} -body {
    held::run [servo_deck 1 0] [file join $runs servo_unwritten] held $schematic {INP 0.5}
} -returnCodes error -match glob -result {held: ngspice wrote no node voltages to */servo_unwritten/servo/balance.ic}

test held-2.16 {a node above VDD fails as a false operating point} -body {
    bench::voltages ".ic v(vdd) = 1.62\n.ic v(ibias) = 14.9606\n" start.ic held
} -returnCodes error -result {held: node ibias of start.ic sits at 14.9606 V, off the rails of 0 and 1.62 V}

test held-2.17 {a node below ground fails as a false operating point} -body {
    bench::voltages ".ic v(mid) = -0.2\n.ic v(vdd) = 1.8\n" start.ic held
} -returnCodes error -result {held: node mid of start.ic sits at -0.2 V, off the rails of 0 and 1.8 V}

test held-2.18 {node voltages without VDD fail} -body {
    bench::voltages ".ic v(mid) = 0.47\n" start.ic held
} -returnCodes error -result {held: start.ic holds no VDD}

test held-2.19 {a deck that does not include the OTA's netlist fails at the start} -body {
    held::run "* bench\nV1 a 0 1\n.nodeset v(a)=1\n.control\nop\n* HELD POINT\nop\n.endc\n.end\n" \
        [file join $runs no_include] held $schematic {INP 0.5}
} -returnCodes error -match glob -result {held: the deck does not include */ota.spice}

test held-2.23 {the held bench's start keeps its own nodesets of the Gm cell and takes hand sizing's of the OTA under XDUT} -body {
    set header [corner_header [file join $runs header_tt.spice] tt]
    set params [held::parameters $sizes_file $points_file tt 6e-13]
    set deck [held::deck "Held bench" $header $schematic $bench $params]
    set hand [ota::hand_nodes $sizes_file $points_file tt]
    set started [bench::begun $deck $schematic $schematic ota XDUT $hand held]
    set lines [split $started \n]
    lmap line [list {.nodeset v(vtune)={vtune_start}} {.nodeset v(xgm.vpg)={gate_start}} \
        {.nodeset v(xgm.drain101)={(drain1_start+drain2_start)/2}} ".nodeset v(xdut.foldp)=[dict get $hand FOLDP]" \
        ".nodeset v(otap)=[dict get $hand OUTP]" {.nodeset v(outp)={vref}}] {
        expr {[lsearch -exact $lines $line] >= 0}
    }
} -result {1 1 1 1 1 1}

test held-2.20 {the extracted OTA's pieces take the voltage of their net, inside the OTA or on its port} -body {
    set voltages [dict create vdd 1.8 in 0.47 top 0.9 xdut.tail 1.1]
    bench::mapped $voltages "* bench\nXDUT in top vdd 0 ota\n" [file join $cases held_extracted_ota.spice] ota XDUT held
} -result {xdut.tail__label0xt1 1.1 xdut.inp__label2xt3 0.47 xdut.tail__label0xt2 1.1}

test held-2.21 {an instance whose nodes do not match the ports fails} -body {
    bench::mapped {vdd 1.8} "* bench\nXDUT in top vdd ota\n" [file join $cases held_extracted_ota.spice] ota XDUT held
} -returnCodes error -match glob -result {held: XDUT has 3 nodes and ota of */held_extracted_ota.spice 4 ports}

test held-2.22 {a deck without the OTA's instance fails} -body {
    bench::mapped {vdd 1.8} "* bench\nXOTA in top vdd 0 ota\n" [file join $cases held_extracted_ota.spice] ota XDUT held
} -returnCodes error -result {held: the deck has no instance XDUT of ota}

# THE HELD BENCH AGAINST HAND FIGURES
# At tt the servo's balance equals 2*N*I_R/(f_clock*C1) with I_R = IREF and C1 of the drawn units, the
# M1 side above the M2 side; tau comes within 5 % of hand sizing's, which leaves out the OTA's
# bandwidth and the switch and wiring capacitance.
test held-3.1 {at tt the balance matches the hand value within 1 % and tau hand sizing's within 5 %} -body {
    set header [corner_header [file join $runs header_tt.spice] tt]
    set values [bench::values [held::measure $bench $points_file $sizes_file gm_cell tt $header $schematic \
        [file join $runs typical]] held]
    set sizes [sizes::read $sizes_file]
    set plan [sizes::read [file join $project sizing plan.tcl]]
    set c1 [expr {1e-15 * [dict get $values c1_ff]}]
    set hand [expr {1e3 * 2 * [dict get $plan target n] * [dict get $sizes bias ir] / (6.25e6 * $c1)}]
    set tau [expr {1e9 * [dict get [sizes::read $points_file] tt tau]}]
    puts [format "held-3.1: balance %.3f mV against %.3f mV by hand, tau %.2f ns against %.2f ns by hand, C1 %.1f fF" \
        [dict get $values balance_mv] $hand [dict get $values tau_held_ns] $tau [dict get $values c1_ff]]
    list [expr {abs([dict get $values balance_mv] / $hand - 1) < 0.01}] \
        [expr {abs([dict get $values tau_held_ns] / $tau - 1) < 0.05}]
} -result {1 1}

# BROKEN LOOPS
test held-4.1 {the loops' input devices move onto their probes, and the probes join the cell} -body {
    set channel [open [file join $cases loops_cell.spice] r]
    set text [read $channel]
    close $channel
    set broken [loops::broken $text gm_cell]
    list [llength [regexp -all -inline -line {^XMVA\[[01]\] TUNEA VCM_PROBE } $broken]] \
        [llength [regexp -all -inline -line {^XMCA\[0\] CMFBA VS_PROBE } $broken]] \
        [regexp -line {^XMCAB CMFBA VS TAILC} $broken] [regexp -line {^XMCB\[0\] CMFBB MID } $broken] \
        [regexp -line {^V_PROBE_VTUNE VCM_PROBE VCM dc 0 ac 0$} $broken] \
        [regexp -line {^I_PROBE_GM_CMFB 0 VS dc 0 ac 0$} $broken]
} -result {2 1 1 1 1 1}

test held-4.2 {an input device whose gate is not on its net fails} -body {
    loops::broken ".subckt gm_cell VS\nXMVA TUNEA FOLLOWER1 TAILV TAILV model\nXMCA CMFBA VS TAILC TAILC model\n.ends" gm_cell
} -returnCodes error -result {loops: XMVA has its gate on FOLLOWER1, not on VCM}

test held-4.3 {a cell without one loop's devices fails} -body {
    loops::broken ".subckt gm_cell VS\nXMVA TUNEA VCM TAILV TAILV model\n.ends" gm_cell
} -returnCodes error -result {loops: subcircuit gm_cell has no XMCA to break the gm_cmfb loop at}

# UNITS OF THE DRAWN GM CELL
# The schematic's bus widths against the sizes source.
test held-5.1 {the Gm cell's unit counts equal the sizes source's} -body {
    set channel [open [file join $project build netlist gm_cell.spice] r]
    set text [read $channel]
    close $channel
    set sizes [sizes::read $sizes_file]
    set found {}
    foreach {device group key} {XMS1 source units XMS2 source units XMS101 source m101_units XMB gm bias_units
        XMFS1 gm follower_sink_units XCCMFB gm cmfb_compensation_units XCTUNE gm tune_compensation_units XMCA gm cmfb_units
        XM1 triode units XMF1 follower units} {
        set count [llength [regexp -all -inline -line "^$device\\\[\[0-9\]+\\\] " $text]]
        lappend found [expr {$count == [dict get $sizes $group $key]}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

cleanupTests
