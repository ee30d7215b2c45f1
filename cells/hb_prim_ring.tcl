# hb_prim_ring: an NMOS in a p guard ring and a PMOS in an n guard ring
set ports "ND NG NS VSS PD PG PS VDD"
set nmos {nfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -nets {ND NG NS} -body VSS}
set pmos {pfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -nets {PD PG PS} -body VDD -at {0 8}}

proc layout {} {
    set pins [dict merge \
        [dict get [hbprim::transistor {*}$::nmos] pins] \
        [dict get [hbprim::transistor {*}$::pmos] pins]]
    foreach net {ND NG NS VSS PD PG PS VDD} {
        hbprim::port_label $net {*}[lindex [dict get $pins $net] 0]
    }
}

proc devices {} {
    set lines [lmap line [hbprim::transistor_devices {*}$::nmos] {regsub {^X} $line XN}]
    lappend lines {*}[lmap line [hbprim::transistor_devices {*}$::pmos] {regsub {^X} $line XP}]
    return $lines
}
