# hb_prim_pair: PMOS pair in two-dimensional common centroid (ABBA over BAAB), in an n guard ring
set ports "INP INN DP DN TAIL VDD"
set arguments {pfet_g5v0d10v5 -w 6 -l 3 -fingers 2 -pattern ABBA/BAAB -dummies 1
    -gates {INP INN} -drains {DP DN} -tail TAIL -body VDD}

proc layout {} {
    set pair [hbprim::diffpair {*}$::arguments]
    foreach net {INP INN DP DN TAIL VDD} {
        hbprim::port_label $net {*}[lindex [dict get $pair pins $net] 0]
    }
}

proc devices {} {
    return [hbprim::diffpair_devices {*}$::arguments]
}
