# hb_prim_pmirror: 1:2 PMOS mirror on source NX with its n ring on VDD, so NX stays apart from the body
set ports "IN OUT NX VDD"
set arguments {pfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -ratio {1 2} -dummies 1 -nets {IN OUT} -source NX -body VDD}

proc layout {} {
    set mirror [hbprim::mirror {*}$::arguments]
    foreach net {IN OUT NX VDD} {
        hbprim::port_label $net {*}[lindex [dict get $mirror pins $net] 0]
    }
}

proc devices {} {
    return [hbprim::mirror_devices {*}$::arguments]
}
