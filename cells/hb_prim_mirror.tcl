# hb_prim_mirror: 1:4 NMOS mirror with one dummy at each end, in a p guard ring
set ports "IN OUT VSS"

# L is 6 um for matching. At 10 uA the units are in strong inversion, where the current
# mismatch falls as 1/L and hardly depends on W.
set arguments {nfet_g5v0d10v5 -w 2 -l 6 -fingers 2 -ratio {1 4} -dummies 1 -nets {IN OUT} -source VSS}

proc layout {} {
    set mirror [hbprim::mirror {*}$::arguments]
    foreach net {IN OUT VSS} {
        hbprim::port_label $net {*}[lindex [dict get $mirror pins $net] 0]
    }
}

proc devices {} {
    return [hbprim::mirror_devices {*}$::arguments]
}
