# Hand model of the NMCCB amplifier at one operating point.
#
# We read the device parameters that an ngspice op run prints for hb_nmccb_core and stamp
# them into a nodal small-signal model of the amplifier's signal nodes. Two views are worked
# from it: the closed-form figures of the NMCCB paper (Section IV, equations 10 to 15) with
# the nesting conditions of the local loops, and the exact rational A(s) = N(s)/D(s), from
# which the loop's crossover and margin, its zeros and the follower's closed-loop poles (the
# roots of D + N) follow. The input offset budget is worked from the same print.

namespace eval nmccb {
    # Signal nodes of each stamped device: drain, gate and source of a MOS, the two ends of a
    # capacitor or resistor. Every other net ("-") is an AC ground, the tail included. M8's
    # gate line VCG is held only by the diode M15, so it is a node of its own. A gate
    # on in+ or in- takes plus or minus half of vin. For a push-pull stage 3, M10's gate
    # becomes V2 here and M10 joins stage3 below.
    variable circuit {
        M1  {D1  in+ -}
        M2  {V1  in- -}
        M3  {D1  D1 -}
        M4  {V1  D1 -}
        M6  {V2  V1 -}
        M7  {X   -  -}
        M8  {V2  VCG X}
        M9  {OUT V2 -}
        M10 {OUT -  -}
        M11 {Y   Y  -}
        M12 {YD  Y  -}
        M13 {YC  -  -}
        M14 {V1  -  -}
        M15 {VCG VCG -}
        M16 {VCG -  -}
        M17 {YC  YC Y}
        M18 {V1  YC YD}
        C1  {Y   OUT}
        C2  {X   OUT}
        C3  {V1R -}
        R1  {V1  V1R}
    }

    # Roles in the closed-form figures and the offset budget (mirror input first). The
    # damping capacitor behind its resistor counts in C1 of the closed form.
    variable roles {
        pair    {M1 M2}
        load    {M3 M4}
        stage2  M6
        stage3  M9
        cg      M8
        buffer  {M11 M12}
        sources {M13 M14}
        cc1     C1
        cc2     C2
        damping {R1 C3}
    }

    # Output node of each gain stage and the nodes folded into it for its DC resistance
    variable stages {
        V1  {D1 V1R Y YC YD}
        V2  {X}
        OUT {}
    }

    # Threshold mismatch coefficients (mV um). The kit draws them for each device, as
    # sigma VT = A / sqrt(W L mult), so a pair's difference carries both devices' shares.
    variable avt {nfet_g5v0d10v5 8.2 pfet_g5v0d10v5 12}

    # What the model reads for each kind of device
    variable needs {
        mos {gm gds gmbs id vds cgg cgs cgd cdg cdd cds csg csd css capbd capbs cgso cgdo w l m}
        cap {capacitance}
        res {resistance}
    }

    # Scale of s in the polynomials (rad/s), to keep their coefficients in range
    variable scale 1e6

    variable loads_pf {0 1 10 25 50 100}
}

# Reading the op print

proc nmccb::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Text of a file, or an error that names what the file should hold.
proc nmccb::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Returns a dict from device (M9, C1, R1) to a dict of its kind, kit element, path and values.
proc nmccb::read_op {path} {
    set text [read_text $path "nmccb: cannot read the op file"]

    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^@([mcr])\.(\S+)\.([a-z0-9_]+)\[([a-z0-9_]+)\]\s*=\s*(\S+)$} $line -> letter instance element parameter value]} {
            error "nmccb: line $number of $path is not a device parameter: $line"
        }
        if {![is_number $value]} {
            error "nmccb: line $number of $path has no number for $instance $parameter: $value"
        }
        set device [string toupper [regsub {^x} [lindex [split $instance .] end] ""]]
        set kind [dict get {m mos c cap r res} $letter]

        if {[dict exists $devices $device]} {
            set known [dict get $devices $device]
            if {[dict get $known path] ne $instance || [dict get $known element] ne $element} {
                error "nmccb: $device is printed both as [dict get $known path].[dict get $known element] and as $instance.$element in $path"
            }
            if {[dict exists $known values $parameter]} {
                error "nmccb: $device $parameter is printed twice in $path (line $number)"
            }
        } else {
            dict set devices $device [dict create kind $kind element $element path $instance values {}]
        }
        dict set devices $device values $parameter [expr {double($value)}]
    }
    return $devices
}

proc nmccb::kind {device} {
    switch -glob -- $device {
        M* {return mos}
        C* {return cap}
        R* {return res}
    }
    error "nmccb: $device is neither a MOS, a capacitor nor a resistor"
}

# Every device that the tables name, with every parameter the model needs
proc nmccb::require {devices} {
    variable circuit
    variable roles
    variable needs
    set wanted [dict keys $circuit]
    dict for {role names} $roles {
        lappend wanted {*}$names
    }
    foreach device [lsort -unique -dictionary $wanted] {
        set kind [kind $device]
        if {![dict exists $devices $device]} {
            error "nmccb: the op print has no device $device"
        }
        if {[dict get $devices $device kind] ne $kind} {
            error "nmccb: $device is printed as a [dict get $devices $device kind], not a $kind"
        }
        foreach parameter [dict get $needs $kind] {
            if {![dict exists $devices $device values $parameter]} {
                error "nmccb: the op print has no $parameter for $device"
            }
        }
    }
}

proc nmccb::value {devices device parameter} {
    dict get $devices $device values $parameter
}

# nfet_g5v0d10v5 from msky130_fd_pr__nfet_g5v0d10v5
proc nmccb::device_type {devices device} {
    regsub {^m?sky130_fd_pr__} [dict get $devices $device element] "" type
    return $type
}

# Small-signal matrices

# Signal nodes in the order they first appear in the circuit table
proc nmccb::signal_nodes {} {
    variable circuit
    set order {}
    dict for {device terminals} $circuit {
        foreach node $terminals {
            if {$node ni {- in+ in-} && $node ni $order} {
                lappend order $node
            }
        }
    }
    foreach node {V1 OUT} {
        if {$node ni $order} {
            error "nmccb: the circuit table has no node $node"
        }
    }
    return $order
}

proc nmccb::zeros {rows columns} {
    lrepeat $rows [lrepeat $columns 0.0]
}

proc nmccb::add_entry {matrixName row column value} {
    upvar 1 $matrixName matrix
    lset matrix $row $column [expr {[lindex $matrix $row $column] + $value}]
}

# A two-terminal admittance between nodes a and b (index -1 for an AC ground)
proc nmccb::add_branch {matrixName a b value} {
    upvar 1 $matrixName matrix
    foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$i >= 0 && $j >= 0} {
            add_entry matrix $i $j [expr {$sign * $value}]
        }
    }
}

# The conductance and capacitance matrices of the signal nodes (currents leaving each
# node), the currents that vin injects (a conductance and a capacitance part per node) and
# the load on OUT (F)
proc nmccb::network {devices load} {
    variable circuit
    require $devices

    set order [signal_nodes]
    set size [llength $order]
    set conductance [zeros $size $size]
    set capacitance [zeros $size $size]
    set input [lrepeat $size 0.0]
    set input_charge [lrepeat $size 0.0]

    dict for {device terminals} $circuit {
        set index {}
        foreach node $terminals {
            lappend index [lsearch -exact $order $node]
        }
        set half [expr {[lindex $terminals 1] eq "in+" ? 0.5 : ([lindex $terminals 1] eq "in-" ? -0.5 : 0.0)}]
        set p [dict get $devices $device values]
        switch [kind $device] {
            cap {
                add_branch capacitance {*}$index [dict get $p capacitance]
                continue
            }
            res {
                if {[dict get $p resistance] <= 0} {
                    error "nmccb: $device has a resistance of [dict get $p resistance]"
                }
                add_branch conductance {*}$index [expr {1.0 / [dict get $p resistance]}]
                continue
            }
        }
        if {[dict get $p vds] < 0} {
            error "nmccb: $device runs with its drain and source swapped (vds [dict get $p vds]), which the stamps do not cover"
        }
        lassign [stamps $p] current charge
        foreach row {d g s} i $index {
            if {$i < 0} continue
            foreach column {d g s} j $index {
                if {$j < 0} continue
                if {[dict exists $current $row]} {
                    add_entry conductance $i $j [dict get $current $row $column]
                }
                add_entry capacitance $i $j [dict get $charge $row $column]
            }
            if {$half != 0} {
                if {[dict exists $current $row]} {
                    lset input $i [expr {[lindex $input $i] - $half * [dict get $current $row g]}]
                }
                lset input_charge $i [expr {[lindex $input_charge $i] - $half * [dict get $charge $row g]}]
            }
        }
    }
    set out [lsearch -exact $order OUT]
    add_entry capacitance $out $out $load

    dict create order $order conductance $conductance capacitance $capacitance \
        input $input input_charge $input_charge load $load
}

# Conductance and capacitance stamps of a MOS (rows and columns d, g, s, the body at AC
# ground), from the kit's transcapacitances as the BSIM4 load routine stamps them in forward
# mode, overlaps and junctions included
proc nmccb::stamps {p} {
    dict with p {
        set current [dict create \
            d [dict create g $gm d $gds s [expr {-($gm + $gds + $gmbs)}]] \
            s [dict create g [expr {-$gm}] d [expr {-$gds}] s [expr {$gm + $gds + $gmbs}]]]
        set charge [dict create \
            g [dict create g [expr {$cgg + $cgso + $cgdo}] d [expr {$cgd - $cgdo}] s [expr {$cgs - $cgso}]] \
            d [dict create g [expr {$cdg - $cgdo}] d [expr {$cdd + $capbd + $cgdo}] s $cds] \
            s [dict create g [expr {$csg - $cgso}] d $csd s [expr {$css + $capbs + $cgso}]]]
    }
    list $current $charge
}

# The load mirror's pole at D1, which the nodal model leaves out: the diode's conductance
# over the capacitance of its gate and drain, the mirror output's gate and the pair's drain
proc nmccb::mirror_pole {devices} {
    variable roles
    lassign [dict get $roles load] diode mirror
    set side [lindex [dict get $roles pair] 0]
    lassign [stamps [dict get $devices $diode values]] current charge
    set conductance [expr {[dict get $current d g] + [dict get $current d d]}]
    set capacitance 0.0
    foreach row {g d} {
        foreach column {g d} {
            set capacitance [expr {$capacitance + [dict get $charge $row $column]}]
        }
    }
    lassign [stamps [dict get $devices $mirror values]] - charge
    set capacitance [expr {$capacitance + [dict get $charge g g]}]
    lassign [stamps [dict get $devices $side values]] - charge
    set capacitance [expr {$capacitance + [dict get $charge d d]}]
    if {$capacitance <= 0} {
        error "nmccb: the op print gives no capacitance at the mirror node of $diode"
    }
    expr {$conductance / $capacitance}
}

# A parameter of a role's devices, summed or averaged
proc nmccb::figure {devices role parameter {how sum}} {
    variable roles
    set total 0.0
    set names [dict get $roles $role]
    foreach device $names {
        set total [expr {$total + [value $devices $device $parameter]}]
    }
    if {$how eq "mean"} {
        set total [expr {$total / [llength $names]}]
    }
    return $total
}

proc nmccb::entry {network matrix a b} {
    set order [dict get $network order]
    lindex [dict get $network $matrix] [lsearch -exact $order $a] [lsearch -exact $order $b]
}

# Solves a x = b for a small dense real matrix, by elimination with partial pivoting
proc nmccb::solve {a b} {
    set n [llength $a]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [list [lindex $b $i]]]
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $a $pivot $k] == 0} {
            error "nmccb: singular conductance matrix"
        }
        set row [lindex $a $pivot]
        lset a $pivot [lindex $a $k]
        lset a $k $row
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $a $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# DC conductance at a node with other nodes folded in (the Schur complement)
proc nmccb::folded_conductance {network node folded} {
    set result [entry $network conductance $node $node]
    if {[llength $folded] == 0} {
        return $result
    }
    set block {}
    set column {}
    foreach a $folded {
        set row {}
        foreach b $folded {
            lappend row [entry $network conductance $a $b]
        }
        lappend block $row
        lappend column [entry $network conductance $a $node]
    }
    set x [solve $block $column]
    foreach a $folded value $x {
        set result [expr {$result - [entry $network conductance $node $a] * $value}]
    }
    return $result
}

# Closed-form figures

# The small-signal quantities of the paper, read from the devices and the nodal matrices
proc nmccb::quantities {devices network} {
    variable roles
    variable stages
    set cc1 [value $devices [dict get $roles cc1] capacitance]
    set cc2 [value $devices [dict get $roles cc2] capacitance]
    lassign [dict get $roles damping] resistor capacitor
    set damping [value $devices $capacitor capacitance]

    set resistances {}
    dict for {node folded} $stages {
        lappend resistances [expr {1.0 / [folded_conductance $network $node $folded]}]
    }
    lassign $resistances r1 r2 r3

    dict create \
        gm1 [figure $devices pair gm mean] \
        gm2 [figure $devices stage2 gm] \
        gm3 [figure $devices stage3 gm] \
        gmcg [expr {[figure $devices cg gm] + [figure $devices cg gmbs]}] \
        gmbu [value $devices [lindex [dict get $roles buffer] end] gm] \
        r1 $r1 \
        r2 $r2 \
        r3 $r3 \
        c1 [expr {[entry $network capacitance V1 V1] + $damping}] \
        c2 [entry $network capacitance V2 V2] \
        cout [entry $network capacitance OUT OUT] \
        cx [expr {[entry $network capacitance X X] - $cc2}] \
        cy [expr {[entry $network capacitance Y Y] - $cc1}] \
        cc1 $cc1 \
        cc2 $cc2 \
        rd [value $devices $resistor resistance] \
        cd $damping
}

# Unity crossing of a loop gain a / (s (1 + s b)): w^2 (1 + w^2 b^2) = a^2
proc nmccb::crossing {a b} {
    if {$b == 0} {
        return $a
    }
    set ab [expr {$a * $b}]
    expr {sqrt((sqrt(1.0 + 4.0 * $ab * $ab) - 1.0) / 2.0) / $b}
}

# Paper equations 10 to 15 (angular frequencies in rad/s)
proc nmccb::closed_form {q} {
    dict with q {
        set adc [expr {$gm1 * $r1 * $gm2 * $r2 * $gm3 * $r3}]
        set p1 [expr {1.0 / ($r1 * $cc1 * $gm2 * $r2 * $gm3 * $r3)}]
        set zcg [expr {$gmcg / ($cc2 + $cx)}]
        set zbu [expr {$gmbu / ($cc1 + $cy)}]
        set gbw [expr {$gm1 / $cc1}]
        set p3 [expr {$gm2 * $cc1 / ($c1 * $cc2)}]
    }
    set pm [expr {90.0 + (atan($gbw / $zbu) - atan($gbw / $p3)) * 180.0 / acos(-1)}]
    dict create adc $adc p1 $p1 zcg $zcg zbu $zbu gbw $gbw p3 $p3 pm $pm
}

# The V1 local loop, gm2 CC1 / (s C1 CC2) rolled off by the outer buffer's input, must
# cross unity below gmBU/(CC1 + Cy) and below the inner loop's crossover. The inner loop,
# gm3 CC2 / (s C2 COUT) rolled off by the common-gate input, must cross below
# gmCG/(CC2 + Cx). COUT is the whole capacitance on OUT with X and Y held.
proc nmccb::nesting {q} {
    dict with q {
        set zcg [expr {$gmcg / ($cc2 + $cx)}]
        set zbu [expr {$gmbu / ($cc1 + $cy)}]
        set outer [crossing [expr {$gm2 * $cc1 / ($c1 * $cc2)}] [expr {1.0 / $zbu}]]
        set inner [crossing [expr {$gm3 * $cc2 / ($c2 * $cout)}] [expr {1.0 / $zcg}]]
    }
    set conditions [list \
        v1_bu $outer $zbu "V1 loop below the outer buffer's zero" \
        v1_inner $outer $inner "V1 loop below the inner loop's crossover" \
        inner_cg $inner $zcg "inner loop below the common-gate input pole"]
    set result [dict create v1_crossing $outer inner_crossing $inner]
    foreach {name loop limit text} $conditions {
        dict set result $name [dict create loop $loop limit $limit ratio [expr {$loop / $limit}] text $text]
    }
    # the V1 loop's binding limit is the lower one
    set worst [expr {max([dict get $result v1_bu ratio], [dict get $result v1_inner ratio])}]
    dict set result v1_worst $worst
    dict set result met [expr {$worst < 1.0 && [dict get $result inner_cg ratio] < 1.0}]
    return $result
}

# Polynomials, as lists of coefficients from the constant term up

proc nmccb::poly_add {a b} {
    set result {}
    set size [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $size} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend result [expr {$x + $y}]
    }
    return $result
}

proc nmccb::poly_scale {a k} {
    set result {}
    foreach x $a {
        lappend result [expr {$x * $k}]
    }
    return $result
}

proc nmccb::poly_multiply {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

proc nmccb::poly_is_zero {a} {
    foreach x $a {
        if {$x != 0} {
            return 0
        }
    }
    return 1
}

# Determinant of a square matrix of polynomials, by cofactor expansion down the rows with
# the minors kept by their set of columns, so that each is worked once
proc nmccb::poly_determinant {matrix} {
    set memo [dict create]
    minor_determinant matrix memo 0 [expr {(1 << [llength $matrix]) - 1}]
}

proc nmccb::minor_determinant {matrixName memoName row columns} {
    upvar 1 $matrixName matrix $memoName memo
    if {$columns == 0} {
        return {1.0}
    }
    if {[dict exists $memo $columns]} {
        return [dict get $memo $columns]
    }
    set result {0.0}
    set sign 1.0
    for {set j 0} {$j < [llength $matrix]} {incr j} {
        if {!($columns & (1 << $j))} continue
        set element [lindex $matrix $row $j]
        if {![poly_is_zero $element]} {
            set term [poly_multiply $element [minor_determinant matrix memo [expr {$row + 1}] [expr {$columns & ~(1 << $j)}]]]
            set result [poly_add $result [poly_scale $term $sign]]
        }
        set sign [expr {-$sign}]
    }
    dict set memo $columns $result
    return $result
}

# N(p) and D(p) of vout/vin with s = scale p
proc nmccb::transfer {network} {
    variable scale
    set order [dict get $network order]
    set g [dict get $network conductance]
    set c [dict get $network capacitance]
    set size [llength $order]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [list [lindex $g $i $j] [expr {$scale * [lindex $c $i $j]}]]
        }
        lappend matrix $row
    }
    set denominator [poly_determinant $matrix]

    # Cramer's rule, summed over the nodes that vin drives
    set out [lsearch -exact $order OUT]
    set numerator {0.0}
    set network_input [dict get $network input]
    set network_charge [dict get $network input_charge]
    for {set in 0} {$in < $size} {incr in} {
        set drive [list [lindex $network_input $in] [expr {$scale * [lindex $network_charge $in]}]]
        if {[poly_is_zero $drive]} continue
        set minor {}
        foreach row [lreplace $matrix $in $in] {
            lappend minor [lreplace $row $out $out]
        }
        set sign [expr {($in + $out) % 2 ? -1.0 : 1.0}]
        set term [poly_multiply $drive [poly_determinant $minor]]
        set numerator [poly_add $numerator [poly_scale $term $sign]]
    }
    dict create numerator $numerator denominator $denominator
}

# Complex numbers as {re im}

proc nmccb::c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc nmccb::c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc nmccb::c_abs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# Value and derivative of a real polynomial at a complex point, by Horner's rule
proc nmccb::poly_eval {coefficients z} {
    set p {0.0 0.0}
    set dp {0.0 0.0}
    for {set k [expr {[llength $coefficients] - 1}]} {$k >= 0} {incr k -1} {
        set dp [c_mul $dp $z]
        lset dp 0 [expr {[lindex $dp 0] + [lindex $p 0]}]
        lset dp 1 [expr {[lindex $dp 1] + [lindex $p 1]}]
        set p [c_mul $p $z]
        lset p 0 [expr {[lindex $p 0] + [lindex $coefficients $k]}]
    }
    list $p $dp
}

# Starting points on circles from the upper convex hull of (k, log |a_k|), so that roots
# decades apart start near their own magnitudes.
proc nmccb::starting_points {coefficients} {
    set n [expr {[llength $coefficients] - 1}]
    set hull {}
    for {set k 0} {$k <= $n} {incr k} {
        set a [lindex $coefficients $k]
        if {$a == 0} continue
        set point [list $k [expr {log(abs($a))}]]
        while {[llength $hull] >= 2} {
            lassign [lindex $hull end-1] k1 y1
            lassign [lindex $hull end] k2 y2
            if {($k2 - $k1) * ([lindex $point 1] - $y1) - ($y2 - $y1) * ($k - $k1) >= 0} {
                set hull [lrange $hull 0 end-1]
            } else {
                break
            }
        }
        lappend hull $point
    }
    set pi [expr {acos(-1)}]
    set points {}
    foreach left [lrange $hull 0 end-1] right [lrange $hull 1 end] {
        lassign $left k1 y1
        lassign $right k2 y2
        set count [expr {$k2 - $k1}]
        set radius [expr {exp(($y1 - $y2) / $count)}]
        for {set j 0} {$j < $count} {incr j} {
            set angle [expr {2 * $pi * $j / $count + 2 * $pi * $k1 / $n + 0.4}]
            lappend points [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
        }
    }
    return $points
}

# Roots of a real polynomial by the Aberth-Ehrlich iteration. A root stops moving once its
# step is below 1e-14 of its magnitude or its residual is at the rounding level of the
# evaluation. Roots whose imaginary part is below 1e-10 of their magnitude are returned real.
proc nmccb::poly_roots {coefficients {iterations 500}} {
    while {[llength $coefficients] > 0 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    if {[llength $coefficients] == 0} {
        error "nmccb: the zero polynomial has no roots to give"
    }
    set roots {}
    while {[lindex $coefficients 0] == 0} {
        lappend roots {0.0 0.0}
        set coefficients [lrange $coefficients 1 end]
    }
    set n [expr {[llength $coefficients] - 1}]
    if {$n == 0} {
        return $roots
    }
    set lead [lindex $coefficients end]
    set coefficients [poly_scale $coefficients [expr {1.0 / $lead}]]
    set magnitudes {}
    foreach a $coefficients {
        lappend magnitudes [expr {abs($a)}]
    }

    set z [starting_points $coefficients]
    set done [lrepeat $n 0]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        for {set k 0} {$k < $n} {incr k} {
            if {[lindex $done $k]} continue
            set zk [lindex $z $k]
            lassign [poly_eval $coefficients $zk] p dp
            lassign [poly_eval $magnitudes [list [c_abs $zk] 0.0]] bound
            if {[c_abs $p] <= 8e-16 * [lindex $bound 0]} {
                lset done $k 1
                continue
            }
            set ratio [c_div $p $dp]
            set sum {0.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $k} continue
                lassign $zk zr zi
                lassign [lindex $z $j] jr ji
                set term [c_div {1.0 0.0} [list [expr {$zr - $jr}] [expr {$zi - $ji}]]]
                set sum [list [expr {[lindex $sum 0] + [lindex $term 0]}] [expr {[lindex $sum 1] + [lindex $term 1]}]]
            }
            set product [c_mul $ratio $sum]
            set step [c_div $ratio [list [expr {1.0 - [lindex $product 0]}] [expr {-[lindex $product 1]}]]]
            set next [list [expr {[lindex $zk 0] - [lindex $step 0]}] [expr {[lindex $zk 1] - [lindex $step 1]}]]
            lset z $k $next
            if {[c_abs $step] <= 1e-14 * [c_abs $next]} {
                lset done $k 1
            }
        }
        if {[lsearch $done 0] < 0} break
    }
    if {[lsearch $done 0] >= 0} {
        error "nmccb: the root finder did not settle in $iterations passes on {$coefficients}"
    }
    # a real polynomial's complex roots come in exact conjugate pairs
    set complex {}
    foreach root $z {
        lassign $root re im
        if {abs($im) <= 1e-10 * hypot($re, $im)} {
            lappend roots [list $re 0.0]
        } else {
            lappend complex $root
        }
    }
    while {[llength $complex] > 0} {
        set root [lindex $complex 0]
        set complex [lrange $complex 1 end]
        set best -1
        set distance Inf
        set i 0
        foreach other $complex {
            set d [c_abs [list [expr {[lindex $other 0] - [lindex $root 0]}] [expr {[lindex $other 1] + [lindex $root 1]}]]]
            if {$d < $distance} {
                set best $i
                set distance $d
            }
            incr i
        }
        if {$best < 0} {
            error "nmccb: the root finder left [lindex $root 0] [lindex $root 1]j without its conjugate"
        }
        set other [lindex $complex $best]
        set complex [lreplace $complex $best $best]
        set re [expr {([lindex $root 0] + [lindex $other 0]) / 2.0}]
        set im [expr {(abs([lindex $root 1]) + abs([lindex $other 1])) / 2.0}]
        lappend roots [list $re $im] [list $re [expr {-$im}]]
    }
    return $roots
}

# Roots in rad/s of a polynomial in p = s / scale, sorted by magnitude
proc nmccb::roots_rad {coefficients} {
    variable scale
    set result {}
    foreach root [poly_roots $coefficients] {
        lassign $root re im
        lappend result [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    lsort -real -command nmccb::by_magnitude $result
}

# By magnitude. Roots of equal magnitude go by falling imaginary part, then by falling real
# part, so that a conjugate pair lists its positive half first.
proc nmccb::by_magnitude {a b} {
    set x [c_abs $a]
    set y [c_abs $b]
    if {abs($x - $y) > 1e-12 * max($x, $y)} {
        return [expr {$x < $y ? -1 : 1}]
    }
    lassign $a a_re a_im
    lassign $b b_re b_im
    if {$a_im != $b_im} {
        return [expr {$a_im > $b_im ? -1 : 1}]
    }
    expr {$a_re > $b_re ? -1 : ($a_re < $b_re ? 1 : 0)}
}

# Frequency response

# Phase of (j w - r) for a root r, continuous in w
proc nmccb::root_phase {root w} {
    lassign $root re im
    if {$re > 0} {
        return [expr {acos(-1) + atan2($im - $w, $re)}]
    }
    expr {atan2($w - $im, -$re)}
}

# Magnitude and unwrapped phase (degrees) of N/D at w rad/s, the phase from the roots and
# anchored to the sign of the DC gain.
proc nmccb::response {transfer zeros poles w} {
    variable scale
    set point [list 0.0 [expr {$w / $scale}]]
    lassign [poly_eval [dict get $transfer numerator] $point] n
    lassign [poly_eval [dict get $transfer denominator] $point] d
    set magnitude [expr {[c_abs $n] / [c_abs $d]}]
    set phase 0.0
    foreach root $zeros {
        set phase [expr {$phase + [root_phase $root $w] - [root_phase $root 0.0]}]
    }
    foreach root $poles {
        set phase [expr {$phase - [root_phase $root $w] + [root_phase $root 0.0]}]
    }
    set dc [expr {[lindex [dict get $transfer numerator] 0] / [lindex [dict get $transfer denominator] 0]}]
    if {$dc < 0} {
        set phase [expr {$phase + acos(-1)}]
    }
    list $magnitude [expr {$phase * 180.0 / acos(-1)}]
}

# Crossings of 0 dB on a sweep from a thousandth of the lowest root to a thousand times the
# highest, 100 points a decade. The last downward crossing is refined by 60 bisections and
# gives GBW (rad/s) and the phase margin.
proc nmccb::margin {transfer} {
    set numerator [dict get $transfer numerator]
    set denominator [dict get $transfer denominator]
    if {[lindex $denominator 0] == 0} {
        error "nmccb: A(s) has a pole at the origin, so there is no DC gain"
    }
    set zeros [roots_rad $numerator]
    set poles [roots_rad $denominator]
    set magnitudes {}
    foreach root [concat $zeros $poles] {
        lappend magnitudes [c_abs $root]
    }
    set low [expr {log10([tcl::mathfunc::min {*}$magnitudes]) - 3}]
    set high [expr {log10([tcl::mathfunc::max {*}$magnitudes]) + 3}]
    set points [expr {int(ceil(($high - $low) * 100))}]

    set crossings 0
    set last {}
    set previous {}
    for {set i 0} {$i <= $points} {incr i} {
        set w [expr {10 ** ($low + ($high - $low) * $i / $points)}]
        set above [expr {[lindex [response $transfer $zeros $poles $w] 0] > 1.0}]
        if {$previous ne "" && $above != [lindex $previous 1]} {
            incr crossings
            if {!$above} {
                set last [list [lindex $previous 0] $w]
            }
        }
        set previous [list $w $above]
    }
    if {[lindex $previous 1]} {
        error "nmccb: A(s) is still above 0 dB at [format %.3g [expr {[lindex $previous 0] / 2 / acos(-1)}]] Hz, so there is no last crossing"
    }
    if {$last eq ""} {
        error "nmccb: A(s) never crosses 0 dB"
    }

    lassign $last a b
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($a * $b)}]
        if {[lindex [response $transfer $zeros $poles $middle] 0] > 1.0} {
            set a $middle
        } else {
            set b $middle
        }
    }
    set w [expr {sqrt($a * $b)}]
    set phase [lindex [response $transfer $zeros $poles $w] 1]
    dict create gbw $w pm [expr {180.0 + $phase}] crossings $crossings zeros $zeros poles $poles
}

# Closed-loop poles of the follower, the roots of D + N, with frequency and damping ratio
proc nmccb::follower_poles {transfer} {
    annotate [roots_rad [poly_add [dict get $transfer denominator] [dict get $transfer numerator]]]
}

# Roots as {re im magnitude zeta}. A root at the origin is given a damping ratio of 0,
# because as a pole it neither decays nor grows.
proc nmccb::annotate {roots} {
    set result {}
    foreach root $roots {
        set magnitude [c_abs $root]
        set zeta [expr {$magnitude > 0 ? -[lindex $root 0] / $magnitude : 0.0}]
        lappend result [list {*}$root $magnitude $zeta]
    }
    return $result
}

# The least damping ratio of a list of poles {re im magnitude zeta}
proc nmccb::least_damping {poles} {
    set least {}
    foreach pole $poles {
        set zeta [lindex $pole 3]
        if {$least eq "" || $zeta < $least} {
            set least $zeta
        }
    }
    if {$least eq ""} {
        error "nmccb: no poles to judge"
    }
    return $least
}

# Closed-loop response of the follower

# Magnitude (dB) of the follower's N/(D + N) at a frequency (Hz)
proc nmccb::closed_loop_db {transfer hertz} {
    variable scale
    set numerator [dict get $transfer numerator]
    set denominator [poly_add [dict get $transfer denominator] $numerator]
    set point [list 0.0 [expr {2.0 * acos(-1) * $hertz / $scale}]]
    set n [c_abs [lindex [poly_eval $numerator $point] 0]]
    set d [c_abs [lindex [poly_eval $denominator $point] 0]]
    if {$n == 0 || $d == 0} {
        error "nmccb: the closed loop has a [expr {$n == 0 ? "zero" : "pole"}] on the axis at $hertz Hz"
    }
    expr {20.0 * log10($n / $d)}
}

# Peak of the closed-loop magnitude above its value at 1 mHz, on the loop bench's sweep of 100
# points a decade up to 1 GHz
proc nmccb::closed_loop_peaking {transfer} {
    set start [closed_loop_db $transfer 1e-3]
    set peak $start
    for {set i 1} {$i <= 1200} {incr i} {
        set peak [expr {max($peak, [closed_loop_db $transfer [expr {10 ** (-3 + $i / 100.0)}]])}]
    }
    expr {$peak - $start}
}

proc nmccb::closed_loop_lines {devices} {
    variable loads_pf
    set lines [list "closed-loop peaking of the follower at each load"]
    foreach pf $loads_pf {
        set transfer [transfer [network $devices [expr {$pf * 1e-12}]]]
        lappend lines [line closed_loop_peaking_db_${pf}pf [closed_loop_peaking $transfer]]
    }
    return $lines
}

# Offset budget

# Sigma of one device's threshold (mV), from its own area (w l m) and kind
proc nmccb::device_sigma {devices device} {
    variable avt
    set type [device_type $devices $device]
    if {![dict exists $avt $type]} {
        error "nmccb: no mismatch coefficient for $device ($type)"
    }
    set area [expr {[value $devices $device w] * [value $devices $device l] * [value $devices $device m] * 1e12}]
    expr {[dict get $avt $type] / sqrt($area)}
}

# Sigma of the threshold difference of two devices (mV)
proc nmccb::pair_sigma {devices a b} {
    expr {hypot([device_sigma $devices $a], [device_sigma $devices $b])}
}

# Input-referred sigmas (mV) of each share and their root-sum-square. Both devices of each
# mirror steer the same output device's current, so a mirror's share carries that device's gm.
# The buffer's feed source reaches V1 through the buffer's mirror (gain gm12/gm11) and its
# return source directly, so each source carries its own gm.
proc nmccb::offset {devices q} {
    variable roles
    set gm1 [dict get $q gm1]
    lassign [dict get $roles load] diode mirror
    lassign [dict get $roles buffer] buffer_diode buffer_mirror
    lassign [dict get $roles sources] feed return
    set stage1_gain [expr {$gm1 * [dict get $q r1]}]
    set buffer_gain [expr {[value $devices $buffer_mirror gm] / [value $devices $buffer_diode gm]}]
    set feed_share [expr {$buffer_gain * [value $devices $feed gm] * [device_sigma $devices $feed]}]
    set return_share [expr {[value $devices $return gm] * [device_sigma $devices $return]}]
    set shares [dict create \
        pair [pair_sigma $devices {*}[dict get $roles pair]] \
        load [expr {[pair_sigma $devices $diode $mirror] * [value $devices $mirror gm] / $gm1}] \
        buffer [expr {[pair_sigma $devices $buffer_diode $buffer_mirror] * [dict get $q gmbu] / $gm1}] \
        sources [expr {hypot($feed_share, $return_share) / $gm1}] \
        stage2 [expr {[pair_sigma $devices [dict get $roles stage2] $diode] / $stage1_gain}]]
    set sum 0.0
    foreach share [dict values $shares] {
        set sum [expr {$sum + $share * $share}]
    }
    dict set shares rss [expr {sqrt($sum)}]
    return $shares
}

# Report

proc nmccb::hz {w} {
    expr {$w / 2.0 / acos(-1)}
}

proc nmccb::line {name value} {
    return [format "%s = %.5g" $name $value]
}

proc nmccb::root_lines {prefix roots} {
    set lines {}
    set i 0
    foreach root $roots {
        incr i
        lassign $root re im
        lappend lines [line ${prefix}${i}_re_hz [hz $re]] [line ${prefix}${i}_im_hz [hz $im]]
    }
    return $lines
}

proc nmccb::pole_lines {heading poles} {
    set lines [list $heading]
    foreach pole $poles {
        lassign $pole re im magnitude zeta
        lappend lines [format "  %+.4e %+.4ej Hz   |f| %.4e Hz   zeta %+.3f" [hz $re] [hz $im] [hz $magnitude] $zeta]
    }
    return $lines
}

# Every figure at a load (F), as lines
proc nmccb::report {devices load} {
    variable loads_pf
    variable circuit
    set network [network $devices $load]
    set q [quantities $devices $network]
    set hand [closed_form $q]
    set nest [nesting $q]
    set transfer [transfer $network]
    set loop [margin $transfer]
    set poles [follower_poles $transfer]

    set lines [list "load = [format %g [expr {$load * 1e12}]] pF"]
    foreach device [dict keys $circuit] {
        if {[kind $device] eq "mos"} {
            lappend lines [line id_[string tolower $device]_ua [expr {[value $devices $device id] * 1e6}]]
        }
    }
    foreach {name key factor} {
        gm1_us gm1 1e6 gm2_us gm2 1e6 gm3_us gm3 1e6 gmcg_us gmcg 1e6 gmbu_us gmbu 1e6
        r1_mohm r1 1e-6 r2_mohm r2 1e-6 r3_mohm r3 1e-6
        c1_pf c1 1e12 c2_pf c2 1e12 cout_pf cout 1e12 cx_pf cx 1e12 cy_pf cy 1e12
        cc1_pf cc1 1e12 cc2_pf cc2 1e12 rd_kohm rd 1e-3 cd_pf cd 1e12
    } {
        lappend lines [line $name [expr {[dict get $q $key] * $factor}]]
    }

    lappend lines "closed form, paper equations 10 to 15" \
        [line adc_db [expr {20 * log10([dict get $hand adc])}]] \
        [line p1_hz [hz [dict get $hand p1]]] \
        [line z_cg_hz [hz [dict get $hand zcg]]] \
        [line z_bu_hz [hz [dict get $hand zbu]]] \
        [line gbw_mhz [expr {[hz [dict get $hand gbw]] / 1e6}]] \
        [line p3_hz [hz [dict get $hand p3]]] \
        [line pm_deg [dict get $hand pm]] \
        [line z_damping_hz [hz [expr {1.0 / ([dict get $q rd] * [dict get $q cd])}]]]

    lappend lines "nesting of the local loops" \
        [line v1_loop_hz [hz [dict get $nest v1_crossing]]] \
        [line inner_loop_hz [hz [dict get $nest inner_crossing]]]
    foreach name {v1_bu v1_inner inner_cg} {
        set condition [dict get $nest $name]
        lappend lines [format "  %s: %.4g Hz against %.4g Hz, ratio %.3f, %s" [dict get $condition text] \
            [hz [dict get $condition loop]] [hz [dict get $condition limit]] [dict get $condition ratio] \
            [expr {[dict get $condition ratio] < 1.0 ? "met" : "not met"}]] \
            [line nest_${name}_ratio [dict get $condition ratio]]
    }
    lappend lines [line nest_v1_worst_ratio [dict get $nest v1_worst]] "nesting_met = [dict get $nest met]"

    lappend lines "nodal model" \
        [line loop_adc_db [expr {20 * log10(abs([lindex [dict get $transfer numerator] 0] / [lindex [dict get $transfer denominator] 0]))}]] \
        [line loop_gbw_mhz [expr {[hz [dict get $loop gbw]] / 1e6}]] \
        [line loop_pm_deg [dict get $loop pm]] \
        "loop_crossings = [dict get $loop crossings]" \
        "open_loop_rhp_poles = [right_half [dict get $loop poles]]" \
        [line mirror_pole_hz [hz [mirror_pole $devices]]]
    lappend lines {*}[pole_lines "open-loop poles, sorted by magnitude" [annotate [dict get $loop poles]]]
    lappend lines {*}[pole_lines "zeros, sorted by magnitude" [annotate [dict get $loop zeros]]]
    lappend lines {*}[root_lines zero [dict get $loop zeros]]
    lappend lines {*}[pole_lines "closed-loop poles of the follower, sorted by magnitude" $poles]
    lappend lines {*}[root_lines pole $poles]
    lappend lines [line zeta_min [least_damping $poles]]

    lappend lines "least damping ratio of the follower at each load"
    foreach pf $loads_pf {
        set poles [follower_poles [transfer [network $devices [expr {$pf * 1e-12}]]]]
        lappend lines {*}[pole_lines "closed-loop poles at $pf pF" $poles]
        lappend lines [line zeta_min_${pf}pf [least_damping $poles]]
    }

    lappend lines "input offset budget, sigmas"
    dict for {name share} [offset $devices $q] {
        lappend lines [line vos_${name}_mv $share]
    }
    return $lines
}

proc nmccb::right_half {roots} {
    set count 0
    foreach root $roots {
        if {[lindex $root 0] > 0} {
            incr count
        }
    }
    return $count
}
