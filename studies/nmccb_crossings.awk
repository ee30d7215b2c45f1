# Tables and judges hb_nmccb's amplifier benches at the crossings, from the lines that
# studies/nmccb_crossings.sh gathers:
#   spec NAME BENCH FIGURE MIN MAX UNIT STATISTIC SAMPLES KIND AT SIGNOFF   (studies/nmccb_rows.py)
#   crossing NAME
#   run CROSSING BENCH WHERE STATUS LOG
# WHERE is a run's parameters as key=value joined by ";", STATUS ngspice's exit status and LOG
# the path of its log. With plan set, it prints the runs that the rows ask for instead, one
# "BENCH WHERE" line each, WHERE "-" for a row with no parameters. A missing or unreadable
# figure makes its rows miss, and a failed run, a garbled log or a run that is not there is
# named on stderr. Either makes the exit status 1, except a miss of a stretch row, which is
# listed apart and gates nothing. The variable prefix (crossing_ unless set) starts each
# corner's name in the lines of misses, and benches orders the table's columns.

# the at values of row i as key=value combinations joined by ";", each ending in "|"
function combinations_of(i,    list, groups, group, g, pair, choices, choice, next_list, count, parts, a, b) {
    if (at[i] == "-") return "|"
    list = ""
    groups = split(at[i], group, ";")
    for (g = 1; g <= groups; g++) {
        split(group[g], pair, "=")
        choices = split(pair[2], choice, ",")
        count = split(list, parts, "|") - 1
        if (count <= 0) { count = 1; parts[1] = "" }
        next_list = ""
        for (a = 1; a <= count; a++)
            for (b = 1; b <= choices; b++)
                next_list = next_list parts[a] (parts[a] == "" ? "" : ";") pair[1] "=" choice[b] "|"
        list = next_list
    }
    return list
}

# Reads run r's log into printed[r, NAME] as values joined by ",". Fails on a failed run, a
# log that is missing or empty, or a figure line that is not "NAME = number".
function read_log(r,    line, fields, part, lines, status) {
    if (run_status[r] != "0") {
        complain(sprintf("%s at %s %s: ngspice exit status %s", run_bench[r], run_crossing[r], run_where[r], run_status[r]))
        return
    }
    lines = 0
    while ((status = (getline line < run_log[r])) > 0) {
        lines++
        fields = split(line, part, " ")
        if (line ~ /^no .* printed/) explained[r] = 1
        if (!((run_bench[r] "." part[1]) in figure_column)) continue
        if (fields != 3 || part[2] != "=" || !number(part[3])) {
            complain(sprintf("%s at %s %s printed \"%s\" in %s", run_bench[r], run_crossing[r], run_where[r], line, run_log[r]))
            garbled[r] = 1
            continue
        }
        if ((r, part[1]) in printed) printed[r, part[1]] = printed[r, part[1]] "," part[3]
        else printed[r, part[1]] = part[3]
    }
    close(run_log[r])
    if (status < 0) complain(sprintf("%s at %s %s: no log %s", run_bench[r], run_crossing[r], run_where[r], run_log[r]))
    else if (lines == 0) complain(sprintf("%s at %s %s: empty log %s", run_bench[r], run_crossing[r], run_where[r], run_log[r]))
    if (status < 0 || lines == 0) garbled[r] = 1
}

# Puts run r's values of one figure into picked[1..expected], "none" for each one it did not
# print. A garbled run gives none at all.
function values_of(r, name,    text, count, expected, k) {
    expected = (run_bench[r] "." name) in per_run ? per_run[run_bench[r] "." name] : 1
    text = (r, name) in printed && !garbled[r] ? printed[r, name] : ""
    count = text == "" ? 0 : split(text, picked, ",")
    if (count > expected) {
        complain(sprintf("%s at %s %s printed %d %s, not %d", run_bench[r], run_crossing[r], run_where[r], count, name, expected))
        count = 0
    } else if (count < expected && !garbled[r] && run_status[r] == "0" && !explained[r])
        complain(sprintf("%s at %s %s printed no %s and no line that says why", run_bench[r], run_crossing[r], run_where[r], name))
    for (k = count + 1; k <= expected; k++) picked[k] = "none"
    return expected
}

function offer(i, c, figure,    key) {
    key = i SUBSEP c
    if (!(key in result) || figure == "none") result[key] = figure
    else if (result[key] != "none" && worse(i, figure, result[key])) result[key] = figure
}

BEGIN {
    script = "nmccb_crossings"
    # The step bench prints slew_vus once for each edge, rising and falling.
    per_run["step.slew_vus"] = 2
    if (prefix == "") prefix = "crossing_"
}

$1 == "corner" { next }

$1 == "spec" && NF == 12 {
    row[++rows] = $2; bench[rows] = $3; figure_name[rows] = $4; low[rows] = $5; high[rows] = $6
    unit[rows] = $7; samples[rows] = $9 + 0; kind_of[rows] = $10; at[rows] = $11
    if ((low[rows] != "-" && !number(low[rows])) || (high[rows] != "-" && !number(high[rows])) || (low[rows] == "-" && high[rows] == "-"))
        complain("row " $2 " has no limit that can be read")
    if (samples[rows] > 0) complain("row " $2 " is a Monte Carlo row, which this study does not run")
    if (!(($3 "." $4) in figure_column)) {
        figure_column[$3 "." $4] = ++figures
        figure_list[figures] = $3 "." $4
        figure_unit[$3 "." $4] = $7
    }
    next
}

$1 == "crossing" && NF == 2 { crossing[++crossings] = $2; next }

$1 == "run" && NF == 6 {
    run_crossing[++runs] = $2; run_bench[runs] = $3; run_where[runs] = $4; run_status[runs] = $5; run_log[runs] = $6
    next
}

NF > 0 { complain("cannot read the line: " $0) }

END {
    if (rows == 0) complain("no rows of the specification")

    # runs the rows ask for
    if (plan) {
        for (i = 1; i <= rows; i++) {
            count = split(combinations_of(i), combination, "|") - 1
            if (count < 1) complain("row " row[i] " names no run")
            for (k = 1; k <= count; k++) {
                line = bench[i] " " (combination[k] == "" ? "-" : combination[k])
                if (!(line in planned)) print line
                planned[line]
            }
        }
        exit failed
    }
    if (crossings == 0) complain("no crossings")

    # columns bench by bench, in the order of benches when it is given
    count = split(benches, order, " ")
    for (b = 1; b <= count; b++)
        for (k = 1; k <= figures; k++)
            if (index(figure_list[k], order[b] ".") == 1 && !(figure_list[k] in placed)) {
                column_name[++columns] = figure_list[k]
                placed[figure_list[k]]
            }
    for (k = 1; k <= figures; k++)
        if (!(figure_list[k] in placed)) column_name[++columns] = figure_list[k]

    for (c = 1; c <= crossings; c++) known[crossing[c]]
    for (r = 1; r <= runs; r++) {
        if (!(run_crossing[r] in known)) complain("a run at " run_crossing[r] ", which is not a crossing of this study")
        read_log(r)
        have[run_crossing[r], run_bench[r], run_where[r]] = r
        if (!((run_crossing[r], run_where[r]) in listed)) {
            where_list[run_crossing[r]] = where_list[run_crossing[r]] run_where[r] "|"
            listed[run_crossing[r], run_where[r]]
        }
    }

    # every row at every crossing and combination, each figure the worst of its runs
    for (c = 1; c <= crossings; c++)
        for (i = 1; i <= rows; i++) {
            count = split(combinations_of(i), combination, "|") - 1
            for (k = 1; k <= count; k++) {
                where = combination[k] == "" ? "-" : combination[k]
                if (!((crossing[c], bench[i], where) in have)) {
                    complain(sprintf("no run of %s at %s %s", bench[i], crossing[c], where))
                    offer(i, c, "none")
                    continue
                }
                r = have[crossing[c], bench[i], where]
                expected = values_of(r, figure_name[i])
                for (n = 1; n <= expected; n++) offer(i, c, picked[n])
            }
        }

    line = "| Corner | Load |"
    rule = "|---|---|"
    for (k = 1; k <= columns; k++) {
        line = line " " column_name[k] " (" figure_unit[column_name[k]] ") |"
        rule = rule "---|"
    }
    print line
    print rule
    for (c = 1; c <= crossings; c++) {
        count = split(where_list[crossing[c]], wheres, "|") - 1
        for (w = 1; w <= count; w++) {
            where = wheres[w]
            title = where
            gsub(/;/, " ", title)
            line = "| " crossing[c] " | " title " |"
            for (k = 1; k <= columns; k++) {
                split(column_name[k], part, ".")
                if (!((crossing[c], part[1], where) in have)) {
                    line = line " - |"
                    continue
                }
                expected = values_of(have[crossing[c], part[1], where], part[2])
                entry = ""
                for (n = 1; n <= expected; n++) entry = entry (n > 1 ? ", " : "") (picked[n] == "none" ? "none" : shown(picked[n]))
                line = line " " entry " |"
            }
            print line
        }
    }

    # misses, crossing by crossing, the stretch rows' after the others
    heading = 0
    for (stretch = 0; stretch <= 1; stretch++)
        for (c = 1; c <= crossings; c++)
            for (i = 1; i <= rows; i++) {
                key = i SUBSEP c
                if ((kind_of[i] == "stretch") != stretch || !(key in result)) continue
                if (result[key] != "none" && met(i, result[key])) continue
                if (!heading++) print ""
                printf "%s:%s%s %s %s\n", stretch ? "stretch" : "miss", prefix, crossing[c], shown(result[key]), row[i]
                if (!stretch) missed = 1
            }

    exit (failed || missed)
}
