# Draws sizings of the NMCCB core and turns each into the ideal model's gm, conductances and node
# capacitances at ss_hot, with its current at ff_hot and with the resistor coefficient.
# Every bias current is a whole number of reference units, every device in the signal path sits
# at 0.1 uA per square, and each node capacitance is the sum of the gates and drains that its
# devices bring at that density, so that a larger gm always comes with its capacitance.
# With clean=1 a draw is kept only when its hand figures give gm1/CC1 of at least 0.5 MHz, the
# outer zero at least twice that, and the buffer's offset share within 1.2 mV sigma.
# Usage: awk -v variant=classa|pushpull -v count=N -v seed=S [-v around=FILE -v first=ID] [-v clean=1] -f nmccb_plan.awk
#        awk -v variant=... -v point="n1=2 nb=6 ..." [-v corner=ss_cold|ss_cold_coefficient] -f nmccb_plan.awk

function loguniform(low, high) { return exp(log(low) + rand() * (log(high) - log(low))) }
function pick(low, high) { return low + int(rand() * (high - low + 1)) }
function max(a, b) { return a > b ? a : b }
function min(a, b) { return a < b ? a : b }

function fail(message) {
    print "nmccb_plan: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(x) { return x ~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }

# id n1 nb n2 n3 rho cc1 cc2 c1add ab, nominal capacitances in pF and the mirror area in um2
function size(id, n1, nb, n2, n3, rho, cc1, cc2, c1add, ab,
              i1, ib, i2, i3, s1, sb, s2, s3, ceiling_p, ceiling_cg, gm1, gmbu, gm2, gmcg, gm3, lb, wb, vab,
              g1, g2, g3, gx, gy, c1, c2, cx, cy, clpar, units, offset) {
    i1 = n1 * unit; ib = nb * unit; i2 = n2 * unit; i3 = n3 * unit
    s1 = n1 * sized_unit; sb = nb * sized_unit; s2 = n2 * sized_unit; s3 = n3 * sized_unit

    # gm at the corner
    gm1 = i1 * gmid_pair
    gmbu = ib * gmid_buffer
    ceiling_p = i2 * gmid_stage2
    ceiling_cg = i2 * gmid_cg * (1 + body_cg)
    gm2 = min(ceiling_p, ceiling_cg / rho)
    gmcg = rho * gm2
    gm3 = i3 * gmid_stage3
    if (variant == "pushpull") gm3 += i3 * gmid_pushpull

    # buffer mirror at 0.1 uA per square at ss_hot, no shorter than 0.5 um
    ab = max(ab, 0.25 * sb / density)
    lb = sqrt(ab * density / sb)
    wb = ab / lb
    vab = lb >= 2 ? early_buffer_long : early_buffer_short

    # conductances in uS
    g1 = i1 / early_pair + i1 / early_load + ib / vab + ib / early_psource
    g2 = i2 / early_stage2 + (i2 / early_cg) * (i2 / early_nsink) / gmcg
    g3 = i3 / early_stage3 + i3 / (variant == "pushpull" ? early_pushpull : early_psource)
    gx = gmcg + i2 / early_cg + i2 / early_nsink
    gy = gmbu + ib / vab + ib / early_psource

    # node capacitances in fF; widths are 10 um per uA of ss_hot current at L 1, 20 um at L 2
    c1 = 20 * s1 * cd_n + load_width * n1 * cd_load + wb * cd_n + source_width * nb * cd_psource \
        + 20 * s2 * 2 * cg_stage2 + mim * c1add * 1000
    c2 = 20 * s2 * cd_p + 10 * s2 * cd_n + 10 * s3 * cg_stage3
    if (variant == "pushpull") c2 += 10 * s3 * cg_pushpull
    cx = 10 * s2 * cg_cg + 10 * s2 * cd_n + sink_width * n2 * cd_nsink
    cy = 2 * ab * cg_buffer + wb * cd_n + source_width * nb * cd_psource
    clpar = 10 * s3 * cd_n + (variant == "pushpull" ? 10 * s3 * cd_p : source_width * n3 * cd_psource)

    # tail, stage 2, stage 3, both buffer legs, the VCG bias and the push-pull level shift
    units = 2 * n1 + n2 + n3 + 2 * nb + 1 + (variant == "pushpull")
    offset = sigma_vt / sqrt(ab) * gmbu / gm1

    # the hand figures that a clean draw must meet
    hand_miller = gm1 / (mim * cc1) / (2 * 3.14159265)
    hand_ratio = gmbu / (mim * cc1 + cy / 1000) / (gm1 / (mim * cc1))
    hand_offset = offset

    line = sprintf("plan id=%s variant=%s n1=%d nb=%d n2=%d n3=%d rho=%.4g cc1_nom=%.4g cc2_nom=%.4g c1add_nom=%.4g ab=%.4g",
        id, variant, n1, nb, n2, n3, rho, cc1, cc2, c1add, ab)
    line = line sprintf(" gm1=%.4g gmbu=%.4g gm2=%.4g gmcg=%.4g gm3=%.4g r1=%.4g r2=%.4g r3=%.4g gx=%.4g gy=%.4g",
        gm1, gmbu, gm2, gmcg, gm3, 1 / g1, 1 / g2, 1 / g3, gx, gy)
    line = line sprintf(" c1=%.4g c2=%.4g cx=%.4g cy=%.4g clpar=%.4g cc1=%.4g cc2=%.4g",
        c1 / 1000, c2 / 1000, cx / 1000, cy / 1000, clpar / 1000, mim * cc1, mim * cc2)
    line = line sprintf(" ib=%.4g i2=%.4g i3=%.4g mim_nom=%.4g units=%d idd_ff=%.4g idd_coef=%.4g offset=%.4g",
        ib, i2, i3, cc1 + cc2 + c1add, units, iref_ff + units * unit_ff, iref_coef + units * unit_coef, offset)
}

function clean_draw() {
    return hand_miller >= 0.5 && hand_ratio >= 2 && hand_offset <= 1.2
}

# one sizing, around a base when there are bases
function draw(id,    b, n1, nb, n2, n3, rho, cc1, cc2, c1add, ab) {
    if (bases) {
        b = (id - first) % bases + 1
        n1 = max(1, base[b, "n1"] + pick(-1, 1))
        nb = max(1, base[b, "nb"] + pick(-1, 1))
        n2 = max(1, base[b, "n2"] + pick(-1, 1))
        n3 = max(1, base[b, "n3"] + pick(-2, 2))
        rho = base[b, "rho"] * loguniform(0.8, 1.25)
        cc1 = base[b, "cc1_nom"] * loguniform(0.8, 1.25)
        cc2 = base[b, "cc2_nom"] * loguniform(0.8, 1.25)
        c1add = base[b, "c1add_nom"] * loguniform(0.8, 1.25)
        ab = base[b, "ab"] * loguniform(0.8, 1.25)
    } else {
        n1 = pick(1, 8)
        nb = pick(1, 12)
        n2 = pick(1, 12)
        n3 = variant == "pushpull" ? pick(2, 28) : pick(4, 48)
        rho = loguniform(0.5, 6)
        cc1 = loguniform(1, 16)
        cc2 = loguniform(0.5, 12)
        c1add = rand() < 0.2 ? 0 : loguniform(0.1, 16)
        ab = loguniform(10, 2000)
    }
    size(id, n1, nb, n2, n3, rho, cc1, cc2, c1add, ab)
}

BEGIN {
    # the reference unit and its own draw at ff_hot (doc/hb_iref_study.md), in uA
    unit = 0.554; unit_ff = 0.771; unit_coef = 0.963
    iref_ff = 1.461; iref_coef = 1.830
    mim = 1.115
    density = 0.1

    # kit figures at ss_hot from studies/nmccb_gmid.sh, at 0.1 uA per square unless named
    gmid_pair = 14.0; early_pair = 70                      # nfet L 2
    gmid_buffer = 14.0; cg_buffer = 1.96
    early_buffer_long = 70; early_buffer_short = 22.8      # nfet L 2 and L 1
    gmid_stage2 = 13.7; early_stage2 = 12.8; cg_stage2 = 1.30  # pfet L 2
    gmid_cg = 14.2; body_cg = 0.43; early_cg = 22.8; cg_cg = 1.76  # nfet L 1
    gmid_stage3 = 14.2; early_stage3 = 22.8; cg_stage3 = 1.76  # nfet L 1
    gmid_pushpull = 14.2; early_pushpull = 10.5; cg_pushpull = 1.31  # pfet L 1
    cd_n = 0.35; cd_p = 0.39

    # The sinks and sources are drawn as fingers of the reference's units, and the load mirror
    # as fingers of W 2 L 16. Their figures are those of one finger at its own current in the
    # amplifier (nfet 0.1335 uA, pfet W 1 L 8 0.1320 uA, W 2 L 16 0.3677 uA at ss_hot), with the
    # drain capacitance per um of width. A unit is four fingers, as in the reference's diodes.
    early_nsink = 26.7; cd_nsink = 0.37                    # unit sink, nfet W 2.5 L 2
    early_psource = 50.0; cd_psource = 0.44                # unit source, pfet W 1 L 8
    early_load = 83.8; cd_load = 0.44                      # load mirror M3 M4, pfet W 2 L 16
    sink_width = 4 * 2.5; source_width = 4 * 1             # um of drain a unit
    load_width = 2 * unit / 0.3677                         # um of drain a unit at the load's density
    sigma_vt = 8.2

    # The devices keep their ss_hot sizes. At ss_cold the unit is 0.331 uA, and with the resistor
    # coefficient the least gm is there, where the unit falls to 0.283 uA. The same devices then
    # sit at 0.05 to 0.06 uA per square, and both take the figures at 0.05.
    sized_unit = unit
    if (corner == "ss_cold" || corner == "ss_cold_coefficient") {
        unit = corner == "ss_cold" ? 0.331 : 0.283
        gmid_pair = 24.0; early_pair = 53.9
        gmid_buffer = 24.0; cg_buffer = 2.08
        early_buffer_long = 53.9; early_buffer_short = 16.9
        gmid_stage2 = 20.7; early_stage2 = 8.2; cg_stage2 = 1.19
        gmid_cg = 24.1; body_cg = 0.41; early_cg = 16.9; cg_cg = 1.87
        gmid_stage3 = 24.1; early_stage3 = 16.9; cg_stage3 = 1.87
        gmid_pushpull = 23.6; early_pushpull = 8.7; cg_pushpull = 1.20
        cd_n = 0.33; cd_p = 0.38
        early_nsink = 22.0; cd_nsink = 0.35
        early_psource = 28.8; cd_psource = 0.43
        early_load = 50.7; cd_load = 0.41
    } else if (corner != "" && corner != "ss_hot") fail("corner '" corner "' is not ss_hot, ss_cold or ss_cold_coefficient")

    if (variant != "classa" && variant != "pushpull") fail("variant '" variant "' is not classa or pushpull")

    # one given sizing
    if (point != "") {
        split("n1 nb n2 n3 rho cc1 cc2 c1add ab", names, " ")
        fields = split(point, pairs, " ")
        for (i = 1; i <= fields; i++) {
            if (split(pairs[i], kv, "=") != 2 || !number(kv[2])) fail("cannot read '" pairs[i] "'")
            given[kv[1]] = kv[2]
        }
        for (i = 1; i <= 9; i++)
            if (!(names[i] in given)) fail("no " names[i] " in the sizing")
        size(given["id"] != "" ? given["id"] : 0, given["n1"], given["nb"], given["n2"], given["n3"],
            given["rho"], given["cc1"], given["cc2"], given["c1add"], given["ab"])
        print line
        exit 0
    }

    if (count !~ /^[1-9][0-9]*$/) fail("count '" count "' is not a whole number")
    if (seed !~ /^[0-9]+$/) fail("seed '" seed "' is not a whole number")
    srand(seed)

    # bases to draw around, from plan or result lines
    if (around != "") {
        while ((getline line < around) > 0) {
            if (line !~ /^(plan|result) /) fail(around ": not a plan or result line: " line)
            bases++
            fields = split(line, pairs, " ")
            for (i = 2; i <= fields; i++) {
                split(pairs[i], kv, "=")
                base[bases, kv[1]] = kv[2]
            }
            split("n1 nb n2 n3 rho cc1_nom cc2_nom c1add_nom ab", names, " ")
            for (i = 1; i <= 9; i++)
                if (!number(base[bases, names[i]])) fail(around ": no " names[i] " in: " line)
        }
        close(around)
        if (!bases) fail(around ": no bases")
    }

    if (first == "") first = 1
    if (first !~ /^[1-9][0-9]*$/) fail("first id '" first "' is not a whole number")
    for (id = first; id < first + count; id++) {
        for (attempt = 1; attempt <= 10000; attempt++) {
            draw(id)
            if (!clean || clean_draw()) break
        }
        if (attempt > 10000) fail("no clean draw in 10000 attempts for point " id)
        print line
    }
}
