# Tables of studies/nmccb_edit.sh: the hand model's figures and the benches' figures of an edited
# hb_nmccb_core, one row a corner, from the lines that the script gathers:
#   load PF
#   corner NAME
#   model CORNER STATUS REPORT        (model/op.sh and model/report.tcl at the load)
#   run CORNER BENCH STATUS FOLDER    (ngspice's exit status, the run's folder)
# A failed or unreadable run, a figure that is garbled or printed twice, and a figure missing
# without a line of the bench that says why are named on stderr and make the exit status 1.

# 1 when a bench's line says that the figure is not printed, 0 when it concerns other figures
function covers(line, name) {
    if (line ~ /^no (loop|step) figures? printed/) return 1
    if (line ~ /^no supply current printed/) return name == "idd_ua"
    if (line ~ /^no crossing printed/) return name == "gbw_mhz" || name == "pm_deg"
    if (line ~ /^no phase margin printed/) return name == "pm_deg"
    if (line ~ /^no settling time printed/) return name == "settle_us"
    return 0
}

function shown(value, digits) {
    if (value == "none" || value == "failed" || value == "-") return value
    return sprintf("%." digits "f", value)
}

# The "NAME = value" lines of a report into report_value[CORNER, NAME], and the follower's
# closed-loop poles into pole_re and pole_im
function read_report(c, path,    line, part, fields, lines, status, k) {
    lines = 0
    while ((status = (getline line < path)) > 0) {
        lines++
        fields = split(line, part, " ")
        if (fields == 3 && part[2] == "=" && part[1] ~ /^[a-z0-9_]+$/) {
            if ((c, part[1]) in report_value) {
                complain(sprintf("the hand model at %s printed %s twice in %s", c, part[1], path))
                return 0
            }
            report_value[c, part[1]] = part[3]
        }
        if (line == "open-loop poles, sorted by magnitude") {
            if ((getline line < path) <= 0) break
            split(line, part, " ")
            report_value[c, "first_pole"] = part[4] == "|f|" ? part[5] : line
        }
    }
    close(path)
    if (status < 0) { complain(sprintf("the hand model at %s left no report %s", c, path)); return 0 }
    if (lines == 0) { complain(sprintf("the hand model at %s left an empty report %s", c, path)); return 0 }
    for (k = 1; ; k++) {
        if (!((c, "pole" k "_re_hz") in report_value)) break
        pole_re[c, k] = report_value[c, "pole" k "_re_hz"]
        pole_im[c, k] = report_value[c, "pole" k "_im_hz"]
        if (!number(pole_re[c, k]) || !number(pole_im[c, k])) {
            complain(sprintf("the hand model at %s printed pole %d as %s, %s", c, k, pole_re[c, k], pole_im[c, k]))
            return 0
        }
    }
    poles[c] = k - 1
    if (poles[c] == 0) { complain(sprintf("the hand model at %s printed no closed-loop poles", c)); return 0 }
    return 1
}

function model_figure(c, name) {
    if (!((c, name) in report_value)) {
        complain(sprintf("the hand model at %s printed no %s", c, name))
        return "failed"
    }
    if (!number(report_value[c, name])) {
        complain(sprintf("the hand model at %s printed %s = %s", c, name, report_value[c, name]))
        return "failed"
    }
    return report_value[c, name]
}

# The least damped complex pair of the follower at corner c, as least_zeta and least_hz. The
# first pair wins a tie.
function least_pair(c,    k, magnitude, zeta) {
    least_zeta = "none"
    least_hz = "none"
    for (k = 1; k <= poles[c]; k++) {
        if (pole_im[c, k] <= 0) continue
        magnitude = sqrt(pole_re[c, k] ^ 2 + pole_im[c, k] ^ 2)
        zeta = -pole_re[c, k] / magnitude
        if (least_zeta == "none" || zeta < least_zeta) { least_zeta = zeta; least_hz = magnitude }
    }
}

function read_log(r,    path, line, part, fields, lines, status) {
    path = run_folder[r] "/run.log"
    lines = 0
    while ((status = (getline line < path)) > 0) {
        lines++
        if (line ~ /^no .* printed/) silence[r, ++silent[r]] = line
        fields = split(line, part, " ")
        if (!(part[1] in wanted) || wanted[part[1]] != run_bench[r]) continue
        count[r, part[1]]++
        value[r, part[1]] = fields == 3 && part[2] == "=" ? part[3] : line
    }
    close(path)
    if (status < 0) complain(sprintf("%s at %s left no log %s", run_bench[r], run_corner[r], path))
    else if (lines == 0) complain(sprintf("%s at %s left an empty log %s", run_bench[r], run_corner[r], path))
    if (status < 0 || lines == 0) broken[r] = 1
}

# A bench figure: the number, "none" when the bench says it printed none, or "failed"
function bench_figure(r, name,    k, said_none) {
    if (broken[r]) return "failed"
    said_none = 0
    for (k = 1; k <= silent[r]; k++) if (covers(silence[r, k], name)) said_none = 1
    if (count[r, name] > 1) {
        complain(sprintf("%s at %s printed %s %d times", run_bench[r], run_corner[r], name, count[r, name]))
        return "failed"
    }
    if (count[r, name] == 1) {
        if (!number(value[r, name])) {
            complain(sprintf("%s at %s printed \"%s\" for %s", run_bench[r], run_corner[r], value[r, name], name))
            return "failed"
        }
        return value[r, name]
    }
    # The loop bench prints no line when its gain never falls 3 dB in the sweep.
    if (said_none || name == "pole_hz") return "none"
    complain(sprintf("%s at %s printed no %s and no line that says why", run_bench[r], run_corner[r], name))
    return "failed"
}

# The frequency (MHz) of the closed loop's highest gain in the loop bench's closed_loop.txt,
# "none" when the gain is highest at the first frequency
function peak_frequency(r,    path, line, part, fields, lines, status, best, best_hz, first) {
    path = run_folder[r] "/closed_loop.txt"
    lines = 0
    while ((status = (getline line < path)) > 0) {
        fields = split(line, part, " ")
        if (++lines == 1) {
            if (part[1] != "frequency" || part[2] != "closed_db") {
                complain(sprintf("loop at %s: %s does not start with the names frequency and closed_db", run_corner[r], path))
                close(path)
                return "failed"
            }
            continue
        }
        if (fields < 2 || !number(part[1]) || !number(part[2])) {
            complain(sprintf("loop at %s: line %d of %s is not a frequency and a gain: %s", run_corner[r], lines, path, line))
            close(path)
            return "failed"
        }
        if (lines == 2) { first = part[1]; best = part[2]; best_hz = part[1] }
        else if (part[2] + 0 > best + 0) { best = part[2]; best_hz = part[1] }
    }
    close(path)
    if (status < 0 || lines < 3) {
        complain(sprintf("loop at %s: no closed-loop gain in %s", run_corner[r], path))
        return "failed"
    }
    return best_hz == first ? "none" : best_hz / 1e6
}

# Node voltages of the loop bench's operating point into node[r, NAME], from its ASCII raw file
function read_op(r,    path, line, part, fields, status, names, values, reading, k) {
    path = run_folder[r] "/operating_point.raw"
    names = 0
    values = 0
    reading = ""
    while ((status = (getline line < path)) > 0) {
        if (line ~ /^Variables:/) { reading = "names"; continue }
        if (line ~ /^Values:/) { reading = "values"; continue }
        fields = split(line, part, " ")
        if (reading == "names" && fields >= 2) name_of[r, names++] = part[2]
        else if (reading == "values")
            for (k = 1; k <= fields; k++) {
                # the point's index stands before its first value
                if (values == 0 && k == 1 && !seen_index[r]) { seen_index[r] = 1; continue }
                if (!number(part[k])) {
                    complain(sprintf("loop at %s: %s holds \"%s\" among its values", run_corner[r], path, part[k]))
                    close(path)
                    return 0
                }
                node[r, name_of[r, values++]] = part[k]
            }
    }
    close(path)
    if (status < 0) return -1
    if (names == 0 || values != names) {
        complain(sprintf("loop at %s: %s holds %d values for %d names", run_corner[r], path, values, names))
        return 0
    }
    return 1
}

function voltage(r, name) {
    if (!((r, name) in node)) {
        complain(sprintf("loop at %s: no %s in the operating point", run_corner[r], name))
        return "failed"
    }
    return node[r, name]
}

BEGIN {
    script = "nmccb_edit"
    wanted["gain_db"] = "loop"; wanted["pole_hz"] = "loop"; wanted["gbw_mhz"] = "loop"
    wanted["pm_deg"] = "loop"; wanted["peaking_db"] = "loop"
    wanted["overshoot_pct"] = "step"; wanted["settle_us"] = "step"
    wanted["idd_ua"] = "supply"
}

$1 == "load" && NF == 2 && number($2) { load = $2; next }

$1 == "corner" && NF == 2 { corner[++corners] = $2; known[$2]; next }

$1 == "model" && NF == 4 { model_status[$2] = $3; model_report[$2] = $4; next }

$1 == "run" && NF == 5 {
    run_corner[++runs] = $2; run_bench[runs] = $3; run_status[runs] = $4; run_folder[runs] = $5
    have[$2, $3] = runs
    benches_run[$3]
    next
}

NF > 0 { complain("cannot read the line: " $0) }

END {
    if (load == "") complain("no load")
    if (corners == 0) complain("no corners")

    print "Hand model at " load " pF:"
    print ""
    print "| Corner | gm1 (uS) | DC gain (dB) | Pole (Hz) | GBW (MHz) | Margin (deg) | Crossings | Least damping | Its pair (MHz) |"
    print "|---|---|---|---|---|---|---|---|---|"
    for (i = 1; i <= corners; i++) {
        c = corner[i]
        ok = 0
        if (!(c in model_status)) complain("no hand model run at " c)
        else if (model_status[c] != "0") complain(sprintf("the hand model failed at %s (exit status %s)", c, model_status[c]))
        else ok = read_report(c, model_report[c])
        if (!ok) {
            printf "| %s | failed | failed | failed | failed | failed | failed | failed | failed |\n", c
            continue
        }
        least_pair(c)
        printf "| %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", c, shown(model_figure(c, "gm1_us"), 2),
            shown(model_figure(c, "loop_adc_db"), 2), shown(model_figure(c, "first_pole"), 3),
            shown(model_figure(c, "loop_gbw_mhz"), 3), shown(model_figure(c, "loop_pm_deg"), 1),
            shown(model_figure(c, "loop_crossings"), 0), shown(least_zeta, 3),
            least_hz == "none" ? "none" : shown(least_hz / 1e6, 3)
    }

    for (r = 1; r <= runs; r++) {
        if (!(run_corner[r] in known)) complain("a run at " run_corner[r] ", which is not a corner of this study")
        if (run_status[r] != "0") {
            complain(sprintf("%s at %s: ngspice exit status %s", run_bench[r], run_corner[r], run_status[r]))
            broken[r] = 1
        } else read_log(r)
    }
    if (runs == 0) exit failed

    print ""
    print "Benches at " load " pF:"
    print ""
    line = "| Corner |"
    rule = "|---|"
    if ("loop" in benches_run) {
        line = line " DC gain (dB) | Pole (Hz) | GBW (MHz) | Margin (deg) | Peaking (dB) | Peak at (MHz) | X (V) | V2 (V) | OUT - INP (mV) |"
        rule = rule "---|---|---|---|---|---|---|---|---|"
    }
    if ("step" in benches_run) { line = line " Overshoot (%) | Settling (us) |"; rule = rule "---|---|" }
    if ("supply" in benches_run) { line = line " Supply (uA) |"; rule = rule "---|" }
    print line
    print rule
    for (i = 1; i <= corners; i++) {
        c = corner[i]
        line = "| " c " |"
        if ("loop" in benches_run) {
            if (!((c, "loop") in have)) {
                complain("no loop run at " c)
                line = line " failed | failed | failed | failed | failed | failed | failed | failed | failed |"
            } else {
                r = have[c, "loop"]
                peaking = bench_figure(r, "peaking_db")
                peak = peaking == "none" || peaking == "failed" ? peaking : peak_frequency(r)
                line = line " " shown(bench_figure(r, "gain_db"), 2) " | " shown(bench_figure(r, "pole_hz"), 3) " | " \
                    shown(bench_figure(r, "gbw_mhz"), 3) " | " shown(bench_figure(r, "pm_deg"), 1) " | " \
                    shown(peaking, 2) " | " shown(peak, 2) " |"
                found = broken[r] ? 0 : read_op(r)
                if (found == 1) {
                    out = voltage(r, "v(out)")
                    input = voltage(r, "v(inp)")
                    offset = out == "failed" || input == "failed" ? "failed" : (out - input) * 1e3
                    line = line " " shown(voltage(r, "v(x1.xcore.x)"), 3) " | " shown(voltage(r, "v(x1.xcore.v2)"), 3) " | " shown(offset, 2) " |"
                } else if (found == -1 && !broken[r] && bench_figure(r, "gain_db") == "none") {
                    line = line " none | none | none |"
                } else {
                    if (found == -1 && !broken[r]) complain(sprintf("loop at %s left no operating point, but printed loop figures", c))
                    line = line " failed | failed | failed |"
                }
            }
        }
        if ("step" in benches_run) {
            if (!((c, "step") in have)) { complain("no step run at " c); line = line " failed | failed |" }
            else {
                r = have[c, "step"]
                line = line " " shown(bench_figure(r, "overshoot_pct"), 1) " | " shown(bench_figure(r, "settle_us"), 2) " |"
            }
        }
        if ("supply" in benches_run) {
            if (!((c, "supply") in have)) { complain("no supply run at " c); line = line " failed |" }
            else line = line " " shown(bench_figure(have[c, "supply"], "idd_ua"), 2) " |"
        }
        print line
    }
    exit failed
}
