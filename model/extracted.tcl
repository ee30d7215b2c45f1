#!/usr/bin/env tclsh
# Folds the flat netlist that signoff extract writes for hb_nmccb back into the schematic's
# devices of hb_nmccb_core, so that model/op.sh and model/compare.sh can read a layout.
# Every MOS finger is matched to one schematic device by its model and nets, and the fingers of
# a device become one line with their count as m. MIM units are grouped by their plates, and
# the poly segments of a resistor are joined end to end. The reference is taken from its own
# schematic, so its fingers, its resistor string and the wiring capacitors on its inside nets
# are left out, as are dummies.
# Usage: tclsh model/extracted.tcl EXTRACTED [SCHEMATIC_CORE SCHEMATIC_IREF] > NETLIST
#   The schematics default to cells/hb_nmccb.spice and cells/hb_iref.spice.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "extracted: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# SPICE value with an optional scale suffix, or "" when unreadable
proc value {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]?)$} $text -> number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return $number
    }
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        return ""
    }
    expr {$number * [dict get $scales $suffix]}
}

proc number {value} {
    format %.6g $value
}

# Lines of a netlist with continuations joined, each as {LINE_NUMBER TEXT}
proc read_netlist {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # blank lines and comments left out, each line with its words and its first word in lower case
    set entries {}
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lappend entries [list $number $line $fields [string tolower [lindex $fields 0]]]
    }
    return $entries
}

# Kind of a kit element by its model, and the count of its nets
proc kind {model} {
    switch -glob -- [string tolower $model] {
        sky130_fd_pr__*fet* { return mos }
        sky130_fd_pr__cap_mim* { return mim }
        sky130_fd_pr__res_* { return res }
    }
    return ""
}

set terminals {mos 4 mim 2 res 3}

# An instance line of a kit element as a dict of name, kind, model, nets and parameters, or ""
# when the line cannot be read
proc instance {line} {
    set fields [regexp -all -inline {\S+} $line]
    set index [lsearch -regexp $fields {^sky130_fd_pr__}]
    if {$index < 0} {
        return ""
    }
    set model [lindex $fields $index]
    set kind [kind $model]
    if {$kind eq "" || $index - 1 != [dict get $::terminals $kind]} {
        return ""
    }
    set parameters {}
    foreach field [lrange $fields $index+1 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key text] || ![is_number $text]} {
            return ""
        }
        dict set parameters [string tolower $key] [expr {double($text)}]
    }
    dict create name [lindex $fields 0] kind $kind model [string tolower $model] \
        nets [lrange $fields 1 $index-1] parameters $parameters
}

# Subcircuits of a schematic netlist as a dict from name to ports and instance lines
proc read_schematic {path} {
    set subckts {}
    set inside ""
    foreach entry [read_netlist $path] {
        lassign $entry number line fields head
        if {$head eq ".subckt"} {
            set inside [string tolower [lindex $fields 1]]
            dict set subckts $inside [dict create ports [lrange $fields 2 end] lines {}]
        } elseif {$head eq ".ends"} {
            set inside ""
        } elseif {$inside ne ""} {
            dict set subckts $inside lines [linsert [dict get $subckts $inside lines] end [list $number $line]]
        }
    }
    return $subckts
}

proc subckt {subckts name path} {
    if {![dict exists $subckts $name]} {
        fail "$path holds no subcircuit $name"
    }
    dict get $subckts $name
}

# Devices of one schematic subcircuit with its nets renamed by MAP (net to net) and, for a net
# not in MAP, by PREFIX
proc schematic_devices {body path map prefix} {
    set devices {}
    foreach entry [dict get $body lines] {
        lassign $entry number line
        set device [instance $line]
        if {$device eq ""} {
            fail "cannot read line $number of $path: $line"
        }
        set nets {}
        foreach net [dict get $device nets] {
            set net [string toupper $net]
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        dict set device nets $nets
        dict set device fingers {}
        dict set devices [string toupper [dict get $device name]] $device
    }
    return $devices
}

# Extracted net to the core's name: xcore_NAME to NAME, xref_NAME to XREF_NAME, and the rest
# (ports, bias lines, unnamed nodes) in upper case
proc core_net {net} {
    if {[regexp -nocase {^xcore_(.+)$} $net -> name]} {
        return [string toupper $name]
    }
    string toupper $net
}

# A finger, unit or segment joins the parts of its schematic device
proc add_part {name parameters} {
    global schematic
    dict set schematic $name fingers [linsert [dict get $schematic $name fingers] end $parameters]
}

proc describe {finger} {
    return "[dict get $finger name] (line [dict get $finger line], [join [dict get $finger nets]])"
}

# A node between resistor segments, on neither the core's nets nor the reference's
proc is_inner {net} {
    expr {$net ni $::core_nets && ![string match XREF_* $net]}
}

# arguments
if {[llength $argv] == 1} {
    set extracted_path [lindex $argv 0]
    set core_path [file join $root cells hb_nmccb.spice]
    set iref_path [file join $root cells hb_iref.spice]
} elseif {[llength $argv] == 3} {
    lassign $argv extracted_path core_path iref_path
} else {
    puts stderr "usage: extracted.tcl EXTRACTED \[SCHEMATIC_CORE SCHEMATIC_IREF\]"
    exit 2
}

# schematics
set core_subckts [read_schematic $core_path]
set block [subckt $core_subckts hb_nmccb $core_path]
set core [subckt $core_subckts hb_nmccb_core $core_path]
set iref [subckt [read_schematic $iref_path] hb_iref $iref_path]

set instances {}
foreach entry [dict get $block lines] {
    set fields [regexp -all -inline {\S+} [lindex $entry 1]]
    dict set instances [string tolower [lindex $fields end]] $fields
}
foreach name {hb_iref hb_nmccb_core} {
    if {![dict exists $instances $name]} {
        fail "hb_nmccb in $core_path places no $name"
    }
}
set reference_line [dict get $instances hb_iref]
set core_line [dict get $instances hb_nmccb_core]

# The reference's ports take the nets it is placed on, and its inside nets are XREF_NAME
set iref_map {}
foreach port [dict get $iref ports] net [lrange $reference_line 1 end-1] {
    dict set iref_map [string toupper $port] [string toupper $net]
}
set schematic [schematic_devices $core $core_path {} ""]
set reference [schematic_devices $iref $iref_path $iref_map XREF_]
if {[dict size $schematic] == 0} {
    fail "hb_nmccb_core in $core_path holds no device"
}

set core_nets [lmap port [dict get $core ports] {string toupper $port}]
dict for {name device} $schematic {
    foreach net [dict get $device nets] {
        if {$net ni $core_nets} {
            lappend core_nets $net
        }
    }
}

# extracted netlist
set subckt_ports ""
set fingers {}
set capacitors {}
foreach entry [read_netlist $extracted_path] {
    lassign $entry number line fields head
    if {$head eq ".subckt" && [string tolower [lindex $fields 1]] eq "hb_nmccb" && $subckt_ports eq ""} {
        set subckt_ports [lrange $fields 2 end]
        continue
    }
    if {$head in {.ends .end}} {
        continue
    }
    if {[string match x* $head]} {
        set device [instance $line]
        if {$device ne ""} {
            dict set device line $number
            dict set device nets [lmap net [dict get $device nets] {core_net $net}]
            set complete 1
            foreach key [dict get {mos {w l ad as pd ps} mim {w l} res {l}} [dict get $device kind]] {
                if {![dict exists $device parameters $key]} {
                    set complete 0
                }
            }
            if {$complete} {
                lappend fingers $device
                continue
            }
        }
    } elseif {[string match c* $head] && [llength $fields] == 4} {
        set farads [value [lindex $fields 3]]
        if {$farads ne "" && $farads >= 0} {
            lappend capacitors [list [lindex $fields 0] [core_net [lindex $fields 1]] [core_net [lindex $fields 2]] $farads]
            continue
        }
    }
    fail "cannot read line $number of $extracted_path: $line"
}
if {$subckt_ports eq ""} {
    fail "$extracted_path holds no subcircuit hb_nmccb"
}
if {[string toupper $subckt_ports] ne [string toupper [dict get $block ports]]} {
    fail "hb_nmccb in $extracted_path has the ports $subckt_ports, the schematic [dict get $block ports]"
}

# devices of the core and of the reference in one dict, the reference's under REF_NAME
set all $schematic
dict for {name device} $reference {
    dict set all REF_$name $device
}

# MOS fingers
set dummies 0
set reference_parts 0
foreach finger $fingers {
    if {[dict get $finger kind] ne "mos"} {
        continue
    }
    lassign [dict get $finger nets] drain gate source body
    if {$drain eq $source} {
        incr dummies
        continue
    }
    set matches {}
    dict for {name device} $all {
        if {[dict get $device model] ne [dict get $finger model]} {
            continue
        }
        lassign [dict get $device nets] d g s b
        if {$g ne $gate || $b ne $body} {
            continue
        }
        if {$d eq $drain && $s eq $source} {
            lappend matches [list $name 0]
        } elseif {$d eq $source && $s eq $drain} {
            lappend matches [list $name 1]
        }
    }
    if {[llength $matches] == 0} {
        fail "the finger [describe $finger] matches no device"
    }
    if {[llength $matches] > 1} {
        fail "the finger [describe $finger] matches [join [lmap match $matches {lindex $match 0}] { and }]"
    }
    lassign [lindex $matches 0] name exchanged
    if {[string match REF_* $name]} {
        incr reference_parts
        continue
    }
    # A finger drawn with its drain and source exchanged gives its source side to the drain
    set parameters [dict get $finger parameters]
    if {$exchanged} {
        foreach {a b} {ad as pd ps} {
            set swap [dict get $parameters $a]
            dict set parameters $a [dict get $parameters $b]
            dict set parameters $b $swap
        }
    }
    add_part $name $parameters
}

# The one W and the one L of a device's fingers or units, or a failure that names the values.
proc one_size {parts what name} {
    set size {}
    foreach key {w l} {
        set values [lsort -unique -real [lmap part $parts {dict get $part $key}]]
        if {[llength $values] != 1} {
            fail "the $what of $name have unequal [string toupper $key]: [join [lmap value $values {number $value}] {, }]"
        }
        lappend size [lindex $values 0]
    }
    return $size
}

# The one device that a part matches, or a failure that names what it matched.
proc one_match {matches what} {
    if {[llength $matches] != 1} {
        fail "the $what matches [expr {[llength $matches] ? [join $matches { and }] : {no device}}]"
    }
    return [lindex $matches 0]
}

# Parts of one kind whose two nets differ. A part with both ends on one net is a dummy, and
# is counted.
proc live_parts {kind} {
    global fingers dummies
    set result {}
    foreach part $fingers {
        if {[dict get $part kind] ne $kind} {
            continue
        }
        lassign [dict get $part nets] a b
        if {$a eq $b} {
            incr dummies
            continue
        }
        lappend result $part
    }
    return $result
}

# MIM units
foreach unit [live_parts mim] {
    lassign [dict get $unit nets] top bottom
    set matches {}
    dict for {name device} $all {
        if {[dict get $device model] eq [dict get $unit model] && [dict get $device nets] eq [list $top $bottom]} {
            lappend matches $name
        }
    }
    set name [one_match $matches "MIM unit [describe $unit]"]
    if {[string match REF_* $name]} {
        incr reference_parts
        continue
    }
    add_part $name [dict get $unit parameters]
}

# Resistor segments are joined into strings through the inner nodes (the unnamed net_* nodes
# between segments), and every string must end on exactly two nets of the core or the
# reference.
set segments [live_parts res]
set owner {}
set strings {}
for {set index 0} {$index < [llength $segments]} {incr index} {
    if {[dict exists $owner $index]} {
        continue
    }
    set members [list $index]
    dict set owner $index 1
    set queue [list $index]
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        foreach net [lrange [dict get [lindex $segments $current] nets] 0 1] {
            if {![is_inner $net]} {
                continue
            }
            for {set other 0} {$other < [llength $segments]} {incr other} {
                if {![dict exists $owner $other] && $net in [lrange [dict get [lindex $segments $other] nets] 0 1]} {
                    dict set owner $other 1
                    lappend members $other
                    lappend queue $other
                }
            }
        }
    }
    lappend strings $members
}
foreach members $strings {
    set ends {}
    set inner {}
    set length 0.0
    foreach index $members {
        set segment [lindex $segments $index]
        set length [expr {$length + [dict get $segment parameters l]}]
        foreach net [lrange [dict get $segment nets] 0 1] {
            if {[is_inner $net]} {
                dict incr inner $net
            } else {
                lappend ends $net
            }
        }
    }
    set first [lindex $segments [lindex $members 0]]
    set models [lsort -unique [lmap index $members {dict get [lindex $segments $index] model}]]
    set joints [lsort -unique [dict values $inner]]
    if {[llength $ends] != 2 || ([llength $joints] > 0 && $joints ne "2") || [llength $models] != 1} {
        fail "the resistor segments [join [lmap index $members {dict get [lindex $segments $index] name}] {, }] do not run in series between two nets"
    }
    lassign $ends a b
    if {[string match XREF_* $a] || [string match XREF_* $b]} {
        incr reference_parts
        continue
    }
    set matches {}
    dict for {name device} $all {
        if {[dict get $device kind] eq "res" && [dict get $device model] eq [dict get $first model] &&
            [lsort [lrange [dict get $device nets] 0 1]] eq [lsort $ends]} {
            lappend matches $name
        }
    }
    set description "resistor string [join [lmap index $members {dict get [lindex $segments $index] name}] {, }] from $a to $b"
    set name [one_match $matches $description]
    if {[string match REF_* $name]} {
        incr reference_parts
        continue
    }
    if {[llength [dict get $schematic $name fingers]] > 0} {
        fail "the $description is a second string for $name"
    }
    add_part $name [dict create l $length]
}

# one line per schematic device
set lines {}
dict for {name device} $schematic {
    set parts [dict get $device fingers]
    set count [llength $parts]
    if {$count == 0} {
        fail "$name of hb_nmccb_core has no finger in $extracted_path"
    }
    set nets [join [dict get $device nets]]
    set model [dict get $device model]
    set drawn [dict get $device parameters]
    switch [dict get $device kind] {
        mos {
            lassign [one_size $parts fingers $name] w l
            # LVS adds the widths of parallel fingers, so only the total must agree
            set multiplier [expr {[dict exists $drawn m] ? [dict get $drawn m] : 1}]
            set width [expr {[dict get $drawn w] * $multiplier}]
            if {abs($count * $w - $width) > 1e-6 * $width} {
                fail "$name is drawn as $count [expr {$count == 1 ? "finger" : "fingers"}] of W [number $w] um, [number [expr {$count * $w}]] um in all, where the schematic has W [number [dict get $drawn w]] um times m [number $multiplier], [number $width] um"
            }
            set means {}
            foreach key {ad as pd ps} {
                set sum [tcl::mathop::+ 0.0 {*}[lmap part $parts {dict get $part $key}]]
                lappend means "$key=[number [expr {$sum / $count}]]"
            }
            lappend lines "$name $nets $model L=[number $l] W=[number $w] nf=1 m=$count mult=$count [join $means]"
        }
        mim {
            lassign [one_size $parts units $name] w l
            lappend lines "$name $nets $model W=[number $w] L=[number $l] m=$count mult=$count"
        }
        res {
            lappend lines "$name $nets $model L=[number [dict get [lindex $parts 0] l]] mult=1 m=1"
        }
    }
}

# wiring capacitors among the core's nets
set kept 0
set left 0
set left_farads 0.0
set wiring {}
foreach capacitor $capacitors {
    lassign $capacitor name a b farads
    if {$a in $core_nets && $b in $core_nets} {
        lappend wiring "$name $a $b [number $farads]"
        incr kept
    } else {
        incr left
        set left_farads [expr {$left_farads + $farads}]
    }
}

set output [list \
    "* hb_nmccb from $extracted_path, its core folded into the schematic's devices by model/extracted.tcl" \
    "* $dummies dummies and $reference_parts fingers, units and strings of the reference dropped, $kept wiring capacitors kept" \
    "* $left wiring capacitors left out (on the reference's inside nets or between resistor segments), [format %.3f [expr {$left_farads * 1e15}]] fF in all" \
    ".subckt hb_nmccb [join [dict get $block ports]]" \
    [join $reference_line] \
    [join $core_line] \
    ".ends" \
    "" \
    ".subckt hb_nmccb_core [join [dict get $core ports]]"]
lappend output {*}$lines
if {$kept > 0} {
    lappend output "* wiring" {*}$wiring
}
lappend output ".ends"
puts [join $output \n]
