# Argument checks of the hbprim MOS primitives and guard ring, with one Magic run.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require hbprim

set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5

# plain Tcl
test mos_prims-1.1 {the checks run in a tclsh without Magic} -body {
    info commands ::magic::*
} -result {}

# mirror length and width
test mirror-1.1 {an L of 0.495 um is refused} -body {
    hbprim::mirror $nfet -l 0.495
} -returnCodes error -result {hbprim: L of 0.495 um is under the nfet_g5v0d10v5 minimum of 0.5 um}

test mirror-1.2 {an L of 0.5 um is accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-l 0.5}] l
} -result 0.5

test mirror-1.3 {the pfet has the same L limit} -body {
    hbprim::mirror $pfet -l 0.495
} -returnCodes error -result {hbprim: L of 0.495 um is under the pfet_g5v0d10v5 minimum of 0.5 um}

test mirror-1.4 {a W of 0.415 um is refused} -body {
    hbprim::mirror $nfet -w 0.415
} -returnCodes error -result {hbprim: W of 0.415 um is under the nfet_g5v0d10v5 minimum of 0.42 um}

test mirror-1.5 {a W of 0.42 um is accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-w 0.42}] w
} -result 0.42

test mirror-1.6 {a W of 2.0025 um is off the grid} -body {
    hbprim::mirror $nfet -w 2.0025
} -returnCodes error -result {hbprim: 2.0025 um is off the 5 nm grid}

test mirror-1.7 {a W of 2.005 um is on the grid} -body {
    dict get [hbprim::mirror_plan $nfet {-w 2.005}] w
} -result 2.005

test mirror-1.8 {an off-grid L is refused} -body {
    hbprim::mirror $nfet -l 1.0025
} -returnCodes error -result {hbprim: 1.0025 um is off the 5 nm grid}

test mirror-1.9 {a negative W is refused} -body {
    hbprim::mirror $nfet -w -2
} -returnCodes error -result {hbprim: W must be a positive number, not '-2'}

test mirror-1.10 {a W half a picometre off the grid is refused} -body {
    hbprim::mirror $nfet -w 2.0000005
} -returnCodes error -result {hbprim: 2.0000005 um is off the 5 nm grid}

test mirror-1.11 {a W of NaN is refused with the library's message} -body {
    hbprim::mirror $nfet -w NaN
} -returnCodes error -result {hbprim: W must be a positive number, not 'NaN'}

test mirror-1.12 {a W of Inf is refused with the library's message} -body {
    hbprim::mirror $nfet -w Inf
} -returnCodes error -result {hbprim: W must be a positive number, not 'Inf'}

test mirror-1.13 {an option with two dashes is refused} -body {
    hbprim::mirror $nfet --w 2
} -returnCodes error -match glob -result {hbprim: unknown option --w, expected one of *}

# mirror fingers
test mirror-2.1 {three fingers per unit are refused} -body {
    hbprim::mirror $nfet -fingers 3
} -returnCodes error -result {hbprim: a mirror unit needs an even finger count (source at both ends), not 3}

test mirror-2.2 {two fingers per unit are accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-fingers 2}] fingers
} -result 2

test mirror-2.3 {one finger per unit is refused} -body {
    hbprim::mirror $nfet -fingers 1
} -returnCodes error -result {hbprim: fingers must be a whole number of at least 2, not '1'}

# mirror device
test mirror-3.1 {an unknown device is refused} -body {
    hbprim::mirror nokit_fet
} -returnCodes error -result {hbprim: unknown device 'nokit_fet', expected one of nfet_g5v0d10v5 pfet_g5v0d10v5}

test mirror-3.2 {a pfet mirror takes VDD as its source} -body {
    dict get [hbprim::mirror_plan $pfet {}] source
} -result VDD

# mirror ratio
test mirror-4.1 {a ratio of one entry is refused} -body {
    hbprim::mirror $nfet -ratio 4
} -returnCodes error -result {hbprim: a mirror ratio needs an input and at least one output, not '4'}

test mirror-4.2 {a ratio of two entries is accepted and centred} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {1 4}}] order
} -result {1 1 0 1 1}

test mirror-4.3 {a ratio entry of 0 is refused} -body {
    hbprim::mirror $nfet -ratio {1 0}
} -returnCodes error -result {hbprim: ratio entry must be a whole number of at least 1, not '0'}

# AB was drawn here before the centroid rule: A sits at unit 0 and B at unit 1.
test mirror-4.4 {a ratio of {1 1} in two-finger units has no common-centroid order and is refused} -body {
    hbprim::mirror $nfet -ratio {1 1}
} -returnCodes error -result {hbprim: mirror ratio '1 1' has 2 groups of an odd unit count and so no symmetric order of whole units; give -fingers a multiple of 4 to split the units in halves or double the ratio}

test mirror-4.5 {an empty ratio is refused} -body {
    hbprim::mirror $nfet -ratio {}
} -returnCodes error -result {hbprim: ratio must be a non-empty list, not ''}

test mirror-4.6 {a ratio of {1 1} in four-finger units is drawn as ABBA in two-finger halves} -body {
    set plan [hbprim::mirror_plan $nfet {-ratio {1 1} -fingers 4}]
    list [dict get $plan order] [dict get $plan unit]
} -result {{0 1 1 0} 2}

test mirror-4.7 {a ratio of {1 1} in six-finger units cannot be halved and is refused} -body {
    hbprim::mirror $nfet -ratio {1 1} -fingers 6
} -returnCodes error -result {hbprim: mirror ratio '1 1' has 2 groups of an odd unit count and so no symmetric order of whole units; give -fingers a multiple of 4 to split the units in halves or double the ratio}

test mirror-4.8 {a ratio of {1 1} in eight-finger units is halved into four-finger units} -body {
    set plan [hbprim::mirror_plan $nfet {-ratio {1 1} -fingers 8}]
    list [dict get $plan order] [dict get $plan unit]
} -result {{0 1 1 0} 4}

test mirror-4.9 {a ratio of {2 2} is ABBA in whole units} -body {
    set plan [hbprim::mirror_plan $nfet {-ratio {2 2}}]
    list [dict get $plan order] [dict get $plan unit]
} -result {{0 1 1 0} 2}

test mirror-4.10 {a ratio of {1 2} has its one odd group in the middle} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {1 2}}] order
} -result {1 0 1}

test mirror-4.11 {a ratio of {1 3} in two-finger units is refused} -body {
    hbprim::mirror $nfet -ratio {1 3}
} -returnCodes error -result {hbprim: mirror ratio '1 3' has 2 groups of an odd unit count and so no symmetric order of whole units; give -fingers a multiple of 4 to split the units in halves or double the ratio}

test mirror-4.12 {a ratio of {1 3} in four-finger units is halved} -body {
    set plan [hbprim::mirror_plan $nfet {-ratio {1 3} -fingers 4}]
    list [dict get $plan order] [dict get $plan unit]
} -result {{1 0 1 1 1 1 0 1} 2}

test mirror-4.13 {a ratio of {3 3} in two-finger units is refused} -body {
    hbprim::mirror $nfet -ratio {3 3}
} -returnCodes error -result {hbprim: mirror ratio '3 3' has 2 groups of an odd unit count and so no symmetric order of whole units; give -fingers a multiple of 4 to split the units in halves or double the ratio}

test mirror-4.14 {a ratio of {1 1 2} in two-finger units is refused} -body {
    hbprim::mirror $nfet -ratio {1 1 2}
} -returnCodes error -result {hbprim: mirror ratio '1 1 2' has 2 groups of an odd unit count and so no symmetric order of whole units; give -fingers a multiple of 4 to split the units in halves or double the ratio}

test mirror-4.15 {a ratio of {1 1 2} in four-finger units is halved} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {1 1 2} -fingers 4}] order
} -result {2 0 1 2 2 1 0 2}

test mirror-4.16 {a ratio of {3 3 1} is refused with a pattern named as a way out, because a common-centroid order exists} -body {
    hbprim::mirror $nfet -ratio {3 3 1}
} -returnCodes error -result {hbprim: mirror ratio '3 3 1' has 3 groups of an odd unit count and so no symmetric order of whole units; give -fingers a multiple of 4 to split the units in halves or double the ratio, or give a common-centroid -pattern}

test mirror-4.17 {a ratio of {1 4} in four-finger units stays in whole units} -body {
    set plan [hbprim::mirror_plan $nfet {-ratio {1 4} -fingers 4}]
    list [dict get $plan order] [dict get $plan unit]
} -result {{1 1 0 1 1} 4}

test mirror-4.18 {every order drawn for ratios of two or three entries of 1 to 4 is common centroid and holds the ratio} -body {
    set bad {}
    foreach a {1 2 3 4} {
        foreach b {1 2 3 4} {
            foreach c {{} 1 2 3 4} {
                set ratio [concat $a $b $c]
                set plan [hbprim::mirror_plan $nfet [list -ratio $ratio -fingers 4]]
                set order [dict get $plan order]
                set factor [expr {4 / [dict get $plan unit]}]
                if {[catch {hbprim::centroid_check $ratio $order [llength $ratio]}]} {
                    lappend bad $ratio
                }
                set group 0
                foreach entry $ratio {
                    if {[llength [lsearch -all $order $group]] != $factor * $entry} {
                        lappend bad "$ratio count"
                    }
                    incr group
                }
                if {$order ne [lreverse $order]} {
                    lappend bad "$ratio symmetry"
                }
            }
        }
    }
    set bad
} -result {}

# mirror nets
test mirror-5.1 {one net for a ratio of two entries is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -nets IN
} -returnCodes error -result {hbprim: mirror needs one net for each ratio entry, got 'IN' for '1 4'}

test mirror-5.2 {three nets for a ratio of two entries are refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -nets {IN OUT OUT2}
} -returnCodes error -result {hbprim: mirror needs one net for each ratio entry, got 'IN OUT OUT2' for '1 4'}

test mirror-5.3 {two nets for a ratio of two entries are accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {1 4} -nets {REF OUT}}] nets
} -result {REF OUT}

# An empty -nets is the default and stands for the derived names, so it cannot be refused.
test mirror-5.4 {an empty -nets takes the derived names} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {1 2 2} -nets {}}] nets
} -result {IN OUT OUT2}

test mirror-5.5 {a net that is also the source is refused} -body {
    hbprim::mirror $nfet -nets {IN VSS}
} -returnCodes error -result {hbprim: mirror nets 'IN VSS' and source 'VSS' must all differ}

test mirror-5.6 {a net name that starts with a digit is refused} -body {
    hbprim::mirror $nfet -nets {IN 2OUT}
} -returnCodes error -result {hbprim: '2OUT' is not a usable net name}

# mirror pattern
test mirror-6.1 {a pattern letter past the ratio is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -pattern BBCBB
} -returnCodes error -result {hbprim: pattern 'BBCBB' uses 'C', outside A to B}

test mirror-6.2 {a lower-case pattern letter is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -pattern bbabb
} -returnCodes error -result {hbprim: pattern 'bbabb' uses 'b', outside A to B}

test mirror-6.3 {a pattern with too few B units is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -pattern BBAB
} -returnCodes error -result {hbprim: pattern 'BBAB' does not hold 4 units of B}

test mirror-6.4 {a pattern with too many A units is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -pattern BBAABB
} -returnCodes error -result {hbprim: pattern 'BBAABB' does not hold 1 units of A}

# BABBB was accepted here before the centroid rule, with A at unit 1 and B at 2.25.
test mirror-6.5 {a pattern that holds the ratio off centre is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -pattern BABBB
} -returnCodes error -result {hbprim: pattern 'BABBB' is not common centroid, the centroid of A is at unit 1 and the row centre at unit 2}

test mirror-6.6 {a common-centroid pattern that holds the ratio is accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {1 4} -pattern BBABB}] order
} -result {1 1 0 1 1}

test mirror-6.7 {a pattern one place off centre is refused} -body {
    hbprim::mirror $nfet -ratio {1 4} -pattern BBBAB
} -returnCodes error -result {hbprim: pattern 'BBBAB' is not common centroid, the centroid of A is at unit 3 and the row centre at unit 2}

test mirror-6.8 {a common-centroid pattern that is not symmetric is accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-ratio {3 3 1} -pattern ABBCAAB}] order
} -result {0 1 1 2 0 0 1}

test mirror-6.9 {a pattern with A centred and B off centre names B} -body {
    hbprim::mirror $nfet -ratio {3 3 1} -pattern ABBBAAC
} -returnCodes error -result {hbprim: pattern 'ABBBAAC' is not common centroid, the centroid of B is at unit 2 and the row centre at unit 3}

test mirror-6.10 {a pattern with B centred and A off centre names A} -body {
    hbprim::mirror $nfet -ratio {3 3 1} -pattern BAAABBC
} -returnCodes error -result {hbprim: pattern 'BAAABBC' is not common centroid, the centroid of A is at unit 2 and the row centre at unit 3}

test mirror-6.11 {a pattern of twice the units in four-finger units is drawn in halves} -body {
    set plan [hbprim::mirror_plan $nfet {-ratio {1 1} -fingers 4 -pattern ABBA}]
    list [dict get $plan order] [dict get $plan unit] [llength [dict get $plan gates]]
} -result {{0 1 1 0} 2 10}

test mirror-6.12 {a pattern of twice the units in two-finger units is counted in whole units} -body {
    hbprim::mirror $nfet -ratio {1 1} -pattern ABBA
} -returnCodes error -result {hbprim: pattern 'ABBA' does not hold 1 units of A}

test mirror-6.13 {a pattern in halves with the wrong count is refused} -body {
    hbprim::mirror $nfet -ratio {1 3} -fingers 4 -pattern AAABBBBB
} -returnCodes error -result {hbprim: pattern 'AAABBBBB' does not hold 2 half units of A}

test mirror-6.14 {a pattern in halves off centre is refused} -body {
    hbprim::mirror $nfet -ratio {1 1} -fingers 4 -pattern ABAB
} -returnCodes error -result {hbprim: pattern 'ABAB' is not common centroid, the centroid of A is at unit 1 and the row centre at unit 1.5}

# mirror options
test mirror-7.1 {an unknown option is refused} -body {
    hbprim::mirror $nfet -width 2
} -returnCodes error -result {hbprim: unknown option -width, expected one of -w -l -fingers -ratio -dummies -nets -source -body -ring -pattern -at}

test mirror-7.2 {an option without its value is refused} -body {
    hbprim::mirror $nfet -w 2 -l
} -returnCodes error -result {hbprim: options come in pairs, got '-w 2 -l'}

test mirror-7.3 {a ring flag other than 0 or 1 is refused} -body {
    hbprim::mirror $nfet -ring 2
} -returnCodes error -result {hbprim: ring must be 0 or 1, not '2'}

test mirror-7.4 {an off-grid place is refused} -body {
    hbprim::mirror $nfet -at {0.0025 0}
} -returnCodes error -result {hbprim: 0.0025 um is off the 5 nm grid}

test mirror-7.5 {an on-grid place is accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-at {0.005 -1}}] at
} -result {0.005 -1}

# mirror body
test mirror-8.1 {an nfet mirror on its own source takes VSS as its body} -body {
    dict get [hbprim::mirror_plan $nfet {-source NX}] body
} -result VSS

test mirror-8.2 {a pfet mirror takes VDD as its body} -body {
    dict get [hbprim::mirror_plan $pfet {-source NX}] body
} -result VDD

test mirror-8.3 {a body that is one of the mirror nets is refused} -body {
    hbprim::mirror $nfet -nets {IN OUT} -body OUT
} -returnCodes error -result {hbprim: mirror body 'OUT' must be the source or a net of its own, not one of the nets 'IN OUT'}

test mirror-8.4 {a body that is the source is accepted} -body {
    dict get [hbprim::mirror_plan $nfet {-source NX -body NX}] body
} -result NX

test mirror-8.5 {a body name with a dash is refused} -body {
    hbprim::mirror $nfet -body V-SS
} -returnCodes error -result {hbprim: 'V-SS' is not a usable net name}

test mirror-8.6 {the devices of a mirror on NX have the body as their fourth terminal} -body {
    lsort -unique [lmap line [hbprim::mirror_devices $pfet -ratio {1 2} -source NX -body VDD] {lrange $line 3 4}]
} -result {{NX VDD}}

# pair pattern rows
test diffpair-1.1 {a pattern of one row is refused} -body {
    hbprim::diffpair $nfet -pattern ABBA
} -returnCodes error -result {hbprim: pair pattern 'ABBA' must have two rows, as in ABBA/BAAB}

test diffpair-1.2 {a pattern of three rows is refused} -body {
    hbprim::diffpair $nfet -pattern ABBA/BAAB/ABBA
} -returnCodes error -result {hbprim: pair pattern 'ABBA/BAAB/ABBA' must have two rows, as in ABBA/BAAB}

test diffpair-1.3 {a pattern of two rows is accepted} -body {
    llength [dict get [hbprim::diffpair_plan $nfet {-pattern ABBA/BAAB}] rows]
} -result 2

test diffpair-1.4 {rows of unequal length are refused} -body {
    hbprim::diffpair $nfet -pattern ABBA/BAA
} -returnCodes error -result {hbprim: the rows of pair pattern 'ABBA/BAA' must be of equal, non-zero length}

# pair pattern letters
test diffpair-2.1 {a letter other than A or B is refused} -body {
    hbprim::diffpair $nfet -pattern ACCA/CAAC
} -returnCodes error -result {hbprim: pair pattern 'ACCA/CAAC' may hold only A and B}

test diffpair-2.2 {lower-case letters are refused} -body {
    hbprim::diffpair $nfet -pattern abba/baab
} -returnCodes error -result {hbprim: pair pattern 'abba/baab' may hold only A and B}

test diffpair-2.3 {unequal A and B counts are refused} -body {
    hbprim::diffpair $nfet -pattern AAAB/BAAA
} -returnCodes error -result {hbprim: pair pattern 'AAAB/BAAA' must hold as many A units as B units}

# pair common centroid
test diffpair-3.1 {AABB over AABB is not common centroid} -body {
    hbprim::diffpair $nfet -pattern AABB/AABB
} -returnCodes error -result {hbprim: pair pattern 'AABB/AABB' is not common centroid}

test diffpair-3.2 {AAAA over BBBB is not common centroid} -body {
    hbprim::diffpair $nfet -pattern AAAA/BBBB
} -returnCodes error -result {hbprim: pair pattern 'AAAA/BBBB' is not common centroid}

test diffpair-3.3 {ABBA over BAAB is accepted} -body {
    dict get [hbprim::diffpair_plan $nfet {-pattern ABBA/BAAB}] pattern
} -result ABBA/BAAB

test diffpair-3.4 {AB over BA is accepted} -body {
    dict get [hbprim::diffpair_plan $nfet {-pattern AB/BA}] pattern
} -result AB/BA

# pair size, fingers and device
test diffpair-4.1 {an L of 0.495 um is refused} -body {
    hbprim::diffpair $pfet -l 0.495
} -returnCodes error -result {hbprim: L of 0.495 um is under the pfet_g5v0d10v5 minimum of 0.5 um}

test diffpair-4.2 {an L of 0.5 um is accepted} -body {
    dict get [hbprim::diffpair_plan $pfet {-l 0.5}] l
} -result 0.5

test diffpair-4.3 {three fingers per unit are refused} -body {
    hbprim::diffpair $nfet -fingers 3
} -returnCodes error -result {hbprim: a pair unit needs an even finger count (tail at both ends), not 3}

test diffpair-4.4 {four fingers per unit are accepted} -body {
    llength [lindex [dict get [hbprim::diffpair_plan $nfet {-fingers 4 -dummies 1}] rows] 0 0]
} -result 18

test diffpair-4.5 {an unknown device is refused} -body {
    hbprim::diffpair nokit_fet
} -returnCodes error -result {hbprim: unknown device 'nokit_fet', expected one of nfet_g5v0d10v5 pfet_g5v0d10v5}

test diffpair-4.6 {an unknown option is refused} -body {
    hbprim::diffpair $nfet -ratio {1 1}
} -returnCodes error -result {hbprim: unknown option -ratio, expected one of -w -l -fingers -pattern -dummies -gates -drains -tail -body -ring -at}

# This message gives the rule but not the nets it was handed.
test diffpair-4.7 {a single gate net is refused} -body {
    hbprim::diffpair $nfet -gates INP
} -returnCodes error -result {hbprim: a pair needs two gate nets and two drain nets, not gates 'INP' and drains 'DP DN'}

# transistor
test transistor-1.1 {an unknown device is refused} -body {
    hbprim::transistor nokit_fet
} -returnCodes error -result {hbprim: unknown device 'nokit_fet', expected one of nfet_g5v0d10v5 pfet_g5v0d10v5}

test transistor-1.2 {an L of 0.495 um is refused} -body {
    hbprim::transistor $nfet -l 0.495
} -returnCodes error -result {hbprim: L of 0.495 um is under the nfet_g5v0d10v5 minimum of 0.5 um}

test transistor-1.3 {an L of 0.5 um and a W of 0.42 um are accepted} -body {
    set plan [hbprim::transistor_plan $nfet {-l 0.5 -w 0.42}]
    list [dict get $plan l] [dict get $plan w]
} -result {0.5 0.42}

# This message gives the rule but not the finger count.
test transistor-1.4 {three fingers with dummies are refused} -body {
    hbprim::transistor $nfet -fingers 3 -dummies 1
} -returnCodes error -result {hbprim: a transistor with dummies needs an even finger count, so its dummies sit on the source, not 3}

test transistor-1.5 {three fingers without dummies are accepted} -body {
    dict get [hbprim::transistor_plan $nfet {-fingers 3 -dummies 0}] columns
} -result {S D S D}

test transistor-1.6 {no finger is refused} -body {
    hbprim::transistor $nfet -fingers 0
} -returnCodes error -result {hbprim: fingers must be a whole number of at least 1, not '0'}

test transistor-1.7 {a ring flag of q is refused} -body {
    hbprim::transistor $nfet -ring q
} -returnCodes error -result {hbprim: ring must be 0 or 1, not 'q'}

test transistor-1.8 {a ring flag of 0 is accepted} -body {
    dict get [hbprim::transistor_plan $nfet {-ring 0}] ring
} -result 0

test transistor-1.9 {two nets are refused} -body {
    hbprim::transistor $nfet -nets {D G}
} -returnCodes error -result {hbprim: a transistor needs three nets {drain gate source}, not 'D G'}

test transistor-1.10 {a body that is the drain is refused} -body {
    hbprim::transistor $nfet -nets {D G S} -body D
} -returnCodes error -result {hbprim: transistor body 'D' must be the source or a net of its own, not the drain or the gate}

test transistor-1.11 {a body that is the gate is refused} -body {
    hbprim::transistor $nfet -nets {D G S} -body G
} -returnCodes error -result {hbprim: transistor body 'G' must be the source or a net of its own, not the drain or the gate}

test transistor-1.12 {a body that is the source is accepted} -body {
    lsort -unique [lmap line [hbprim::transistor_devices $nfet -nets {D G S} -body S] {lindex $line 4}]
} -result S

test transistor-1.13 {an off-grid place is refused} -body {
    hbprim::transistor $nfet -at {0 1.0025}
} -returnCodes error -result {hbprim: 1.0025 um is off the 5 nm grid}

test diffpair-4.8 {a place of three numbers is refused} -body {
    hbprim::diffpair $nfet -at {0 0 0}
} -returnCodes error -result {hbprim: -at must be {x y}, not '0 0 0'}

test diffpair-4.9 {a ring flag of 2 is refused} -body {
    hbprim::diffpair $nfet -ring 2
} -returnCodes error -result {hbprim: ring must be 0 or 1, not '2'}

# ring type
test ring-1.1 {a ring of type q is refused} -body {
    hbprim::guardring q {0 0 2 2}
} -returnCodes error -result {hbprim: guard ring type must be p (p tap in substrate) or n (n tap in nwell), not 'q'}

test ring-1.2 {rings of type p and n are accepted} -body {
    list [hbprim::guardring_check p {0 0 2 2} 0.29] [hbprim::guardring_check n {0 0 2 2} 0.29]
} -result {{} {}}

# ring box
test ring-2.1 {a box 0.995 um wide is refused} -body {
    hbprim::guardring p {0 0 0.995 2}
} -returnCodes error -result {hbprim: guard ring box '0 0 0.995 2' is smaller than 1 um a side}

test ring-2.2 {a box 0.995 um high is refused} -body {
    hbprim::guardring p {0 0 2 0.995}
} -returnCodes error -result {hbprim: guard ring box '0 0 2 0.995' is smaller than 1 um a side}

test ring-2.3 {a box of 1 um a side is accepted} -body {
    hbprim::guardring_check p {0 0 1 1} 0.29
} -result {}

# Before the check had a tolerance, 1.9 - 0.9 came out under 1.0 in floating point and
# this valid box was refused.
test ring-2.4 {a box of 1 um a side at an offset is accepted} -body {
    hbprim::guardring_check p {0.9 0.9 1.9 1.9} 0.29
} -result {}

test ring-2.5 {every 1 um box on the grid up to 10 um from the origin is accepted} -body {
    set refused {}
    for {set step 0} {$step < 2000} {incr step} {
        set low [format %.3f [expr {$step * 0.005}]]
        set high [format %.3f [expr {$low + 1.0}]]
        if {[catch {hbprim::guardring_check p [list $low $low $high $high] 0.29}]} {
            lappend refused $low
        }
    }
    set refused
} -result {}

test ring-2.6 {an inverted box is refused} -body {
    hbprim::guardring p {2 2 0 0}
} -returnCodes error -result {hbprim: guard ring box '2 2 0 0' is smaller than 1 um a side}

test ring-2.7 {a box inverted in x only is refused} -body {
    hbprim::guardring n {2 0 0 2}
} -returnCodes error -result {hbprim: guard ring box '2 0 0 2' is smaller than 1 um a side}

test ring-2.8 {a box of three numbers is refused} -body {
    hbprim::guardring p {0 0 2}
} -returnCodes error -result {hbprim: guard ring box must be {x0 y0 x1 y1}, not '0 0 2'}

test ring-2.9 {an off-grid box is refused} -body {
    hbprim::guardring p {0 0 2.0025 2}
} -returnCodes error -result {hbprim: 2.0025 um is off the 5 nm grid}

# ring width
test ring-3.1 {a width of 0.2925 um is off the grid} -body {
    hbprim::guardring p {0 0 2 2} -width 0.2925
} -returnCodes error -result {hbprim: 0.2925 um is off the 5 nm grid}

test ring-3.2 {a width of 0.285 um is under the tap minimum} -body {
    hbprim::guardring n {0 0 2 2} -width 0.285
} -returnCodes error -result {hbprim: ring width of 0.285 um is under 0.29 um, the least that holds a contact}

test ring-3.3 {widths of 0.29 and 0.295 um are accepted} -body {
    list [hbprim::guardring_check n {0 0 2 2} 0.29] [hbprim::guardring_check n {0 0 2 2} 0.295]
} -result {{} {}}

test ring-3.4 {a width of 0 is refused} -body {
    hbprim::guardring p {0 0 2 2} -width 0
} -returnCodes error -result {hbprim: ring width must be a positive number, not '0'}

test ring-3.5 {an unknown ring option is refused} -body {
    hbprim::guardring p {0 0 2 2} -w 0.29
} -returnCodes error -result {hbprim: unknown option -w, expected one of -width}

# Magic run
# One batch run draws two fresh cells: the first with a refused mirror, the second with
# an accepted one, so an empty first cell can be told apart from a save that wrote nothing.
set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
}
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests mos_prims]
file delete -force $work
file mkdir $work

set channel [open [file join $work refuse.tcl] w]
puts $channel [list lappend auto_path [file join $root lib]]
puts $channel [string map [list @NFET@ $nfet] {
    set result {}
    if {[catch {
        package require hbprim
        load refused -silent
        lappend result [catch {hbprim::mirror @NFET@ -l 0.495} message] $message
        save refused
        load accepted -silent
        lappend result [catch {hbprim::mirror @NFET@ -l 0.5} message]
        save accepted
    } message]} {
        lappend result script $message
    }
    set out [open result.txt w]
    puts $out $result
    close $out
    quit -noprompt
}]
close $channel

proc rect_lines {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    llength [lsearch -all -regexp $lines {^rect }]
}

cd $work
set magic_status [catch {
    exec magic -dnull -noconsole -rcfile $magicrc refuse.tcl < /dev/null > magic.log 2>@1
}]
cd $root

test magic-1.1 {the sky130A magicrc is there} -body {
    file isfile $magicrc
} -result 1

test magic-1.2 {Magic runs the script and quits} -body {
    list $magic_status [file isfile [file join $work result.txt]]
} -result {0 1}

test magic-1.3 {hbprim::mirror with an L of 0.495 um errors in Magic} -body {
    set channel [open [file join $work result.txt]]
    set result [string trim [read $channel]]
    close $channel
    lrange $result 0 1
} -result {1 {hbprim: L of 0.495 um is under the nfet_g5v0d10v5 minimum of 0.5 um}}

test magic-1.4 {the refused cell is saved without paint} -body {
    rect_lines [file join $work refused.mag]
} -result 0

test magic-1.5 {the accepted mirror is drawn and saved with paint} -body {
    set channel [open [file join $work result.txt]]
    set result [string trim [read $channel]]
    close $channel
    list [lindex $result 2] [expr {[rect_lines [file join $work accepted.mag]] > 0}]
} -result {0 1}

# Skips count as failures, as in tests/all.tcl, because a check that did not run proves nothing.
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
