# Runs the loops bench at one corner and prints the phase margins of the VTUNE loop and of the Gm
# CMFB loop with REC low and high, as the command of sign-off's bench "loops":
# tclsh characterise/loops.tcl BENCH POINTS SIZES CELL
# The bench is the held bench. Each loop is broken in a copy of the Gm cell's netlist, where the gates
# of its amplifier's input devices move off the net they sense onto a probe, as test ota-6.1 does for
# the OTA's common-mode loop.
set here [file dirname [file normalize [info script]]]
source [file join $here held.tcl]

namespace eval loops {
    # loop name, the amplifier's input devices, the net they sense
    variable loops {
        vtune {XMVA} VCM
        gm_cmfb {XMCA} VS
    }
    variable figures {vtune_pm_deg gm_cmfb_pm_deg vtune_rec_pm_deg gm_cmfb_rec_pm_deg}
}

# BROKEN LOOPS
# The cell's netlist with the gates of each loop's input devices on NET_PROBE, and a series voltage
# probe from NET_PROBE to NET and a current probe into NET, both off.
proc loops::broken {text cell} {
    variable loops
    set lines [split $text \n]
    set inside 0
    set moved [dict create]
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            foreach {name devices net} $loops {
                lappend result "V_PROBE_[string toupper $name] ${net}_PROBE $net dc 0 ac 0" \
                    "I_PROBE_[string toupper $name] 0 $net dc 0 ac 0"
            }
            set inside 0
        } elseif {$inside} {
            foreach {name devices net} $loops {
                foreach device $devices {
                    if {![regexp {^([^[]+)(\[[0-9]+\])?$} [lindex $words 0] -> base] || $base ne $device} {
                        continue
                    }
                    if {[lindex $words 2] ne $net} {
                        error "loops: [lindex $words 0] has its gate on [lindex $words 2], not on $net"
                    }
                    set line [join [lreplace $words 2 2 ${net}_PROBE] " "]
                    dict incr moved $name
                }
            }
        }
        lappend result $line
    }
    foreach {name devices net} $loops {
        if {![dict exists $moved $name]} {
            error "loops: subcircuit $cell has no [join $devices {, }] to break the $name loop at"
        }
    }
    return [join $result \n]
}

# PROBES
# Control lines that run the voltage and the current probe of each loop in turn and measure the loop
# gain's crossover and phase there, with Middlebrook's combination of the two runs. suffix names the
# REC state.
proc loops::probes {suffix} {
    variable loops
    set text ""
    foreach {name devices net} $loops {
        set probe [string tolower $name]
        set source "v.xgm.v_probe_$probe"
        set current "i.xgm.i_probe_$probe"
        set driver "v([string tolower $net])"
        append text "alter $source acmag = 1\nac dec 20 1e3 1e9\nset probe_plot = \$curplot\nalter $source acmag = 0\n"
        append text "alter $current acmag = 1\nac dec 20 1e3 1e9\nalter $current acmag = 0\n"
        append text "let returned = -{\$probe_plot}.$driver/{\$probe_plot}.v(xgm.[string tolower $net]_probe)\n"
        append text "let injected = ${source}#branch\nlet shunt = -(1+injected)/injected\n"
        append text "let loop = (returned*shunt-1)/(returned+shunt+2)\nlet loop_db = db(loop)\nlet loop_phase = 180*cph(loop)/pi\n"
        append text "meas ac low_db find loop_db at=1e3\nmeas ac crossing_phase find loop_phase when loop_db=0\n"
        append text "let margin = 180+crossing_phase\necho ${name}${suffix}_low_db = \$&low_db\necho ${name}${suffix}_pm_deg = \$&margin\n"
    }
    return $text
}

# DECK
# The held deck with the broken Gm cell in place of the cell and the probes after its operating point,
# first with the recovery gates parked on VREF and then tied to VTUNE.
proc loops::deck {deck cell netlist folder} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set broken [file join $folder $cell.broken.spice]
    ngspice::write $broken [loops::broken $text $cell]
    set deck [bench::replaced $deck $netlist $broken loops]
    set stop [string last "\n.endc" $deck]
    if {$stop < 0} {
        error "loops: the bench has no control section"
    }
    set probes "[loops::probes {}]alter r_park = 1e12\nalter r_tie = 1\n[loops::probes _rec]"
    return "[string range $deck 0 $stop]$probes[string range $deck [expr {$stop + 1}] end]"
}

# ONE RUN
# A loop whose gain at 1 kHz is under 20 dB has no crossover worth its name, and fails. The figures
# end with the start's largest share of a window, start_window_pct.
proc loops::measure {bench points_path sizes_path cell corner header netlist folder} {
    variable figures
    set c1 [held::capacitance $header $sizes_path [file join $folder capacitance]]
    set params [held::parameters $sizes_path $points_path $corner $c1]
    set deck [held::deck "Loops bench" $header $netlist $bench $params]
    file mkdir $folder
    set deck [loops::deck $deck $cell [file join $held::root build netlist $cell.spice] $folder]
    set hand [ota::hand_nodes $sizes_path $points_path $corner]
    set values [bench::values [held::run $deck $folder loops $netlist $hand] loops]
    foreach figure $figures {
        set low [regsub {_pm_deg$} $figure _low_db]
        if {[dict get [bench::require $values $low loops] $low] < 20} {
            error "loops: $figure has [format %.1f [dict get $values $low]] dB of loop gain at 1 kHz"
        }
    }
    return [bench::lines [bench::require $values [concat $figures start_window_pct] loops]]
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main loops {tclsh characterise/loops.tcl BENCH POINTS SIZES CELL} loops::measure
}
