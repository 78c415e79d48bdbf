#!/usr/bin/env tclsh
# Reads the monitor bench's waveform table and prints code_errors, recovery_errors and wake_ns.
# usage: tclsh benches/monitor_check.tcl ?table?   (default $SIGNOFF_DIR/monitor.txt)
# thresholds are (40 + k) / 48 of the VREF pin, averaged over each cycle

namespace eval monitor {
    # cycle timing after clk rises, ns
    variable strobe 0.10
    variable valid 0.80
    # a code must be right from this long after enable (the specification's wake-up limit)
    variable wake_limit 40.0
    # rail closer than this to a threshold cannot be judged
    variable guard 2.5e-3
    # an overdrive of at least this much counts as large, and the next decision within this much as small
    variable large 0.120
    variable small 0.010
}

proc monitor::fail {message} {
    puts stderr "monitor_check: $message"
    exit 1
}

proc monitor::read_table {path} {
    if {![file readable $path]} {
        fail "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    set wanted {time v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vref)}
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "column $name missing from $path"
        }
        lappend columns $index
    }

    set rows {}
    set previous -1e99
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            fail "row of [llength $line] fields, header has [llength $header]: $line"
        }
        set row {}
        foreach index $columns {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                fail "not a number: $value"
            }
            lappend row $value
        }
        if {[lindex $row 0] <= $previous} {
            fail "time does not increase at [lindex $row 0]"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "no data rows in $path"
    }
    return $rows
}

# times where column crosses level upwards, linearly interpolated
proc monitor::rising {rows column level} {
    set edges {}
    set last {}
    foreach row $rows {
        set value [lindex $row $column]
        if {$last ne {} && [lindex $last $column] < $level && $value >= $level} {
            set t0 [lindex $last 0]
            set v0 [lindex $last $column]
            set t1 [lindex $row 0]
            lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($value - $v0)}]
        }
        set last $row
    }
    return $edges
}

proc monitor::value_at {rows column time} {
    set last {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$last eq {}} {
                return [lindex $row $column]
            }
            set t0 [lindex $last 0]
            set t1 [lindex $row 0]
            set v0 [lindex $last $column]
            set v1 [lindex $row $column]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set last $row
    }
    fail "time [format %.3f [expr {$time * 1e9}]] ns lies beyond the table"
}

proc monitor::mean {rows column from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time < $to} {
            set sum [expr {$sum + [lindex $row $column]}]
            incr count
        }
    }
    if {$count == 0} {
        fail "no sample between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    return [expr {$sum / $count}]
}

proc monitor::check {rows} {
    variable strobe
    variable valid
    variable wake_limit
    variable guard
    variable large
    variable small

    set high 0.0
    foreach row $rows {
        set high [expr {max($high, [lindex $row 1])}]
    }
    set level [expr {$high / 2.0}]
    set clocks [rising $rows 1 $level]
    set enables [rising $rows 2 $level]
    if {[llength $enables] != 1} {
        fail "expected one enable edge, found [llength $enables]"
    }
    set enable [lindex $enables 0]
    set end [lindex $rows end 0]

    # one cycle per clock edge after enable whose whole window lies in the table
    set cycles {}
    for {set n 0} {$n < [llength $clocks] - 1} {incr n} {
        set start [lindex $clocks $n]
        set next [lindex $clocks [expr {$n + 1}]]
        if {$start < $enable || $next + $strobe * 1e-9 > $end} {
            continue
        }
        set rail [value_at $rows 3 [expr {$start + $strobe * 1e-9}]]
        set vref [mean $rows 11 $start $next]
        set thresholds {}
        for {set k 1} {$k <= 7} {incr k} {
            lappend thresholds [expr {$vref * (40 + $k) / 48.0}]
        }
        set margins {}
        set expected {}
        foreach threshold $thresholds {
            set margin [expr {$rail - $threshold}]
            if {abs($margin) < $guard} {
                fail "rail [format %.4f $rail] V within [expr {$guard * 1e3}] mV of a threshold at [format %.3f [expr {$start * 1e9}]] ns"
            }
            lappend margins $margin
            lappend expected [expr {$margin > 0}]
        }
        lappend cycles [list $start $next $rail $margins $expected]
    }
    if {[llength $cycles] == 0} {
        fail "no whole cycle after enable"
    }

    # every sample of every code over the cycle
    # while the latch resolves, a bit may still show the value it had before the strobe
    set results {}
    foreach cycle $cycles {
        lassign $cycle start next rail margins expected
        set from [expr {$start + $strobe * 1e-9}]
        set settled [expr {$start + $valid * 1e-9}]
        set to [expr {$next + $strobe * 1e-9}]
        set wrong {0 0 0 0 0 0 0}
        set shown {}
        set previous {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $from} {
                set previous $row
                continue
            }
            if {$time >= $to} {
                break
            }
            for {set k 0} {$k < 7} {incr k} {
                set bit [expr {[lindex $row [expr {$k + 4}]] > $level}]
                set new [lindex $expected $k]
                if {$time >= $settled} {
                    set ok [expr {$bit == $new}]
                } else {
                    set before $new
                    if {$previous ne {}} {
                        set before [expr {[lindex $previous [expr {$k + 4}]] > $level}]
                    }
                    set ok [expr {$bit == $new || $bit == $before}]
                }
                if {!$ok} {
                    lset wrong $k 1
                }
            }
            set shown $row
        }
        set code ""
        for {set k 6} {$k >= 0} {incr k -1} {
            append code [expr {[lindex $shown [expr {$k + 4}]] > $level}]
        }
        lappend results [list $start $rail $code $expected $wrong]
    }

    # wake-up: enable to the first correct code with every later code correct
    set first -1
    for {set n [expr {[llength $results] - 1}]} {$n >= 0} {incr n -1} {
        if {[tcl::mathop::+ {*}[lindex $results $n 4]] > 0} {
            break
        }
        set first $n
    }

    set code_errors 0
    set recovery_errors 0
    set recovery_cases 0
    set last_margins {}
    foreach result $results cycle $cycles {
        lassign $result start rail code expected wrong
        set margins [lindex $cycle 3]
        set bad [expr {[tcl::mathop::+ {*}$wrong] > 0}]
        if {$bad && $start + $strobe * 1e-9 >= $enable + $wake_limit * 1e-9} {
            incr code_errors
        }
        if {$last_margins ne {}} {
            for {set k 0} {$k < 7} {incr k} {
                set now [lindex $margins $k]
                set before [lindex $last_margins $k]
                if {abs($now) <= $small && abs($before) >= $large && $now * $before < 0} {
                    incr recovery_cases
                    incr recovery_errors [lindex $wrong $k]
                }
            }
        }
        set last_margins $margins
        set want ""
        for {set k 6} {$k >= 0} {incr k -1} {
            append want [lindex $expected $k]
        }
        puts [format "cycle at %8.3f ns  rail %.4f V  code %s  expected %s  %s" \
            [expr {$start * 1e9}] $rail $code $want [expr {$bad ? "WRONG" : "ok"}]]
    }
    if {$recovery_cases == 0} {
        fail "the sequence holds no overdrive recovery case"
    }

    if {$first < 0} {
        puts "no correct code held to the end of the run: wake_ns is the span from enable to the end"
        set wake [expr {($end - $enable) * 1e9}]
    } else {
        set wake [expr {([lindex $results $first 0] + $valid * 1e-9 - $enable) * 1e9}]
    }
    puts "cycles_checked = [llength $results]"
    puts "recovery_cases = $recovery_cases"
    puts "code_errors = $code_errors"
    puts "recovery_errors = $recovery_errors"
    puts [format "wake_ns = %.3f" $wake]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 0} {
        set table [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set table [file join $env(SIGNOFF_DIR) monitor.txt]
    } else {
        monitor::fail "no table given and SIGNOFF_DIR is not set"
    }
    monitor::check [monitor::read_table $table]
}
