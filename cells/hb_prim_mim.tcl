# hb_prim_mim: 1:3 cap_mim_m3_1 array (TA 4 units, TB 12) in common centroid, in a ring of dummies on BOT
set ports "TA TB BOT"
set arguments {-w 10 -l 10 -nets {A TA B TB} -bottom BOT -dummy D -map {
    {D D D D D D}
    {D B A B B D}
    {D B B A B D}
    {D B A B B D}
    {D B B A B D}
    {D D D D D D}}}

proc layout {} {
    set array [hbprim::mimarray {*}$::arguments]
    foreach net {TA TB BOT} {
        hbprim::port_label $net {*}[lindex [dict get $array pins $net] 0]
    }
}

proc devices {} {
    return [hbprim::mimarray_devices {*}$::arguments]
}
