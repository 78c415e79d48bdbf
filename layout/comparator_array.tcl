# seven-slice comparator array, drawn from nothing in Magic
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator_array.tcl

# device sizes, one line a device as in the schematic: block, device, type, w, l, fingers
set sizes {
    sampler XM1  pmos 4    0.18 1
    sampler XM2  pmos 4    0.18 1
    sampler XM3  pmos 4    0.18 1
    sampler XC1  cmim 11.5 11.5 1
    sampler XC2  cmim 11.5 11.5 1
    sampler XM5  nmos 5    0.5  1
    sampler XM6  nmos 5    0.5  1
    sampler XM7  nmos 5    0.5  1
    preamp  XM1  nmos 24   0.5  6
    preamp  XM2  nmos 24   0.5  6
    preamp  XM3  nmos 4    0.13 1
    preamp  XM4  nmos 6.4  0.5  2
    preamp  XM5  pmos 8    0.5  2
    preamp  XM6  pmos 8    0.5  2
    preamp  XM7  pmos 5.6  0.5  2
    preamp  XM8  pmos 5.6  0.5  2
    preamp  XM9  nmos 1    0.13 1
    preamp  XM10 pmos 8    0.13 2
    latch   XM1  nmos 0.5  0.13 1
    latch   XM2  pmos 1    0.13 1
    latch   XM3  nmos 0.4  0.13 1
    latch   XM4  nmos 4    0.35 4
    latch   XM5  nmos 4    0.35 4
    latch   XM6  pmos 0.22 0.13 1
    latch   XM7  pmos 0.22 0.13 1
    latch   XM8  pmos 2    0.13 2
    latch   XM9  pmos 2    0.13 2
    latch   XM10 pmos 1.5  0.13 1
    latch   XM11 pmos 1.5  0.13 1
    latch   XM12 nmos 0.4  0.35 1
    latch   XM13 nmos 0.4  0.35 1
    latch   XM14 nmos 0.7  0.13 1
    latch   XM15 nmos 0.7  0.13 1
    latch   XM16 pmos 0.22 0.13 1
    latch   XM17 pmos 0.22 0.13 1
    latch   XM18 nmos 0.8  0.13 1
    latch   XM19 nmos 0.8  0.13 1
    latch   XM20 pmos 0.22 0.13 1
    latch   XM21 pmos 0.22 0.13 1
    latch   XM22 nmos 0.8  0.13 1
    latch   XM23 nmos 0.8  0.13 1
    latch   XM24 pmos 2    0.13 2
    latch   XM25 nmos 0.8  0.13 1
    latch   XM26 pmos 2    0.13 2
    latch   XM27 nmos 0.8  0.13 1
    latch   XM28 nmos 0.8  0.13 1
    latch   XM29 pmos 0.3  0.13 1
    latch   XM30 nmos 0.3  0.13 1
    latch   XM31 pmos 0.3  0.13 1
    latch   XM32 nmos 0.3  0.13 1
    latch   XM33 pmos 0.5  0.13 1
    latch   XM34 nmos 0.3  0.13 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "$root/build/layout"}]
set netlists [expr {[info exists env(LAYOUT_NETLISTS)] ? $env(LAYOUT_NETLISTS) : "$root/build/netlist"}]

# sizes against the schematic netlists
proc netlist_sizes {path} {
    set found {}
    set text [string map {"\n+" " "} [read [set file [open $path]]]]
    close $file
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s.*\s(sg13_lv_[np]mos|cap_cmim)\s(.*)$} $line -> name model values]} continue
        set size [dict create ng 1]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $values] {
            dict set size $key [string map {u e-6} $value]
        }
        dict set found X$name [list [expr {[dict get $size w] * 1e6}] [expr {[dict get $size l] * 1e6}] \
            [expr {round([dict get $size ng])}]]
    }
    return $found
}

foreach block {sampler preamp latch} {
    set drawn [netlist_sizes [file join $netlists $block.spice]]
    foreach {cell name type w l fingers} $sizes {
        if {$cell ne $block} continue
        if {![dict exists $drawn $name]} {error "$block $name is not in the schematic"}
        lassign [dict get $drawn $name] sw sl sf
        if {abs($sw - $w) > 1e-4 || abs($sl - $l) > 1e-4 || $sf != $fingers} {
            error "$block $name is $sw/$sl ng=$sf in the schematic and $w/$l ng=$fingers here"
        }
        dict unset drawn $name
    }
    if {[dict size $drawn]} {error "$block devices not drawn: [dict keys $drawn]"}
}

proc size {block name} {
    foreach {cell device type w l fingers} $::sizes {
        if {$cell eq $block && $device eq $name} {return [list $w $l $fingers]}
    }
    error "no size for $block $name"
}

# geometry helpers, in um
proc snap {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pad {layer x y along across} {
    set half [expr {$across / 2.0}]
    if {$along eq "h"} {
        rect $layer [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    }
}

# a cut from metal n to metal n+1; the end caps of each metal run along its wire
proc via {n x y {lower ""} {upper ""}} {
    set along {1 v 2 h 3 v 4 h 5 h}
    if {$lower eq ""} {set lower [dict get $along $n]}
    if {$upper eq ""} {set upper [dict get $along [expr {$n + 1}]]}
    pad m$n $x $y $lower [expr {$n == 1 ? 0.21 : 0.2}]
    pad m[expr {$n + 1}] $x $y $upper 0.2
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked cuts; the metals between them and the top one get pads of minimum area
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
    for {set n [expr {$from + 1}]} {$n <= $to} {incr n} {pad m$n $x $y v 0.3; vwire m$n $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3}
}

# supply rails on metal1 with their substrate or well ties
proc rail {y x1 x2} {hwire m1 $y $x1 $x2 0.3}

proc ptap {y x1 x2} {
    rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

proc ntap {y x1 x2} {
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

# one row of fingers from the kit's generator, with its diffusion centred on (x, y);
# pads says where the gate contacts are: top, bottom or both
proc mos {type w l nf x y {pads top}} {
    global generated
    set top [expr {$pads in {top both}}]
    set bottom [expr {$pads in {bottom both}}]
    set key [list $type $w $l $nf $top $bottom]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
            topc $top botc $bottom viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    # the generator centres the bounding box, gate contacts included
    set shift [expr {(($top ? 0.37 : 0.18) - ($bottom ? 0.37 : 0.18)) / 2.0}]
    getcell $generated($key) child 0 0 parent [snap $x] [snap [expr {$y + $shift}]]
    set pitch [expr {$l + 0.38}]
    set columns {}
    set gates {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf / 2.0) * $pitch}]
        if {$j < $nf} {lappend gates [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]}
    }
    return [dict create x $x y $y w $w l $l nf $nf columns $columns gates $gates \
        top [expr {$y + $w / 2.0 + 0.22}] bottom [expr {$y - $w / 2.0 - 0.22}] \
        reach [expr {$w / 2.0 - 0.07}]]
}

# source or drain column j onto an M2 track at height t, lengthening its stripe when t lies outside it
proc sd {row j t} {
    set x [lindex [dict get $row columns] $j]
    set y [dict get $row y]
    set reach [dict get $row reach]
    if {$t > $y + $reach - 0.145} {
        vwire m1 $x $y [expr {$t + 0.15}] 0.26
    } elseif {$t < $y - $reach + 0.145} {
        vwire m1 $x $y [expr {$t - 0.15}] 0.26
    }
    via 1 $x $t v h
    return $x
}

# a stripe lengthened on M1 to a rail at height t
proc sdrail {row j t} {
    vwire m1 [lindex [dict get $row columns] $j] [dict get $row y] $t 0.26
}

# gate k onto an M2 track at height t, through an M1 stub when t is off its pad
proc gate {row k side t} {
    set x [lindex [dict get $row gates] $k]
    set p [dict get $row $side]
    if {abs($t - $p) > 0.001} {
        vwire m1 $x $p $t 0.26
    } else {
        # a lone pad is short of the minimum area, so it grows away from the device
        set out [expr {$side eq "top" ? 0.2 : -0.2}]
        rect m1 [expr {$x - 0.15}] [expr {$t - 0.105 * ($out > 0 ? 1 : -1)}] [expr {$x + 0.15}] [expr {$t + $out}]
    }
    via 1 $x $t h h
    return $x
}

# an unused gate pad, grown to the minimum area
proc padfill {row k side} {
    set x [lindex [dict get $row gates] $k]
    set p [dict get $row $side]
    set out [expr {$side eq "top" ? 0.2 : -0.2}]
    rect m1 [expr {$x - 0.15}] [expr {$p - 0.08 * ($out > 0 ? 1 : -1)}] [expr {$x + 0.15}] [expr {$p + $out}]
}

# a shorted dummy gate tied on M1 to its outer column, through the pad on the given side
proc dummy {row k j side} {
    set xg [lindex [dict get $row gates] $k]
    set xc [lindex [dict get $row columns] $j]
    set y [dict get $row y]
    set reach [dict get $row reach]
    set p [dict get $row $side]
    set half [expr {max([dict get $row l] - 0.04, 0.26) / 2.0}]
    if {$side eq "top"} {
        vwire m1 $xc [expr {$y + $reach - 0.3}] [expr {$p + 0.08}] 0.26
    } else {
        vwire m1 $xc [expr {$y - $reach + 0.3}] [expr {$p - 0.08}] 0.26
    }
    hwire m1 $p [expr {min($xc - 0.13, $xg - $half)}] [expr {max($xc + 0.13, $xg + $half)}] 0.16
}

proc track {t xs {layer m2}} {
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    if {$right - $left < 0.75} {
        set middle [expr {($left + $right) / 2.0}]
        set left [expr {$middle - 0.375}]
        set right [expr {$middle + 0.375}]
    }
    hwire $layer $t $left $right
}

proc tag {text layer x y} {
    box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $text c $layer
}

# floor plan, in um: slice pitch, its centre, supply straps at its edges
set pitch 26.6
set centre [expr {$pitch / 2.0}]
set strap_avss 0.3
set strap_avdd [expr {$pitch - 0.3}]

# slice-level lines that cross the preamps, as x positions: the first preamp's inputs and outputs,
# then the second's outputs; the second takes the first's outputs straight up
set lines [dict create xn 6.65 xp 19.95 p1n 11.7 p1p 14.9 p2n 10.1 p2p 16.5]

# preamp: tail row, interdigitated pair, loads; inputs and outputs are left to the slice
set preamp_height 17.1

proc preamp {} {
    global pitch centre strap_avss strap_avdd lines preamp_height contacts
    set high $preamp_height
    set outn [list [dict get $lines p1n] [dict get $lines p2n]]
    set outp [list [dict get $lines p1p] [dict get $lines p2p]]

    # supplies
    rail 0.5 0 $pitch
    ptap 0.5 0.3 [expr {$pitch - 0.3}]
    rail [expr {$high - 0.7}] 0 $pitch
    ntap [expr {$high - 0.7}] 0.35 [expr {$pitch - 0.35}]
    stack 1 3 $strap_avss 0.5
    stack 1 3 $strap_avdd [expr {$high - 0.7}]
    vwire m3 $strap_avss 0 $high
    vwire m3 $strap_avdd 0 $high

    # tail, power-down switch and output reset, tops aligned
    set edge 5.3
    lassign [size preamp XM4] w l n
    set tail [mos nmos [expr {$w / $n}] $l $n 3.0 [expr {$edge - $w / $n / 2.0}]]
    lassign [size preamp XM3] w l
    set switch [mos nmos $w $l 1 4.9 [expr {$edge - $w / 2.0}]]
    lassign [size preamp XM9] w l
    set reset_n [mos nmos $w $l 1 $centre [expr {$edge - $w / 2.0}]]
    for {set j 0} {$j <= [dict get $tail nf]} {incr j 2} {sdrail $tail $j 0.5}
    track 4.3 [list [sd $tail 1 4.3] [sd $switch 0 4.3]]
    track 3.3 [list [sd $switch 1 3.3] 5.6]
    set pad [dict get $tail top]
    set gates {}
    for {set k 0} {$k < [dict get $tail nf]} {incr k} {lappend gates [gate $tail $k top $pad]}
    track $pad $gates
    track $pad [list [expr {[gate $switch 0 top $pad] - 0.25}] [expr {[dict get $switch x] + 0.25}]]
    track $pad [list [expr {[gate $reset_n 0 top $pad] - 0.25}] [expr {[dict get $reset_n x] + 0.25}]]
    set level [dict get $reset_n y]
    track $level [list [sd $reset_n 0 $level] {*}$outn]
    track $level [list [sd $reset_n 1 $level] {*}$outp]
    vwire m3 3.0 0 $pad
    via 2 3.0 $pad
    vwire m3 4.9 0 $pad
    via 2 4.9 $pad
    vwire m3 $centre 0 $pad
    via 2 $centre $pad
    vwire m3 5.6 3.3 7.6
    via 2 5.6 3.3
    via 2 5.6 7.6

    # input pair: units of two fingers sharing a drain in the order ABBA, a shorted dummy at each end
    lassign [size preamp XM1] w l n
    set finger [expr {$w / $n / 2.0}]
    set units [expr {2 * $n}]
    if {$units % 4} {error "the preamp's pair needs an even number of fingers to sit in ABBA order"}
    set order [string range [string repeat ABBA $units] 0 [expr {$units - 1}]]
    set pair [mos nmos $finger $l [expr {2 * $units + 2}] $centre 7.6 both]
    set y [dict get $pair y]
    set sources {}
    set drains {A {} B {}}
    set inputs {A {} B {}}
    for {set u 0} {$u < $units} {incr u} {
        set side [string index $order $u]
        lappend sources [sd $pair [expr {2 * $u + 1}] $y]
        dict lappend drains $side [sd $pair [expr {2 * $u + 2}] [expr {$side eq "A" ? $y + 0.5 : $y - 0.5}]]
        foreach k [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            set where [expr {$side eq "A" ? "top" : "bottom"}]
            dict lappend inputs $side [gate $pair $k $where [dict get $pair $where]]
            padfill $pair $k [expr {$side eq "A" ? "bottom" : "top"}]
        }
    }
    set last [expr {2 * $units + 2}]
    lappend sources [sd $pair 0 $y] [sd $pair $last $y] [sd $pair [expr {$last - 1}] $y] 5.6
    dummy $pair 0 0 top
    dummy $pair [expr {$last - 1}] $last top
    padfill $pair 0 bottom
    padfill $pair [expr {$last - 1}] bottom
    # both sides' tracks span the same length, to keep their loads equal
    track $y $sources
    set span [concat [dict get $drains A] [dict get $drains B] $outn $outp]
    track [expr {$y + 0.5}] $span
    track [expr {$y - 0.5}] $span
    set span [concat [dict get $inputs A] [dict get $inputs B] [dict values $lines]]
    track [dict get $pair top] $span
    track [dict get $pair bottom] $span

    # loads: diode and cross-coupled pairs mirrored about the reset switch, bottoms aligned, well above
    # the pair, so that its input track on top couples little to the outputs
    set base 11.6
    lassign [size preamp XM5] w l n
    set diode_n [mos pmos [expr {$w / $n}] $l $n 7.8 [expr {$base + $w / $n / 2.0}] bottom]
    set diode_p [mos pmos [expr {$w / $n}] $l $n 18.8 [expr {$base + $w / $n / 2.0}] bottom]
    lassign [size preamp XM7] w l n
    set cross_n [mos pmos [expr {$w / $n}] $l $n 10.8 [expr {$base + $w / $n / 2.0}] bottom]
    set cross_p [mos pmos [expr {$w / $n}] $l $n 15.8 [expr {$base + $w / $n / 2.0}] bottom]
    lassign [size preamp XM10] w l n
    set reset_p [mos pmos [expr {$w / $n}] $l $n $centre [expr {$base + $w / $n / 2.0}] top]
    set drain [expr {$base + 0.8}]
    set drain_p [expr {$base + 2.0}]
    set gate_n [expr {$base - 0.63}]
    set gate_p [expr {$base - 1.45}]
    set reset_line [expr {$high - 0.2}]
    set gates_n {}
    set gates_p {}
    foreach load [list $diode_n $cross_n $cross_p $diode_p] net {n p n p} {
        set count [dict get $load nf]
        for {set j 0} {$j <= $count} {incr j 2} {sdrail $load $j [expr {$high - 0.7}]}
        for {set k 0} {$k < $count} {incr k} {
            if {$net eq "n"} {
                lappend gates_n [gate $load $k bottom $gate_n]
            } else {
                lappend gates_p [gate $load $k bottom $gate_p]
            }
        }
    }
    # the reset switch alternates its columns between the outputs (OUTP at the ends, as the schematic's
    # model counts them), so the outputs take tracks at two heights, far apart and mirror images in length
    set xs_n [list [sd $diode_n 1 $drain] [sd $cross_n 1 $drain] {*}$outn]
    set xs_p [list [sd $cross_p 1 $drain_p] [sd $diode_p 1 $drain_p] {*}$outp]
    for {set j 0} {$j <= [dict get $reset_p nf]} {incr j} {
        if {$j % 2} {lappend xs_n [sd $reset_p $j $drain]} else {lappend xs_p [sd $reset_p $j $drain_p]}
    }
    set left [expr {min([tcl::mathfunc::min {*}$xs_n], 2 * $centre - [tcl::mathfunc::max {*}$xs_p])}]
    set right [expr {max([tcl::mathfunc::max {*}$xs_n], 2 * $centre - [tcl::mathfunc::min {*}$xs_p])}]
    track $drain [list $left $right {*}$xs_n]
    track $drain_p [list [expr {2 * $centre - $right}] [expr {2 * $centre - $left}] {*}$xs_p]
    track $gate_n [concat $gates_n $outn]
    track $gate_p [concat $gates_p $outp]

    # the reset switch takes its gate from above, away from the output tracks, so that it couples to
    # both outputs alike
    set top [dict get $reset_p top]
    set xs {}
    for {set k 0} {$k < [dict get $reset_p nf]} {incr k} {lappend xs [gate $reset_p $k top $top]}
    track $top [concat $xs [expr {$centre - 0.4}] [expr {$centre + 0.4}]]
    vwire m3 $centre $top $reset_line
    via 2 $centre $top
    via 3 $centre $reset_line
    hwire m4 $reset_line 0 $pitch 0.3
    rect nwell 0 [expr {$base - 0.31}] $pitch [expr {$high - 0.25}]

    # heights where the slice's lines meet this cell's tracks
    set contacts [dict create n [list $level [expr {$y + 0.5}] $gate_n $drain] \
        p [list $level [expr {$y - 0.5}] $gate_p $drain_p] inp [dict get $pair top] inn [dict get $pair bottom] \
        rstb $reset_line]

    # labels for checking the cell alone
    tag AVSS m1 1.0 0.5
    tag AVDD m1 1.0 [expr {$high - 0.7}]
    tag VBN m3 3.0 0.3
    tag PDB m3 4.9 0.3
    tag RST m3 $centre 0.3
    tag RSTB m4 1.0 $reset_line
    tag INP m2 [dict get $lines xp] [dict get $pair top]
    tag INN m2 [dict get $lines xn] [dict get $pair bottom]
    tag OUTN m2 [lindex $outn 0] $drain
    tag OUTP m2 [lindex $outp 0] $drain_p
}

# sampler: top-plate switches in the VWELL well, C_N and C_P side by side, bottom-plate switches
set sampler_height 32.3
set capacitor_y 17.0
set buses [dict create vwell 2.3 rail 3.5 sampb 4.7 compb 5.9 vcm 26.2 eq 27.4 bot 28.6]

proc sampler {} {
    global pitch centre strap_avss lines buses generated capacitor_y sampler_height

    # substrate ties under the switches and the bottom-plate switches
    foreach y {0.5 25.3} {
        rail $y 0 $pitch
        ptap $y 0.3 [expr {$pitch - 0.3}]
        stack 1 3 $strap_avss $y
    }
    vwire m3 $strap_avss 0 $sampler_height

    # top-plate switches in one row: RAIL | COMPB | TOPP | SAMPB | TAP | AVSS | TOPN | dummy | TOPN
    foreach device {XM1 XM2 XM3} {
        if {[size sampler $device] ne [size sampler XM1]} {error "the sampler's switches must be equal to share a row"}
    }
    lassign [size sampler XM1] w l
    set switches [mos pmos $w $l 4 $centre [expr {2.6 + $w / 2.0}]]
    set y [dict get $switches y]
    set pad [dict get $switches top]
    rect nwell [expr {$centre - 4.0}] 1.3 [expr {$centre + 4.0}] [expr {$y + $w / 2.0 + 0.31}]
    hwire m1 1.9 [expr {$centre - 3.3}] [expr {$centre + 3.3}] 0.3
    ntap 1.9 [expr {$centre - 3.2}] [expr {$centre + 3.2}]
    set top_p [expr {[dict get $lines xp] + 3.0}]
    set top_n [expr {[dict get $lines xn] + 3.0}]
    track [expr {$y + 1.2}] [list [sd $switches 0 [expr {$y + 1.2}]] 11.0]
    track [expr {$y + 0.4}] [list [sd $switches 1 [expr {$y + 0.4}]] $top_p]
    track [expr {$y - 0.4}] [list [sd $switches 2 [expr {$y - 0.4}]] $centre]
    track [expr {$y - 1.2}] [list [sd $switches 3 [expr {$y - 1.2}]] [sd $switches 4 [expr {$y - 1.2}]] $top_n]
    track $pad [list [gate $switches 0 top $pad] 11.5]
    track [expr {$pad + 0.41}] [list [gate $switches 1 top [expr {$pad + 0.41}]] 14.8]
    track [expr {$pad + 0.82}] [list [gate $switches 2 top [expr {$pad + 0.82}]] 15.5]
    dummy $switches 3 4 top

    # risers to the buses, the tap input, and the gate of the always-on switch to AVSS
    foreach {x from net} [list 11.0 [expr {$y + 1.2}] rail 11.5 $pad compb 14.8 [expr {$pad + 0.41}] sampb] {
        vwire m3 $x $from [dict get $buses $net]
        via 2 $x $from
        via 3 $x [dict get $buses $net]
    }
    vwire m3 $centre 0 [expr {$y - 0.4}]
    via 2 $centre [expr {$y - 0.4}]
    vwire m3 15.5 0.5 [expr {$pad + 0.82}]
    via 2 15.5 [expr {$pad + 0.82}]
    stack 1 3 15.5 0.5
    stack 1 3 16.2 1.9
    vwire m3 16.2 1.9 [dict get $buses vwell]
    via 3 16.2 [dict get $buses vwell]
    foreach net {vwell rail sampb compb} {hwire m4 [dict get $buses $net] 0 $pitch 0.3}

    # sampling capacitors, equal units side by side; top plates reached from below, bottom plates from above
    lassign [size sampler XC1] w l
    if {[size sampler XC2] ne [size sampler XC1]} {error "C_P and C_N must be equal units"}
    if {![info exists generated(cap)]} {
        set generated(cap) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    }
    set yc $capacitor_y
    set plate [expr {$l / 2.0 + 0.6}]
    foreach x [list [dict get $lines xn] [dict get $lines xp]] riser [list $top_n $top_p] {
        getcell $generated(cap) child 0 0 parent $x $yc
        set island [expr {$yc - $plate - 0.6}]
        rect m6 [expr {$riser - 0.82}] [expr {$island - 1.52}] [expr {$riser + 0.82}] [expr {$yc - $l / 2.0 + 0.8}]
        rect m5 [expr {$riser - 0.4}] [expr {$island - 1.45}] [expr {$riser + 0.4}] $island
        rect via5 [expr {$riser - 0.31}] [expr {$island - 0.62}] [expr {$riser + 0.31}] $island
        stack 3 5 $riser [expr {$island - 1.2}]
        vwire m3 $riser [expr {$island - 1.2}] [expr {$riser == $top_p ? $y + 0.4 : $y - 1.2}]
        via 2 $riser [expr {$riser == $top_p ? $y + 0.4 : $y - 1.2}]
        rect m5 [expr {$x - 0.3}] [expr {$yc + $plate - 0.1}] [expr {$x + 0.3}] [expr {$yc + $plate + 1.3}]
        stack 3 5 $x [expr {$yc + $plate + 1.0}]
    }

    # bottom-plate switches: VCM | BOT | XN | EQ | XP | BOT | VCM
    foreach device {XM5 XM6 XM7} {
        if {[size sampler $device] ne [size sampler XM5]} {error "the bottom-plate switches must be equal to share a row"}
    }
    lassign [size sampler XM5] w l
    set switches [mos nmos $w $l 3 $centre [expr {26.0 + $w / 2.0}]]
    set y [dict get $switches y]
    set pad [dict get $switches top]
    set level [expr {$y + 1.0}]
    track $level [list [sd $switches 1 $level] [dict get $lines xn]]
    track $level [list [sd $switches 2 $level] [dict get $lines xp]]
    track [expr {$y - 1.0}] [list [sd $switches 0 [expr {$y - 1.0}]] [sd $switches 3 [expr {$y - 1.0}]] 11.0]
    # the equaliser and bottom-plate gate lines come down where they cross XP and XN alike: in the gap
    # between their tracks, or beyond both
    track $pad [list [gate $switches 1 top $pad] [expr {$centre - 0.4}] [expr {$centre + 0.4}]]
    set outer [expr {[dict get $lines xp] + 1.15}]
    set inner [expr {2 * $centre - $outer}]
    track [expr {$pad + 0.41}] [list [gate $switches 0 top [expr {$pad + 0.41}]] [gate $switches 2 top [expr {$pad + 0.41}]] $inner $outer]
    vwire m3 $inner [expr {$pad + 0.41}] [dict get $buses bot]
    via 2 $inner [expr {$pad + 0.41}]
    via 3 $inner [dict get $buses bot]
    foreach {x from net} [list 11.0 [expr {$y - 1.0}] vcm $centre $pad eq $outer [expr {$pad + 0.41}] bot] {
        vwire m3 $x $from [dict get $buses $net]
        via 2 $x $from
        via 3 $x [dict get $buses $net]
    }
    foreach net {vcm eq bot} {hwire m4 [dict get $buses $net] 0 $pitch 0.3}
    foreach x [list [dict get $lines xn] [dict get $lines xp]] {
        vwire m3 $x [expr {$yc + $plate + 1.0}] $level
        via 2 $x $level
    }

    # labels for checking the cell alone
    tag AVSS m1 1.0 0.5
    tag TAP m3 $centre 0.2
    foreach net {vwell rail sampb compb vcm eq bot} {tag [string toupper $net] m4 1.0 [dict get $buses $net]}
    tag XP m2 [expr {[dict get $lines xp] - 0.5}] $level
    tag XN m2 [expr {[dict get $lines xn] + 0.5}] $level
}

# latch: the first stage's pair in two halves with its tail switch between them, then an NMOS row and
# a PMOS row whose gates face each other across a channel of gate tracks. Every P-side device, track
# and riser of the second stage and the set and reset gates is the mirror image of its N-side partner
# about the slice centre. The pair, the crossing of OP and ON, the devices on the centre line and the
# output latch are the exceptions
set latch_height 15.78
set latch_strobe 1.0
set latch_enable 15.38
set latch_out 22.7
set latch_rails {0.6 5.5}

proc mirror {x} {expr {2 * $::centre - $x}}

# a row of devices sharing one diffusion: devices, centre, column nets left to right, gate nets
proc latch_row {type devices x edge columns gate_nets} {
    lassign [size latch [lindex $devices 0]] w l fingers
    set count 0
    foreach device $devices {
        lassign [size latch $device] dw dl df
        if {abs($dw / $df - $w / $fingers) > 1e-6 || $dl != $l} {error "$devices must have equal fingers to share a row"}
        incr count $df
    }
    if {[llength $columns] != $count + 1 || [llength $gate_nets] != $count} {error "$devices: wrong net count"}
    set finger [expr {$w / $fingers}]
    if {$type eq "nmos"} {
        return [mos nmos $finger $l $count $x [expr {$edge - $finger / 2.0}] top]
    }
    return [mos pmos $finger $l $count $x [expr {$edge + $finger / 2.0}] bottom]
}

# channel track of a gate: OP and ON run on the crossing track on their own side of the centre and
# two tracks higher on the far side; the enable gates stay at their own row's pads
proc latch_gate_track {net x type routes levels} {
    switch $net {
        OP {if {$x < $::centre} {return [dict get $levels back]}}
        ON {if {$x > $::centre} {return [dict get $levels back]}}
        OUT - QB {return [dict get $levels out]}
        EN {
            # the keeper's foot XM34 stands under the OUT pad track, so its gate climbs to the P-side one
            if {$type eq "nmos" && $x > $::latch_out - 1.0} {return [dict get $levels pmos_enable]}
            return [dict get $levels ${type}_enable]
        }
    }
    return [lindex [dict get $routes $net] 2]
}

proc latch {} {
    global pitch centre strap_avss strap_avdd lines latch_height latch_strobe latch_enable latch_rails latch_out
    set inp [dict get $lines p2p]
    set inn [dict get $lines p2n]

    # supplies
    foreach y $latch_rails {
        rail $y 0 $pitch
        ptap $y 0.3 [expr {$pitch - 0.3}]
        stack 1 3 $strap_avss $y
    }
    set floor [lindex $latch_rails 1]
    set avdd [expr {$latch_enable - 0.5}]
    rail $avdd 0 $pitch
    ntap $avdd 0.35 [expr {$pitch - 0.35}]
    stack 1 3 $strap_avdd $avdd
    vwire m3 $strap_avss 0 $latch_height
    vwire m3 $strap_avdd 0 $latch_height
    hwire m4 $latch_strobe 0 $pitch 0.3
    hwire m4 $latch_enable 0 $pitch 0.3

    # input pair: two halves on either side of the tail switch, each with units of two fingers sharing
    # a drain in the order AB and a shorted dummy at each end. Each device has one unit beside the
    # centre and one at an end: in the common-centroid order (AB and BA) the inner units coupled 0.34 fF
    # more to DP and DN, and the strobe edges kicked INN 3 mV harder than INP. INN and INP rise to the
    # same height over the inner dummies. The strobe edge pulls DP and DN down together, so each
    # input must couple to them alike: INP takes a track above the drain tracks and INN one as far
    # below, every gate reaches both heights on M3, and the tail has a track beyond each. DP runs over
    # the device and DN just below it, 0.9 um apart: over the device both, they coupled 2.6 fF
    set edge 4.1
    lassign [size latch XM4] w l n
    if {[size latch XM5] ne [size latch XM4]} {error "the latch's input pair must be equal"}
    if {$n % 4} {error "the latch's pair needs a multiple of four fingers to split into mirrored halves"}
    set finger [expr {$w / $n}]
    set count [expr {$n + 2}]
    set step [expr {$l + 0.38}]
    set order [string range [string repeat AB $n] 0 [expr {$n / 2 - 1}]]
    set left [expr {$inn - ($count / 2.0 - 0.5) * $step}]
    set y [expr {$edge - $finger / 2.0}]
    set pad [expr {$y + $finger / 2.0 + 0.22}]
    set offset [expr {min(0.21, $finger / 2.0 - 0.285)}]
    set drop [expr {$y - $finger / 2.0 - 0.2}]
    set middle [expr {($y + $offset + $drop) / 2.0}]
    set high [expr {$pad + 0.6}]
    set low [expr {2 * $middle - $high}]
    set tail [expr {$low - 0.6}]
    set shield [expr {$high + 0.6}]
    set sources {}
    set drains {}
    set gates {A {} B {}}
    foreach half [list $left [mirror $left]] {
        set pair [mos nmos $finger $l $count $half $y top]
        lappend sources [sd $pair 0 $tail] [sd $pair $count $tail]
        for {set u 0} {$u < $n / 2} {incr u} {
            set side [string index $order $u]
            lappend sources [sd $pair [expr {2 * $u + 1}] $tail] [sd $pair [expr {2 * $u + 3}] $tail]
            lappend drains [sd $pair [expr {2 * $u + 2}] [expr {$side eq "A" ? $y + $offset : $drop}]]
            foreach k [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
                set xg [gate $pair $k top $pad]
                foreach level [list $pad [expr {2 * $middle - $pad}]] {
                    rect m2 [expr {$xg - 0.25}] [expr {$level - 0.15}] [expr {$xg + 0.25}] [expr {$level + 0.15}]
                    via 2 $xg $level
                }
                vwire m3 $xg [expr {$low - 0.15}] [expr {$high + 0.15}]
                via 2 $xg [expr {$side eq "A" ? $high : $low}]
                dict lappend gates $side $xg
            }
        }
        dummy $pair 0 0 top
        dummy $pair [expr {$count - 1}] $count top
    }

    # tail switch on the centre line; STROBE rises from its bus over both input tracks alike, and its
    # gate has a second M2 piece as far below the drain tracks as the first is above
    lassign [size latch XM3] w l
    set switch [mos nmos $w $l 1 $centre [expr {$edge - $w / 2.0}] top]
    sdrail $switch 0 0.6
    lappend sources [sd $switch 1 $tail]
    gate $switch 0 top $pad
    foreach level [list $pad [expr {2 * $middle - $pad}]] {
        track $level [list [expr {$centre - 0.25}] [expr {$centre + 0.25}]]
        via 2 $centre $level
    }

    # DP and DN rise between the halves, over the same span of tracks
    set rise_p [expr {$centre + 2.7}]
    set rise_n [mirror $rise_p]
    set outside [expr {[lindex [dict get $pair columns] end] + 0.45}]
    set risers [list [mirror $outside] $outside]
    set span [concat $drains $rise_p $rise_n]
    track [expr {$y + $offset}] $span
    track $drop $span
    via 2 $rise_p [expr {$y + $offset}]
    via 2 $rise_n $drop
    track $tail [concat $sources $risers]
    set span [concat [dict get $gates A] [dict get $gates B] $inp $inn]
    foreach level [list $high $low] {track $level $span}
    track $shield [concat $span $risers]
    vwire m3 $inp 0 [expr {$high + 0.15}]
    via 2 $inp $high
    vwire m3 $inn 0 [expr {$high + 0.15}]
    via 2 $inn $low
    foreach riser $risers {
        vwire m3 $riser $tail $shield
        via 2 $riser $tail
        via 2 $riser $shield
    }

    # rows and tracks, bottom to top: AVSS rail, drain track, NMOS row (tops aligned), its gate pads,
    # the channel, the PMOS gate pads, PMOS row (bottoms aligned), drain tracks, AVDD rail. Gate nets
    # of one row only (DP, DN, SB, RB, STB, the NMOS enable gates and the output latch's) run on M2 at
    # their row's pad height, which keeps the channel that every OP and ON riser and gate line crosses
    # short
    set below 6.05
    set top 7.2
    set pad_n [expr {$top + 0.22}]

    # A neighbour on the same layer at the minimum space adds about 0.23 fF/um, several times a line's
    # own capacitance, so OP and ON have no neighbour on the next channel track along their length,
    # their risers run on Metal4, where nothing else is vertical, and the PMOS enable gates take a track
    # of their own beside their pads. STROBE keeps 0.53 um from the NMOS pads: Magic merges via cuts
    # 0.22 um apart into one contact when it reads the GDS back
    set c_strobe [expr {$pad_n + 0.53}]
    set c_cross [expr {$c_strobe + 0.82}]
    set c_back [expr {$c_cross + 0.82}]
    set c_enable [expr {$c_back + 0.41}]
    set pad_p [expr {$c_enable + 0.41}]
    set bottom [expr {$pad_p + 0.22}]
    set above {}
    # OUT and QB cross the slice at the top, QB on Metal4 a track higher than OUT, because they swing
    # apart as the output latch flips: side by side on Metal2 they coupled 5 fF
    foreach k {0 1 2 4} {lappend above [expr {$bottom + 1.96 + 0.41 * $k}]}
    lassign $above over_1 over_2 over_3 over_4

    # short drain tracks just over XM10 and XM11 (OP, ON) and XM6 and XM7 (DP, DN), and the Metal3
    # link between STB's risers over XM2
    set over_op [expr {$bottom + 1.55}]
    set over_dp [expr {$bottom + 0.62}]
    set link [expr {$bottom + 1.35}]
    rect nwell 0 [expr {$bottom - 0.31}] $pitch [expr {$avdd + 0.5}]

    # P side first, then its mirror. XM8 sits beside XM2, so STB and XP stay short, and the set gate
    # beside the second stage. The set gate's PMOS is offset from its NMOS, so that no OP gate line
    # runs beside an enable gate line across the channel. XM28 has no partner, so XM25 stands one
    # finger nearer the centre than the mirror of XM27, and XM33 has none either
    set nmos_row [list \
        XM1                 $centre       {STB AVSS}             {STROBE} \
        XM14                14.8          {AVSS OP}              {DP} \
        XM12                16.0          {OP AVSS}              {ON} \
        {XM18 XM19 XM28 XM27} 18.45       {SB S1 AVSS Q1 QB}     {OP EN EN OP} \
        {XM32 XM34}         21.605        {QB Q2 AVSS}           {OUT EN} \
        XM15                [mirror 14.8] {ON AVSS}              {DN} \
        XM13                [mirror 16.0] {AVSS ON}              {OP} \
        {XM25 XM23 XM22}    [mirror 18.195] {OUT AVSS R1 RB}     {ON EN ON} \
        XM30                [mirror 21.35] {AVSS OUT}             {QB}]
    set pmos_row [list \
        XM2                 $centre       {AVDD STB}             {STROBE} \
        XM8                 14.6          {AVDD XP AVDD}         {STB STB} \
        XM10                16.0          {XP OP}                {ON} \
        XM6                 17.05         {DP AVDD}              {STROBE} \
        {XM16 XM17}         18.45         {AVDD SB AVDD}         {OP EN} \
        XM24                20.06         {AVDD OUT AVDD}        {SB SB} \
        XM31                21.35         {AVDD QB}              {OUT} \
        XM33                22.45         {QB AVDD}              {EN} \
        XM9                 [mirror 14.6] {AVDD XN AVDD}         {STB STB} \
        XM11                [mirror 16.0] {ON XN}                {OP} \
        XM7                 [mirror 17.05] {AVDD DN}             {STROBE} \
        {XM21 XM20}         [mirror 18.45] {AVDD RB AVDD}       {EN ON} \
        XM26                [mirror 20.06] {AVDD QB AVDD}         {RB RB} \
        XM29                [mirror 21.35] {OUT AVDD}             {QB}]

    # net: riser, drain track below the NMOS row, gate track, drain track above the PMOS row
    set routes [dict create \
        STB    [list {14.45 12.15} $below $pad_p    $link] \
        OP     [list 15.345        $below $c_cross  $over_op] \
        ON     [list [mirror 15.345] $below $c_cross $over_op] \
        DP     [list $rise_p       {}     $pad_n    $over_dp] \
        DN     [list $rise_n       {}     $pad_n    $over_dp] \
        XP     [list {}            {}     {}        $over_2] \
        XN     [list {}            {}     {}        $over_2] \
        SB     [list 17.95         $below $pad_p    $over_1] \
        RB     [list [mirror 17.95] $below $pad_p   $over_1] \
        STROBE [list $centre       {}     $c_strobe {}] \
        EN     [list {}            {}     {}        {}] \
        OUT    [list [mirror 20.7] $below {}        $over_3] \
        QB     [list 20.7          $below {}        $over_4]]
    set levels [dict create back $c_back out $pad_n nmos_enable $pad_n pmos_enable $c_enable]
    set points [dict create]
    set nmos_gates [dict create]
    foreach {devices x columns gate_nets} $nmos_row {
        set row [latch_row nmos $devices $x $top $columns $gate_nets]
        foreach net $columns j [lsearch -all $columns *] {
            if {$net eq "AVSS"} {
                sdrail $row $j $floor
            } elseif {[dict exists $routes $net]} {
                dict lappend points $net,$below [sd $row $j $below]
            } elseif {[dict get $row w] < 0.5} {
                # the inner stripe of a narrow row is short of the Metal1 area
                set row_centre [dict get $row y]
                vwire m1 [lindex [dict get $row columns] $j] $row_centre [expr {$row_centre - 0.45}] 0.26
            }
        }
        foreach net $gate_nets xg [dict get $row gates] k [lsearch -all $gate_nets *] {
            dict set nmos_gates [format %.3f $xg] [list $net $row $k]
        }
    }
    foreach {devices x columns gate_nets} $pmos_row {
        set row [latch_row pmos $devices $x $bottom $columns $gate_nets]
        foreach net $columns j [lsearch -all $columns *] {
            if {$net eq "AVDD"} {
                sdrail $row $j $avdd
            } else {
                set level [lindex [dict get $routes $net] 3]
                if {$net eq "QB"} {
                    set x [lindex [dict get $row columns] $j]
                    vwire m1 $x [dict get $row y] [expr {$level + 0.15}] 0.26
                    stack 1 4 $x $level
                    dict lappend points $net,$level $x
                } else {
                    dict lappend points $net,$level [sd $row $j $level]
                    if {$net eq "STB"} {
                        set x [lindex [dict get $row columns] $j]
                        via 2 $x $level
                        vwire m2 $x [expr {$level - 0.25}] [expr {$level + 0.25}] 0.3
                    }
                }
            }
        }
        foreach net $gate_nets xg [dict get $row gates] k [lsearch -all $gate_nets *] {
            set level [latch_gate_track $net $xg pmos $routes $levels]
            # a gate shared with the NMOS row below is one M1 line across the channel, except an enable
            # gate, whose line would run beside the set gate's OP lines
            set key [format %.3f $xg]
            if {$net ne "EN" && [dict exists $nmos_gates $key] && [lindex [dict get $nmos_gates $key] 0] eq $net} {
                set from [dict get [lindex [dict get $nmos_gates $key] 1] top]
                vwire m1 $xg [expr {$from - 0.08}] [expr {[dict get $row bottom] + 0.08}] 0.26
                via 1 $xg $level h h
                dict unset nmos_gates $key
            } else {
                gate $row $k bottom $level
            }
            dict lappend points $net,$level $xg
        }
    }
    dict for {key found} $nmos_gates {
        lassign $found net row k
        set level [latch_gate_track $net $key nmos $routes $levels]
        dict lappend points $net,$level [gate $row $k top $level]
    }
    dict for {net route} $routes {
        foreach x [lindex $route 0] {
            foreach level [lrange $route 1 end] {
                if {$level ne ""} {dict lappend points $net,$level $x}
            }
        }
    }

    # the two sides of every pair of nets span mirror lengths
    set partners {OP ON ON OP DP DN DN DP XP XN XN XP SB RB RB SB}
    set spans [dict create]
    dict for {key xs} $points {
        lassign [split $key ,] net level
        if {[dict exists $partners $net] && [dict exists $points [dict get $partners $net],$level]} {
            foreach x [dict get $points [dict get $partners $net],$level] {lappend xs [mirror $x]}
        }
        dict set spans $key $xs
    }

    # OP and ON cross at the centre: OP steps between its two tracks on M2, ON passes over it on M4
    set jog [expr {$centre - 0.6}]
    set land [expr {$centre + 0.6}]
    dict lappend spans OP,$c_cross $centre
    dict lappend spans OP,$c_back $centre
    vwire m2 $centre $c_cross $c_back
    dict lappend spans ON,$c_cross $jog
    dict lappend spans ON,$c_back $land
    foreach {x y} [list $jog $c_cross $land $c_back] {
        via 2 $x $y
        via 3 $x $y
        vwire m3 $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3
    }
    vwire m4 $jog $c_cross [expr {$c_back + 0.1}]
    hwire m4 $c_back [expr {$jog - 0.1}] [expr {$land + 0.1}]

    # second risers of OUT and QB, to the output latch's gates, and the enable risers beside the set
    # and reset gates
    set out_riser $latch_out
    set qb_riser [mirror $out_riser]
    set enable_riser 19.15
    set outer_enable 23.6
    dict lappend spans OUT,$pad_n $out_riser
    dict lappend spans OUT,$over_3 $out_riser
    dict lappend spans QB,$pad_n $qb_riser
    dict lappend spans QB,$over_4 $qb_riser
    foreach level [list $pad_n $c_enable] {dict lappend spans EN,$level $enable_riser [mirror $enable_riser]}
    dict lappend spans EN,$c_enable $outer_enable

    # tracks; EN has one on each side, and XM33 a piece of its own on the P side, so that the enable
    # track does not run under SB
    dict for {key xs} $spans {
        lassign [split $key ,] net level
        if {$net eq "EN"} {
            set middle [expr {($enable_riser + $outer_enable) / 2.0}]
            track $level [lmap x $xs {if {$x < $centre || $x > $middle} continue; set x}]
            if {$level == $c_enable} {track $level [lmap x $xs {if {$x < $middle} continue; set x}]}
            track $level [lmap x $xs {if {$x > $centre} continue; set x}]
        } elseif {$net eq "QB" && $level == $over_4} {
            track $level $xs m4
        } elseif {$net eq "STB" && $level == $link} {
            track $level $xs m3
        } else {
            track $level $xs
        }
    }

    # risers, on Metal4 for OP and ON
    dict for {net route} $routes {
        set levels [lassign $route xs]
        foreach x $xs {
            set ys {}
            foreach level $levels {
                if {$level eq ""} continue
                if {$net in {OP ON}} {
                    via 2 $x $level
                    via 3 $x $level
                    vwire m3 $x [expr {$level - 0.25}] [expr {$level + 0.25}] 0.3
                } elseif {$net eq "QB" && $level == [lindex $levels end]} {
                    via 3 $x $level
                } elseif {$net ne "STB" || $level != $link} {
                    via 2 $x $level
                }
                lappend ys $level
            }
            switch $net {
                DP - DN {lappend ys [expr {$drop - 0.15}]}
                STROBE {lappend ys $latch_strobe; via 3 $x $latch_strobe}
            }
            vwire [expr {$net in {OP ON} ? "m4" : "m3"}] $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
    }
    foreach {x to track} [list $out_riser $latch_height $over_3 $qb_riser $over_4 $over_4] {
        via 2 $x $pad_n
        if {$track == $over_4} {via 3 $x $track} else {via 2 $x $track}
        vwire m3 $x $pad_n $to
    }
    via 2 $outer_enable $c_enable
    vwire m3 $outer_enable $c_enable $latch_enable
    via 3 $outer_enable $latch_enable
    foreach x [list $enable_riser [mirror $enable_riser]] {
        via 2 $x $pad_n
        via 2 $x $c_enable
        vwire m3 $x $pad_n $latch_enable
        via 3 $x $latch_enable
    }

    # labels for checking the cell alone
    tag AVSS m1 1.0 0.6
    tag AVDD m1 1.0 $avdd
    tag INP m3 $inp 0.2
    tag INN m3 $inn 0.2
    tag STROBE m4 1.0 $latch_strobe
    tag EN m4 1.0 $latch_enable
    tag OUT m3 $out_riser [expr {$latch_height - 0.2}]
}

# slice without the latch: sampler, first preamp upside down, second preamp, the lines between them
proc front {} {
    global pitch centre strap_avss strap_avdd lines sampler_height preamp_height contacts
    getcell sampler child 0 0 parent 0 0
    set first [expr {$sampler_height + $preamp_height}]
    getcell preamp v child 0 0 parent 0 $first
    getcell preamp child 0 0 parent 0 $first

    # sampler to the first preamp; each line of a pair runs as far as the longer one, to load both alike
    set reach [expr {abs([dict get $contacts inp] - [dict get $contacts inn])}]
    foreach net {xn xp} track {inn inp} {
        set x [dict get $lines $net]
        set to [expr {$first - [dict get $contacts $track]}]
        vwire m3 $x 29.0 [expr {$net eq "xp" ? $to + $reach : $to}]
        via 2 $x $to
    }

    # first preamp's outputs, up to the second's inputs
    foreach net {p1n p1p} side {n p} track {inn inp} {
        set x [dict get $lines $net]
        set ys {}
        foreach y [dict get $contacts $side] {lappend ys [expr {$first - $y}]}
        lappend ys [expr {$first + [dict get $contacts $track]}]
        vwire m3 $x [tcl::mathfunc::min {*}$ys] [expr {[tcl::mathfunc::max {*}$ys] + ($net eq "p1n" ? $reach : 0)}]
        foreach y $ys {via 2 $x $y}
    }

    # second preamp's outputs, up to its top edge
    set top [expr {$first + $preamp_height}]
    foreach net {p2n p2p} side {n p} {
        set x [dict get $lines $net]
        set ys {}
        foreach y [dict get $contacts $side] {lappend ys [expr {$first + $y}]}
        vwire m3 $x [tcl::mathfunc::min {*}$ys] $top
        foreach y $ys {via 2 $x $y}
    }

    # bias and phase lines shared by both preamps, where their tail rows meet
    foreach {x y} [list 3.0 [expr {$first - 1.8}] 4.9 $first $centre [expr {$first + 1.8}]] {
        hwire m4 $y 0 $pitch 0.3
        via 3 $x $y
    }

    # the two preamps' reset lines joined beside the pairs
    set join 25.5
    foreach y [list [expr {$first - [dict get $contacts rstb]}] [expr {$first + [dict get $contacts rstb]}]] {
        via 3 $join $y
    }
    vwire m3 $join [expr {$first - [dict get $contacts rstb]}] [expr {$first + [dict get $contacts rstb]}]
    return $top
}

proc slice {} {
    global latch_height
    set base [front]
    getcell latch child 0 0 parent 0 $base
    return [expr {$base + $latch_height}]
}

# the array: seven slices abutted, grounded minimum-width poly lines beside the end slices, ports
proc comparator_array {height} {
    global pitch centre strap_avss strap_avdd buses sampler_height preamp_height latch_height contacts capacitor_y
    global latch_strobe latch_enable latch_rails latch_out
    for {set k 0} {$k < 7} {incr k} {
        getcell slice child 0 0 parent [expr {$k * $pitch}] 0
    }
    set width [expr {7 * $pitch}]
    set first [expr {$sampler_height + $preamp_height}]
    set base [expr {$first + $preamp_height}]
    set grounds [list 0.5 25.3 [expr {$first - 0.5}] [expr {$first + 0.5}] {*}[lmap y $latch_rails {expr {$base + $y}}]]
    foreach x [list -0.6 [expr {$width + 0.6}]] edge [list 0 $width] side {-1 1} {
        vwire poly $x 0.2 [expr {$height - 0.2}] 0.13

        # a grounded plate in place of the missing neighbour of the end capacitor
        set plate [expr {$x - 0.3 * $side}]
        set outer [expr {$plate + 2.5 * $side}]
        set middle [expr {($plate + $outer) / 2.0}]
        lassign [size sampler XC1] w l
        rect m5 $plate [expr {$capacitor_y - $l / 2.0 - 0.6}] $outer [expr {$capacitor_y + $l / 2.0 + 0.6}]
        stack 3 5 $middle [expr {$capacitor_y - $l / 2.0}]
        vwire m3 $middle 0.5 [expr {$capacitor_y - $l / 2.0}]
        stack 1 3 $middle 0.5
        hwire m1 0.5 [expr {min($middle - 0.2, $edge)}] [expr {max($middle + 0.2, $edge)}] 0.3
        foreach y $grounds {
            rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
            hwire m1 $y [expr {min($x - 0.13, $edge)}] [expr {max($x + 0.13, $edge)}] 0.3
        }
    }

    foreach net {vwell rail sampb compb vcm eq bot} {tag [string toupper $net] m4 0.8 [dict get $buses $net]}
    tag VBN m4 0.8 [expr {$first - 1.8}]
    tag PDB m4 0.8 $first
    tag RST m4 0.8 [expr {$first + 1.8}]
    tag RSTB m4 0.8 [expr {$first - [dict get $contacts rstb]}]
    tag STROBE m4 0.8 [expr {$base + $latch_strobe}]
    tag EN m4 0.8 [expr {$base + $latch_enable}]
    tag AVSS m3 $strap_avss [expr {$height / 2.0}]
    tag AVDD m3 $strap_avdd [expr {$height / 2.0}]
    for {set k 0} {$k < 7} {incr k} {
        tag TAP[expr {$k + 1}] m3 [expr {$k * $pitch + $centre}] 0.2
        tag CODE[expr {$k + 1}] m3 [expr {$k * $pitch + $latch_out}] [expr {$height - 0.2}]
    }
}

# build
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag] {file delete $old}
array unset generated

load preamp
preamp
load sampler
sampler
load latch
latch
load slice
set height [slice]
load comparator_array
comparator_array $height
select top cell
puts "comparator_array: [box width] x [box height] um"

set drawn {}
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {lappend drawn $cell}
}
writeall force {*}$drawn
gds write comparator_array.gds
quit -noprompt
