#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build devices]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK_ROOT) $pdk

# corner, process section, temperature
set corners {
    tt      mos_tt 27
    ss_cold mos_ss 0
    ff_hot  mos_ff 105
}
set seeds 100

file mkdir [file join $work init]
set init [open [file join $work init .spiceinit] w]
puts $init "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
}
close $init
set env(SPICE_USERINIT_DIR) [file join $work init]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# run one deck, return its measures as a name value list, or raise an error
proc simulate {deck text} {
    write_text $deck $text
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "ngspice failed on $deck, see $log"
    }
    set output [read_text $log]
    if {[regexp -line {^.*(failed|[Ee]rror).*$} $output line]} {
        error "$deck: [string trim $line]"
    }
    set expected [regexp -all -line {^\.meas} $text]
    set results {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $output] {
        lappend results $name $value
    }
    if {[llength $results] != 2 * $expected} {
        error "$deck: [expr {[llength $results] / 2}] of $expected measures printed"
    }
    return $results
}

set failures 0
foreach source [lsort [glob -directory [file join $root benches devices] *.sp]] {
    set name [file rootname [file tail $source]]
    set text [read_text $source]

    # a deck with a seed option is a mismatch deck, run at tt with fixed seeds
    if {[regexp -line {^\.option seed=\d+} $text]} {
        file mkdir [file join $work tt]
        array unset samples
        if {[catch {
            for {set seed 1} {$seed <= $seeds} {incr seed} {
                regsub -line {^\.option seed=\d+} $text ".option seed=$seed" deck
                foreach {measure value} [simulate [file join $work tt $name.$seed.sp] $deck] {
                    lappend samples($measure) $value
                }
            }
        } message]} {
            puts stderr $message
            incr failures
            continue
        }
        array unset fit
        foreach measure [lsort [array names samples]] {
            set values $samples($measure)
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            set sum 0.0
            foreach value $values {
                set sum [expr {$sum + ($value - $mean) ** 2}]
            }
            set sigma [expr {sqrt($sum / ([llength $values] - 1))}]
            puts [format "%-10s %-8s %-22s = %.4g  sigma = %.4g  (%d seeds)" \
                $name tt $measure $mean $sigma [llength $values]]

            # sigma = A_VT / sqrt(W L), least squares through the origin
            if {[regexp {^(\w+?)_w([0-9p]+)_l([0-9p]+)$} $measure - device width length]} {
                set area [expr {[string map {p .} $width] * [string map {p .} $length]}]
                set x [expr {1.0 / sqrt($area)}]
                lappend fit($device) $x [expr {$sigma * 1e3}]
            }
        }
        foreach device [lsort [array names fit]] {
            set sxy 0.0
            set sxx 0.0
            foreach {x y} $fit($device) {
                set sxy [expr {$sxy + $x * $y}]
                set sxx [expr {$sxx + $x * $x}]
            }
            puts [format "%-10s %-8s %-22s = %.3g" $name tt ${device}_avt_mv_um [expr {$sxy / $sxx}]]
        }
        continue
    }

    foreach {corner section temp} $corners {
        file mkdir [file join $work $corner]
        set deck $text
        set count [regsub -line {^(\.lib \S+cornerMOSlv\.lib) mos_tt$} $deck "\\1 $section" deck]
        incr count [regsub -line {^\.temp 27$} $deck ".temp $temp" deck]
        if {$count != 2} {
            puts stderr "$source: no .lib mos_tt or .temp 27 line to set the corner"
            incr failures
            break
        }
        if {[catch {simulate [file join $work $corner $name.sp] $deck} results]} {
            puts stderr $results
            incr failures
            continue
        }
        foreach {measure value} $results {
            puts [format "%-10s %-8s %-22s = %s" $name $corner $measure $value]
        }
    }
}

if {$failures} {
    puts stderr "$failures device runs failed"
    exit 1
}
