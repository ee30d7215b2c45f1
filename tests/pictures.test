package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts pictures.py]
set work [file join $root build tests pictures]
set cases [file join $root tests cases]
set rcfile [file join $root xschemrc]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set layers [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]

# Runs a command and returns its exit status followed by its stderr lines that start with "pictures:".
proc run {args} {
    set err [file join $::work run.err]
    set status 0
    if {[catch {exec {*}$args > [file join $::work run.out] 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $message]
        }
        set status [lindex $code 2]
    }
    set channel [open $err]
    set lines [split [read $channel] \n]
    close $channel
    set result [list $status]
    foreach line $lines {
        if {[string match "pictures:*" $line]} {
            lappend result [string map [list $::work/ "" $::cases/ ""] $line]
        }
    }
    return $result
}

proc layout {name args} {
    run $::python $::script layout --layers $::layers {*}$args \
        [file join $::work $name.gds] [file join $::work $name.png]
}

proc schematic {name args} {
    run $::python $::script schematic --rcfile $::rcfile {*}$args \
        [file join $::cases pictures_$name.sch] [file join $::work $name.svg]
}

proc png_size {name} {
    set channel [open [file join $::work $name.png] rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"} {
        return "not a PNG"
    }
    binary scan [string range $header 16 23] IuIu width height
    list $width $height
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc svg_size {name} {
    set text [read_file [file join $::work $name.svg]]
    if {![regexp {<svg [^>]*width="(\d+)" height="(\d+)"} $text -> width height]} {
        return "no svg element"
    }
    list $width $height
}

# A text element whose anchor lies inside the frame, or nothing
proc svg_text {name wanted} {
    set text [read_file [file join $::work $name.svg]]
    lassign [svg_size $name] width height
    foreach {-> x y content} [regexp -all -inline {<text [^>]*translate\(([-\d.]+), ([-\d.]+)\)[^>]*>([^<]*)</text>} $text] {
        if {$content eq $wanted && $x >= 0 && $x <= $width && $y >= 0 && $y <= $height} {
            return $content
        }
    }
    return ""
}

proc leftovers {} {
    lsort [glob -nocomplain -tails -directory $::work -types {f hidden} .*]
}

proc stale {name extension} {
    set channel [open [file join $::work $name.$extension] w]
    puts $channel "picture of an earlier run"
    close $channel
}

# cases
file delete -force $work
file mkdir $work
set generated [run $python [file join $cases pictures_cases.py] $work]

set channel [open [file join $work garbled.gds] wb]
expr {srand(131)}
for {set i 0} {$i < 512} {incr i} {
    puts -nonewline $channel [binary format c [expr {int(rand() * 256)}]]
}
close $channel

set channel [open [file join $work no_entries.lyp] w]
puts $channel {<?xml version="1.0" encoding="utf-8"?>}
puts $channel {<layer-properties></layer-properties>}
close $channel

# setup
test pictures-1.1 {the test layouts are written} -body {
    set generated
} -result 0

test pictures-1.2 {the kit's layer properties are there} -body {
    file isfile $layers
} -result 1

# layouts
test pictures-2.1 {a wide cell gives a PNG 1600 px wide with the cell's proportions} -body {
    list [layout wide] [png_size wide]
} -result {0 {1600 800}}

test pictures-2.2 {a tall cell gives a PNG 1600 px high with the cell's proportions} -body {
    list [layout tall] [png_size tall]
} -result {0 {800 1600}}

test pictures-2.3 {a short side of 201 px is kept} -body {
    list [layout short_201] [png_size short_201]
} -result {0 {1600 201}}

test pictures-2.4 {a short side of 199 px is raised to 200 px} -body {
    list [layout short_199] [png_size short_199]
} -result {0 {1600 200}}

test pictures-2.5 {a PNG goes into a folder that does not exist yet} -body {
    list [run $python $script layout --layers $layers [file join $work wide.gds] [file join $work new wide.png]] \
        [file isfile [file join $work new wide.png]]
} -result {0 1}

test pictures-2.6 {a listed shape of one database unit beside an unlisted one draws one pixel, which is enough} -body {
    list [layout one_pixel] [png_size one_pixel]
} -result {0 {1600 800}}

# layouts that fail
test pictures-3.1 {a missing GDS fails and removes the earlier PNG} -body {
    stale missing png
    list [layout missing] [file exists [file join $work missing.png]]
} -result {{1 {pictures: no such file missing.gds}} 0}

test pictures-3.2 {a garbled GDS fails and removes the earlier PNG} -body {
    stale garbled png
    set result [layout garbled]
    list [lindex $result 0] [string match "pictures: garbled.gds cannot be read: *" [lindex $result 1]] \
        [file exists [file join $work garbled.png]]
} -result {1 1 0}

test pictures-3.3 {a top cell without shapes fails} -body {
    list [layout empty_cell] [file exists [file join $work empty_cell.png]]
} -result {{1 {pictures: empty_cell.gds: top cell empty_cell is empty}} 0}

test pictures-3.4 {a cell on no layer of the layer properties gives a blank image and fails} -body {
    list [layout unlisted_layer] [file exists [file join $work unlisted_layer.png]]
} -result [list [list 1 "pictures: unlisted_layer.gds: no layer of unlisted_layer is drawn with $layers"] 0]

test pictures-3.5 {a GDS with two top cells fails} -body {
    layout two_tops
} -result {1 {pictures: two_tops.gds has 2 top cells, expected exactly one}}

test pictures-3.6 {a GDS with no cell fails} -body {
    layout no_cell
} -result {1 {pictures: no_cell.gds has 0 top cells, expected exactly one}}

test pictures-3.7 {a missing layer properties file fails} -body {
    stale wide png
    list [layout wide --layers [file join $work nokit.lyp]] [file exists [file join $work wide.png]]
} -result {{1 {pictures: no such file nokit.lyp}} 0}

test pictures-3.8 {a layer properties file without entries fails} -body {
    layout wide --layers [file join $work no_entries.lyp]
} -result {1 {pictures: no_entries.lyp gives no layers}}

test pictures-3.9 {a failed picture leaves no scratch file} -body {
    leftovers
} -result {}

# schematics
test pictures-4.1 {a wide schematic gives an SVG 1200 px wide that holds its free texts on every side} -body {
    list [schematic wide] [lindex [svg_size wide] 0] [expr {[lindex [svg_size wide] 1] < 1200}] \
        [svg_text wide "left of and above the resistor,"] [svg_text wide "on two lines"] \
        [svg_text wide "far right of the resistor"]
} -result {0 1200 1 {left of and above the resistor,} {on two lines} {far right of the resistor}}

test pictures-4.2 {a tall schematic gives an SVG 1200 px high that holds its free texts on every side} -body {
    list [schematic tall] [lindex [svg_size tall] 1] [expr {[lindex [svg_size tall] 0] < 1200}] \
        [svg_text tall "left of and above the resistor,"] [svg_text tall "far below the resistor"]
} -result {0 1200 1 {left of and above the resistor,} {far below the resistor}}

test pictures-4.3 {the SVG draws the resistor's instance name} -body {
    svg_text wide R1
} -result R1

# schematics that fail
test pictures-5.1 {a symbol that is not found fails and removes the earlier SVG} -body {
    stale missing_symbol svg
    list [schematic missing_symbol] [file exists [file join $work missing_symbol.svg]]
} -result {{1 {pictures: xschem exited 1 on pictures_missing_symbol.sch:}} 0}

test pictures-5.2 {the failure names the symbol that is not found} -body {
    string match "*uses symbols that are not found: devices/nokit_res.sym*" [read_file [file join $work run.err]]
} -result 1

test pictures-5.3 {a schematic without instances fails} -body {
    list [schematic no_instance] [file exists [file join $work no_instance.svg]]
} -result {{1 {pictures: xschem exited 1 on pictures_no_instance.sch:}} 0}

test pictures-5.4 {a text record cut short fails} -body {
    list [schematic garbled_text] \
        [string match "*garbled text record*" [read_file [file join $work run.err]]]
} -result {{1 {pictures: xschem exited 1 on pictures_garbled_text.sch:}} 1}

test pictures-5.5 {a missing schematic fails} -body {
    schematic nothing
} -result {1 {pictures: no such file pictures_nothing.sch}}

test pictures-5.6 {a missing xschemrc fails} -body {
    run $python $script schematic --rcfile [file join $work nokit_xschemrc] \
        [file join $cases pictures_wide.sch] [file join $work wide.svg]
} -result {1 {pictures: no such file nokit_xschemrc}}

test pictures-5.7 {xschem missing from PATH fails} -body {
    file mkdir [file join $work empty_path]
    # A pyenv shim needs PATH, so the interpreter is named by its own path.
    set interpreter [exec $python -c {import sys; print(sys.executable)}]
    run env PATH=[file join $work empty_path] $interpreter $script schematic --rcfile $rcfile \
        [file join $cases pictures_wide.sch] [file join $work wide.svg]
} -result {1 {pictures: xschem is not on PATH}}

test pictures-5.8 {a failed schematic leaves no scratch file} -body {
    leftovers
} -result {}

# usage
test pictures-6.1 {no arguments fail with a usage error} -body {
    lindex [run $python $script] 0
} -result 2

cleanupTests
