# xschem script for scripts/pictures.py: writes the loaded schematic as SVG to $env(HB_SVG).
# Run as: HB_SVG=out.svg xschem -x -q -r --rcfile xschemrc --script scripts/schematic_svg.tcl NAME.sch

set long_side 1200
set short_side_min 300
set margin 0.04

# Box of one free text in schematic units, from xschem's SVG font (size 52 per unit of
# scale, lines 1.147 sizes apart) and an average Sans-Serif glyph of 0.6 sizes.
proc text_box {text x y rot flip xscale yscale} {
    set lines [split $text \n]
    set longest 0
    foreach line $lines {
        set longest [expr {max($longest, [string length $line])}]
    }
    set width [expr {$longest * 52.0 * $xscale * 0.6}]
    set height [expr {[llength $lines] * 52.0 * $yscale * 1.147}]

    set xs {}
    set ys {}
    foreach {dx dy} [list 0 0 $width 0 0 $height $width $height] {
        if {$flip} {set dx [expr {-$dx}]}
        switch -- [expr {$rot % 4}] {
            0 {set rx $dx; set ry $dy}
            1 {set rx [expr {-$dy}]; set ry $dx}
            2 {set rx [expr {-$dx}]; set ry [expr {-$dy}]}
            3 {set rx $dy; set ry [expr {-$dx}]}
        }
        lappend xs [expr {$x + $rx}]
        lappend ys [expr {$y + $ry}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# T records of a schematic file, each joined over the lines of a multi-line text
proc free_texts {file} {
    set channel [open $file]
    set content [read $channel]
    close $channel
    set texts {}
    set record ""
    foreach line [split $content \n] {
        append record $line \n
        if {![info complete $record]} continue
        if {[string index $record 0] eq "T"} {
            if {[llength $record] < 8} {
                error "$file: garbled text record [string range $record 0 40]"
            }
            lappend texts [lrange $record 1 7]
        }
        set record ""
    }
    return $texts
}

# xschem reports a Tcl error in a script and still exits 0, so every failure is caught here and exits 1
if {[catch {
    set schematic [xschem get schname]
    if {![file isfile $schematic]} {
        error "no schematic $schematic"
    }
    if {[xschem get instances] == 0} {
        error "$schematic has no instances"
    }

    # xschem puts a placeholder where a symbol is not found and draws on
    set missing {}
    foreach entry [xschem symbols] {
        set symbol [lindex $entry 1]
        if {[xschem getprop symbol $symbol type] eq "missing"} {
            lappend missing $symbol
        }
    }
    if {[llength $missing] > 0} {
        error "$schematic uses symbols that are not found: [join $missing {, }]"
    }

    # Without a display xschem leaves free texts out of its drawing box, so their
    # boxes are added here and the area is given to the SVG export.
    xschem select_all
    lassign [xschem get bbox_selected] x1 y1 x2 y2
    xschem unselect_all
    foreach text [free_texts $schematic] {
        lassign [text_box {*}$text] tx1 ty1 tx2 ty2
        set x1 [expr {min($x1, $tx1)}]
        set y1 [expr {min($y1, $ty1)}]
        set x2 [expr {max($x2, $tx2)}]
        set y2 [expr {max($y2, $ty2)}]
    }
    set pad [expr {$margin * max($x2 - $x1, $y2 - $y1)}]
    set x1 [expr {$x1 - $pad}]
    set y1 [expr {$y1 - $pad}]
    set x2 [expr {$x2 + $pad}]
    set y2 [expr {$y2 + $pad}]
    if {$x2 - $x1 >= $y2 - $y1} {
        set width $long_side
        set height [expr {max($short_side_min, round($long_side * ($y2 - $y1) / ($x2 - $x1)))}]
    } else {
        set height $long_side
        set width [expr {max($short_side_min, round($long_side * ($x2 - $x1) / ($y2 - $y1)))}]
    }

    # light colours and no grid, to sit on a document page
    set dark_colorscheme 0
    set draw_grid 0
    xschem build_colors
    xschem print svg $env(HB_SVG) $width $height $x1 $y1 $x2 $y2
} message]} {
    puts stderr "schematic_svg: $message"
    exit 1
}
exit 0
