#!/usr/bin/env tclsh
# Writes a linear small-signal deck of the hb_nmccb follower for ngspice.
#
# Every device of hb_nmccb_core becomes linear elements at its operating point: each MOS its
# gm, gds and gmbs as G elements and its capacitance matrix as nmccb::stamps builds it, each
# MIM capacitor and resistor a plain C or R of its printed value. The nets come from the
# core's instance lines, so every node of the core is carried, and the follower is closed as
# the loop bench closes it, with M2's gate on OUT through Vprobe.
#
# Usage: tclsh model/smallsignal.tcl OPFILE DEVICES LOAD_PF ANALYSIS [SPEEDUP [LOOP]] > DECK
#   OPFILE is a print of model/op.sh, DEVICES the lines that core_devices of studies/corners.sh
#   gives for the same netlists, ANALYSIS pol or zer (.pz from INP to OUT) or loop (the loop
#   bench's two injections, written to loop_gain.txt). With SPEEDUP a .pz deck runs that many
#   times faster than the follower: every capacitance is divided by it, so every root is
#   multiplied by it. LOOP is closed, the default, or open, which holds M2's gate at AC ground
#   for a zer deck. The follower's zeros are those of the open loop from INP, and ngspice's
#   zero search finishes on the open loop where it stops on the closed one.

source [file join [file dirname [file normalize [info script]]] nmccb.tcl]

namespace eval smallsignal {
    # Nets held at AC ground, and the ports the follower needs
    variable grounds {VDD VSS VBN VBP}
    variable ports {INP INN OUT}

    # Terminals of each kind of instance line
    variable terminals {mos {d g s b} cap {a b} res {a b body}}

    variable speedup 1
}

# Instance lines of hb_nmccb_core as a dict from device (M9, C1, R1) to its kind, kit element
# and nets
proc smallsignal::read_devices {path} {
    variable terminals
    set text [nmccb::read_text $path "smallsignal: cannot read the instance lines"]

    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $fields {^sky130_fd_pr__}]
        if {![regexp {^[Xx]([MmCcRr][0-9]+)$} [lindex $fields 0] -> device] || $model eq ""} {
            error "smallsignal: line $number of $path is not an instance of a kit device: $line"
        }
        set device [string toupper $device]
        set kind [nmccb::kind $device]
        set nets [lrange $fields 1 [lsearch -exact $fields $model]-1]
        if {[llength $nets] != [llength [dict get $terminals $kind]]} {
            error "smallsignal: $device has [llength $nets] nets where a $kind has [llength [dict get $terminals $kind]]: $line"
        }
        if {[dict exists $devices $device]} {
            error "smallsignal: $device stands twice in $path (line $number)"
        }
        dict set devices $device [dict create kind $kind model $model \
            nets [dict create {*}[concat {*}[lmap terminal [dict get $terminals $kind] net $nets {list $terminal [string toupper $net]}]]]]
    }
    if {[dict size $devices] == 0} {
        error "smallsignal: $path holds no instance lines"
    }
    return $devices
}

# The deck's node of a net, 0 for an AC ground
proc smallsignal::node {net} {
    variable grounds
    expr {$net in $grounds ? "0" : $net}
}

proc smallsignal::number {value} {
    format %.7e $value
}

# A capacitor line with its value divided by the speed-up
proc smallsignal::capacitor {name a b value} {
    variable speedup
    return "$name $a $b [number [expr {$value / $speedup}]]"
}

# The op print and the instance lines must name the same devices, each printed as its own
# kind and kit element with every parameter the stamps read
proc smallsignal::check {devices instances} {
    set needs $nmccb::needs
    dict for {device instance} $instances {
        if {![dict exists $devices $device]} {
            error "smallsignal: the op print has no device $device"
        }
        set kind [dict get $instance kind]
        if {[dict get $devices $device kind] ne $kind} {
            error "smallsignal: $device is printed as a [dict get $devices $device kind], not a $kind"
        }
        if {$kind eq "mos"} {
            set printed [nmccb::device_type $devices $device]
            regsub {^sky130_fd_pr__} [dict get $instance model] "" drawn
            if {$printed ne $drawn} {
                error "smallsignal: $device is drawn as $drawn and printed as $printed"
            }
        }
        foreach parameter [dict get $needs $kind] {
            if {![dict exists $devices $device values $parameter]} {
                error "smallsignal: the op print has no $parameter for $device"
            }
        }
    }
    dict for {device -} $devices {
        if {![dict exists $instances $device]} {
            error "smallsignal: the op print has $device, which the instance lines do not hold"
        }
    }
}

# Elements of one MOS, and the nodes whose copies its transcapacitances read
proc smallsignal::mos_lines {device p nets} {
    if {[dict get $p vds] < 0} {
        error "smallsignal: $device runs with its drain and source swapped (vds [dict get $p vds]), which the stamps do not cover"
    }
    if {[node [dict get $nets b]] ne "0"} {
        error "smallsignal: $device has its body on [dict get $nets b], which is not an AC ground"
    }
    foreach terminal {d g s} {
        set at($terminal) [node [dict get $nets $terminal]]
    }
    set lines {}
    set copies {}

    foreach {name value control} [list gm [dict get $p gm] "$at(g) $at(s)" \
            gds [dict get $p gds] "$at(d) $at(s)" gmbs [dict get $p gmbs] "0 $at(s)"] {
        if {$value == 0 || $at(d) eq $at(s) || [lindex $control 0] eq [lindex $control 1]} continue
        lappend lines "G${device}_$name $at(d) $at(s) $control [number $value]"
    }

    # The matrix over the device's own nodes, terminals on one node summed and named by the
    # first of them
    lassign [nmccb::stamps $p] - charge
    set order {}
    set letter {}
    foreach terminal {d g s} {
        if {$at($terminal) ne "0" && $at($terminal) ni $order} {
            lappend order $at($terminal)
            dict set letter $at($terminal) $terminal
        }
    }
    set matrix {}
    foreach row {d g s} {
        foreach column {d g s} {
            if {$at($row) eq "0" || $at($column) eq "0"} continue
            set key "$at($row) $at($column)"
            set sum [expr {[dict exists $matrix $key] ? [dict get $matrix $key] : 0.0}]
            dict set matrix $key [expr {$sum + [dict get $charge $row $column]}]
        }
    }

    # Each pair of nodes gets a plain capacitor of the smaller coupling of the two, and the
    # rest of the other becomes a transcapacitance. What a node keeps of its own entry goes
    # to ground.
    set remainders {}
    foreach a $order {
        set own($a) [dict get $matrix "$a $a"]
    }
    foreach a $order {
        foreach b [lrange $order [lsearch -exact $order $a]+1 end] {
            set ab [dict get $matrix "$a $b"]
            set ba [dict get $matrix "$b $a"]
            set plain [expr {max(0.0, -max($ab, $ba))}]
            if {$plain > 0} {
                lappend lines [capacitor C${device}_[dict get $letter $a][dict get $letter $b] $a $b $plain]
                set own($a) [expr {$own($a) - $plain}]
                set own($b) [expr {$own($b) - $plain}]
            }
            lappend remainders $a $b [expr {$ab + $plain}] $b $a [expr {$ba + $plain}]
        }
    }
    foreach a $order {
        if {$own($a) > 0} {
            lappend lines [capacitor C${device}_[dict get $letter $a] $a 0 $own($a)]
        } elseif {$own($a) < 0} {
            lappend remainders $a $a $own($a)
        }
    }

    # A transcapacitance into node a from node b: a copy of b drives a capacitor into a
    # 0 V sense source, and a CCCS draws that current, signed, out of a. ngspice has no element
    # for it, and the copy keeps b itself unloaded.
    foreach {a b value} $remainders {
        if {$value == 0} continue
        set name ${device}_[dict get $letter $a]_[dict get $letter $b]
        lappend lines [capacitor C$name copy_$b sense_$name [expr {abs($value)}]] \
            "V$name sense_$name 0 0" \
            "F$name $a 0 V$name [expr {$value > 0 ? 1 : -1}]"
        if {$b ni $copies} {
            lappend copies $b
        }
    }
    list $lines $copies
}

proc smallsignal::passive_lines {device kind p nets} {
    set a [node [dict get $nets a]]
    set b [node [dict get $nets b]]
    if {$a eq $b} {
        return {}
    }
    if {$kind eq "cap"} {
        return [list [capacitor $device $a $b [dict get $p capacitance]]]
    }
    if {[dict get $p resistance] <= 0} {
        error "smallsignal: $device has a resistance of [dict get $p resistance]"
    }
    list "$device $a $b [number [dict get $p resistance]]"
}

# The follower's sources. M2's gate is on OUT through Vprobe and Iprobe feeds OUT, as in the
# loop bench. ngspice's .pz opens every voltage source that has an AC value and shorts the
# others, so for .pz Vin carries one and Vprobe none. The open loop has Vprobe from M2's gate
# to ground instead.
proc smallsignal::sources {analysis loop} {
    if {$analysis eq "loop"} {
        return {"Vin INP 0 dc 0 ac 0" "Vprobe INN OUT dc 0 ac 1" "Iprobe 0 OUT dc 0 ac 0"}
    }
    if {$loop eq "open"} {
        return {"Vin INP 0 dc 0 ac 1" "Vprobe INN 0 dc 0" "Iprobe 0 OUT dc 0 ac 0"}
    }
    return {"Vin INP 0 dc 0 ac 1" "Vprobe INN OUT dc 0" "Iprobe 0 OUT dc 0 ac 0"}
}

# The deck's control block for one analysis
proc smallsignal::control {analysis} {
    switch -- $analysis {
        pol - zer {
            return [list "pz INP 0 OUT 0 vol $analysis" "print all"]
        }
        loop {
            return {
                "* voltage injection, then current injection, as the loop bench does"
                "ac dec 100 1m 1g"
                "alter @vprobe[acmag] = 0"
                "alter @iprobe[acmag] = 1"
                "ac dec 100 1m 1g"
                ""
                "* Tian's loop gain from the two injections"
                "let va = ac1.v(out)"
                "let vb = ac1.v(inn)"
                "let ia = 1 + ac2.i(vprobe)"
                "let ib = -ac2.i(vprobe)"
                "let loop = -(va * ia + vb * ib) / (vb * ia - va * ib + 2 * vb * ib)"
                "let loop_db = db(loop)"
                "let phase = cph(loop) * 180 / pi"
                "set wr_singlescale"
                "set wr_vecnames"
                "wrdata loop_gain.txt loop_db phase"
            }
        }
    }
    error "smallsignal: analysis '$analysis' is not pol, zer or loop"
}

proc smallsignal::deck {op_path devices_path load analysis {speed 1} {loop closed}} {
    variable grounds
    variable ports
    variable speedup
    set control [control $analysis]
    if {![nmccb::is_number $speed] || $speed <= 0} {
        error "smallsignal: speed-up '$speed' is not a number above 0"
    }
    if {$analysis eq "loop" && $speed != 1} {
        error "smallsignal: the loop deck runs at the follower's own speed, so it takes no speed-up"
    }
    if {$loop ni {closed open}} {
        error "smallsignal: loop '$loop' is not closed or open"
    }
    if {$loop eq "open" && $analysis ne "zer"} {
        error "smallsignal: the open loop carries the follower's zeros only, so it takes zer, not $analysis"
    }
    set speedup $speed
    set devices [nmccb::read_op $op_path]
    set instances [read_devices $devices_path]
    check $devices $instances

    set body {}
    set copies {}
    set used {}
    dict for {device instance} $instances {
        set p [dict get $devices $device values]
        set nets [dict get $instance nets]
        dict for {terminal net} $nets {
            if {$terminal ne "body"} {
                lappend used $net
            }
        }
        regsub {^sky130_fd_pr__} [dict get $instance model] "" type
        lappend body "* $device $type [lmap {terminal net} $nets {set net}]"
        if {[dict get $instance kind] eq "mos"} {
            lassign [mos_lines $device $p $nets] lines needed
            foreach node $needed {
                if {$node ni $copies} {
                    lappend copies $node
                }
            }
        } else {
            set lines [passive_lines $device [dict get $instance kind] $p $nets]
        }
        lappend body {*}$lines ""
    }
    foreach port $ports {
        if {$port ni $used} {
            error "smallsignal: no device of the instance lines is on $port"
        }
    }

    set lines [list \
        "* hb_nmccb follower, linear small-signal deck written by model/smallsignal.tcl from [file tail $op_path] and [file tail $devices_path]" \
        "* VDD and VSS are the supplies. VBN and VBP are held at AC ground as well, because the" \
        "* reference's diodes hold them and the op print carries no device of the reference." \
        "* Each MOS is its gm, gds and gmbs and its forward-mode BSIM4 capacitance matrix with" \
        "* overlaps and junctions. For example CM9_dg is a plain capacitor between the drain and" \
        "* gate of M9 and CM9_d one from its drain to ground, and FM9_d_g draws out of the drain," \
        "* signed, the current that CM9_d_g draws from a copy of the gate into VM9_d_g." \
        {*}[expr {$speed == 1 ? {} : [list \
            "* Time runs $speed times faster than in the follower, so every capacitance is written" \
            "* $speed times smaller and every root is $speed times the follower's."]}] \
        {*}[expr {$loop eq "closed" ? {} : [list \
            "* The loop is open, with M2's gate held at AC ground by Vprobe. Its zeros from INP are" \
            "* the follower's zeros."]}] \
        {*}[sources $analysis $loop] \
        [capacitor Cload OUT 0 $load] \
        ""]
    lappend lines {*}$body "* copies of the nodes that transcapacitances read"
    foreach node $copies {
        lappend lines "Ecopy_$node copy_$node 0 $node 0 1"
    }
    lappend lines "" ".control" "set num_threads=1" {*}$control ".endc" ".end"
    join $lines \n
}

if {[llength $argv] ni {4 5 6}} {
    puts stderr "usage: smallsignal.tcl OPFILE DEVICES LOAD_PF pol|zer|loop \[SPEEDUP \[closed|open\]\]"
    exit 2
}
lassign $argv op_path devices_path load analysis
set speed [expr {[llength $argv] >= 5 ? [lindex $argv 4] : 1}]
set loop [expr {[llength $argv] == 6 ? [lindex $argv 5] : "closed"}]
if {![nmccb::is_number $load] || $load < 0} {
    puts stderr "smallsignal: load '$load' is not a capacitance in pF"
    exit 2
}
if {[catch {smallsignal::deck $op_path $devices_path [expr {$load * 1e-12}] $analysis $speed $loop} deck]} {
    puts stderr $deck
    exit 1
}
puts $deck
