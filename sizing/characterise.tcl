# Runs the device tables of one corner in its own folder and marks it done.
# tclsh sizing/characterise.tcl CORNER LIMITS PLAN FOLDER
# LIMITS is the limits file or a configuration that includes it, with paths from the project's root.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib sizes.tcl]
source [file join $here limits.tcl]
source [file join $here tables.tcl]
source [file join $here deck.tcl]

proc characterise {name limits plan_path folder} {
    lassign $limits kit corners
    set corner [sizing::corner $corners $name]
    set plan [sizes::read $plan_path]
    set deck [sizing::deck $kit $corner $plan]

    file mkdir $folder
    foreach output {gate.txt source.txt ota.txt ota_values.txt mirror.txt mim.txt deck.sp ngspice.log done} {
        file delete [file join $folder $output]
    }
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set status [catch {exec ngspice -b deck.sp >& ngspice.log} message]
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "sizing: $name: ngspice did not run: $message"
    }
    set channel [open [file join $folder ngspice.log] r]
    set log [read $channel]
    close $channel
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        error "sizing: $name: ngspice failed, see [file join $folder ngspice.log]"
    }
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $log line]} {
        error "sizing: $name: ngspice reported '$line'"
    }
    foreach output {gate.txt source.txt ota.txt ota_values.txt mirror.txt mim.txt} {
        if {![file size [file join $folder $output]]} {
            error "sizing: $name: ngspice wrote no $output"
        }
    }
    close [open [file join $folder done] w]
}

# The corner names alone, for make.
if {[llength $argv] == 2 && [lindex $argv 0] eq "--names"} {
    if {[catch {sizing::corners [lindex $argv 1]} result]} {
        puts stderr $result
        exit 1
    }
    puts [lmap corner [lindex $result 1] {dict get $corner name}]
    exit 0
}
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh sizing/characterise.tcl CORNER LIMITS PLAN FOLDER"
    puts stderr "       tclsh sizing/characterise.tcl --names LIMITS"
    exit 2
}
lassign $argv name limits_path plan_path folder
set folder [file normalize $folder]
set plan_path [file normalize $plan_path]
if {[catch {sizing::corners $limits_path} limits]} {
    puts stderr $limits
    exit 1
}
file mkdir $folder
cd $folder
if {[catch {characterise $name $limits $plan_path $folder} message]} {
    puts stderr $message
    exit 1
}
