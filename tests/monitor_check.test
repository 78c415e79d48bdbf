package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set checker [file join $root benches monitor_check.tcl]
set work [makeDirectory monitor_check]

# synthetic bench table: 5 ns clock rising at 0.025 + n x 5 ns, enable at 21 ns, one rail level per cycle
# stepped 3.0 ns after clk rises; codes follow the rail decided at each strobe after a given delay
proc table {name rails args} {
    global work
    array set option {delay 0.5 enable 21.0 wrong {} header {} garble {} step 0.05 vref 1.2}
    array set option $args
    set vdd 1.2
    set thresholds {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend thresholds [expr {$option(vref) * (40 + $k) / 48.0}]
    }
    set cycles [llength $rails]
    set end [expr {5.0 * $cycles + 0.5}]
    set path [file join $work $name]
    set channel [open $path w]
    if {$option(header) ne {}} {
        puts $channel $option(header)
    } else {
        puts $channel "time v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vref)"
    }
    set count [expr {int(round($end / $option(step)))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $option(step)}]
        set phase [expr {fmod($t - 0.025 + 50.0, 5.0)}]
        set clk [expr {$phase < 2.5 && $t >= 0.025 ? $vdd : 0.0}]
        set en [expr {$vdd * min(1.0, max(0.0, ($t - $option(enable) + 0.05) / 0.1))}]
        # rail level of cycle n holds from 3.0 ns after clk edge n - 1
        set n [expr {int(floor(($t - 3.025) / 5.0)) + 1}]
        set n [expr {max(0, min($n, $cycles - 1))}]
        set rail [lindex $rails $n]
        # code: decided at the strobe of edge m (0.125 + 5m) on the rail of cycle m
        set m [expr {int(floor(($t - 0.125 - $option(delay)) / 5.0))}]
        set row [list [format %.4e [expr {$t * 1e-9}]] $clk $en $rail]
        for {set k 0} {$k < 7} {incr k} {
            set bit 0
            if {$m >= 1 && 5.0 * $m + 0.025 >= $option(enable)} {
                set decided [lindex $rails [expr {min($m, $cycles - 1)}]]
                set bit [expr {$decided > [lindex $thresholds $k]}]
                if {[lsearch -exact $option(wrong) "$m,[expr {$k + 1}]"] >= 0} {
                    set bit [expr {!$bit}]
                }
            }
            lappend row [expr {$bit ? $vdd : 0.0}]
        }
        lappend row $option(vref)
        if {$option(garble) ne {} && abs($t - 100.0) < 1e-6} {
            set row [lreplace $row 3 3 $option(garble)]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc run_checker {path} {
    global checker
    set status [catch {exec tclsh $checker $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output - value]} {
        return missing
    }
    return $value
}

# a wake-up at 1.105 V, then each threshold from below and above, then 155 mV overdrive pairs
set wake {1.105 1.105 1.105 1.105 1.105 1.105 1.105 1.105 1.105 1.105}
set sweep {1.020 1.030 1.045 1.055 1.070 1.080 1.095 1.105 1.120 1.130 1.145 1.155 1.170 1.180}
set pairs {1.020 1.180 1.020 1.180 1.255 1.095 0.950 1.105}
set rails [concat $wake $sweep $pairs 1.105]

test clean-sequence {a correct circuit gives no error and the known wake-up time} -body {
    lassign [run_checker [table clean.txt $rails]] status output
    list $status [figure $output code_errors] [figure $output recovery_errors] [figure $output wake_ns] \
        [figure $output recovery_cases]
} -result {0 0 0 4.825 6}

# first code after enable: edge 5 at 25.025 ns, valid at 25.825 ns
test slow-wake {codes wrong for the first three cycles move wake-up by exactly three clocks} -body {
    lassign [run_checker [table slow.txt $rails wrong {5,1 6,2 7,3}]] status output
    list $status [figure $output code_errors] [figure $output wake_ns]
} -result {0 0 19.825}

test late-code {a code that settles after 0.8 ns is wrong in every cycle where it changes} -body {
    lassign [run_checker [table late.txt $rails delay 0.9]] status output
    expr {$status == 0 && [figure $output code_errors] > 10}
} -result 1

test recovery-miss {a wrong decision after a large overdrive counts as a recovery error and a code error} -body {
    # edge 25 decides 1.180 V after 1.020 V: comparator 7
    lassign [run_checker [table recovery.txt $rails wrong {25,7}]] status output
    list $status [figure $output recovery_errors] [figure $output code_errors]
} -result {0 1 1}

test error-order {wrong cycles early and late are both counted, and the late one sets wake-up} -body {
    lassign [run_checker [table early.txt $rails wrong {18,3}]] status early
    lassign [run_checker [table late2.txt $rails wrong {30,3}]] status late
    list [figure $early code_errors] [figure $late code_errors] \
        [expr {[figure $late wake_ns] > [figure $early wake_ns]}]
} -result {1 1 1}

test swapped-sign {codes inverted against the rail are all wrong} -body {
    set all {}
    for {set m 1} {$m <= 33} {incr m} {
        for {set k 1} {$k <= 7} {incr k} {
            lappend all $m,$k
        }
    }
    lassign [run_checker [table inverted.txt $rails wrong $all]] status output
    list $status [figure $output wake_ns] [expr {[figure $output code_errors] >= 20}]
} -result {0 144.500 1}

test missing-file {a missing table fails} -body {
    lindex [run_checker [file join $work none.txt]] 0
} -result 1

test missing-column {a table without a code column fails} -body {
    set path [table nocode.txt $rails header "time v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(codeX) v(vref)"]
    lindex [run_checker $path] 0
} -result 1

test garbled-value {a value that is not a number fails} -body {
    lindex [run_checker [table garbled.txt $rails garble 1.1x5]] 0
} -result 1

test ambiguous-rail {a rail within 2.5 mV of a threshold cannot be judged and fails} -body {
    lindex [run_checker [table ambiguous.txt [concat $wake 1.101 $pairs 1.105]]] 0
} -result 1

test no-recovery-case {a sequence without an overdrive recovery case fails} -body {
    lindex [run_checker [table norecovery.txt [concat $wake $sweep]]] 0
} -result 1

test low-reference {thresholds follow the VREF pin: a 1 % low reference moves comparator 4 below 1.095 V} -body {
    # 0.99 x 1.100 V = 1.089 V, so 1.095 V reads 0001111 where it read 0000111
    set path [table lowref.txt [concat $wake 1.095 1.245 1.084 1.105] vref 1.188]
    lassign [run_checker $path] status output
    list $status [regexp {rail 1.0950 V  code 0001111  expected 0001111  ok} $output]
} -result {0 1}

test missing-reference {a table without the VREF pin fails} -body {
    set path [table noref.txt $rails header "time v(clk) v(en) v(rail) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)"]
    lindex [run_checker $path] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
