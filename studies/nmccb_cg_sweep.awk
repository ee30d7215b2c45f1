# Tables of the common-gate width sweep of hb_nmccb, one a corner, from the lines that
# studies/nmccb_cg_sweep.sh gathers:
#   corner NAME
#   spec NAME BENCH FIGURE MIN MAX UNIT STATISTIC SAMPLES KIND AT SIGNOFF
#   run FACTOR WIDTH LENGTH BENCH FOLDER STATUS
#   log TEXT
# The log lines after a run line are that run's ngspice log. The rows named in rows are judged,
# and the summary gives the largest factor at which each row named in edges fails. A figure
# that a bench says it did not print fails its rows. A crashed or unparsed run, or a row with
# no run, is named on stderr and makes the exit status 1.

# a load such as 100p in farads, for ordering
function farads(load,    value, unit) {
    value = load + 0
    unit = substr(load, length(load))
    if (unit == "f") return value * 1e-15
    if (unit == "p") return value * 1e-12
    if (unit == "n") return value * 1e-9
    if (unit == "u") return value * 1e-6
    return value
}

function where(r) {
    return sprintf("%s/%s at factor %s", bench_of[r], folder_of[r], factor_of[r])
}

# 1 when the bench line says that the figure is not printed, 0 when it concerns other figures,
# -1 when the line is not one the benches print
function covers(line, name) {
    if (line ~ /^no loop figures? printed/ || line ~ /^no step figures? printed/) return name != "gm_cg"
    if (line ~ /^no crossing printed/) return name == "gbw_mhz" || name == "pm_deg"
    if (line ~ /^no phase margin printed/) return name == "pm_deg"
    if (line ~ /^no settling time printed/) return name == "settle_us"
    if (line ~ /^no slew rate printed/) return name == "slew_vus"
    return -1
}

# A figure of run r: the number, "none" when the bench says it printed none, or "" when the
# log cannot be read for it.
function figure(r, name,    k, fed) {
    fed = 0
    for (k = 1; k <= silent[r]; k++) if (covers(silence[r, k], name) == 1) fed = 1
    if (count[r, name] > 1) {
        complain(sprintf("%s printed %s %d times", where(r), name, count[r, name]))
        return ""
    }
    if (count[r, name] == 1) {
        if (!number(value[r, name])) {
            complain(sprintf("%s printed %s = %s, which is not a number", where(r), name, value[r, name]))
            return ""
        }
        if (fed) {
            complain(sprintf("%s printed %s and also that it printed none", where(r), name))
            return ""
        }
        return value[r, name]
    }
    if (fed) return "none"
    complain(sprintf("%s printed no %s and no line that says why", where(r), name))
    return ""
}

function met(i, v) {
    return (low[i] == "-" || v + 0 >= low[i] + 0) && (high[i] == "-" || v + 0 <= high[i] + 0)
}

# a worse than b for a figure judged against a min (sense 1) or a max (sense -1)
function worse(sense, a, b) {
    if (b == "") return 1
    if (a == "") return 0
    if (b == "none") return 0
    if (a == "none") return 1
    return sense > 0 ? a + 0 < b + 0 : a + 0 > b + 0
}

function shown(v) {
    return v == "" ? "error" : v == "none" ? "none" : sprintf("%.4g", v)
}

# 1 when row i fails at corner c and factor f, 2 when a run it needs cannot be read
function fails(i, c, f,    k, r, v, result) {
    result = 0
    for (k = 1; k <= loads_of[i]; k++) {
        r = run_at[c, f, row_bench[i], load_of[i, k]]
        if (r == "") {
            complain(sprintf("no %s run at %s, %s, factor %s", row_bench[i], c, load_of[i, k], f))
            return 2
        }
        v = figure(r, row_figure[i])
        if (v == "") return 2
        if (v == "none" || !met(i, v)) result = 1
    }
    return result
}

BEGIN {
    script = "nmccb_cg_sweep"
    if (rows == "") rows = "phase_margin peaking overshoot settling peaking_light overshoot_light settling_light"
    if (edges == "") edges = "phase_margin settling"
    wanted_count = split(rows, wanted, " ")
    edge_count = split(edges, edge, " ")
}

$1 == "corner" && NF == 2 { corner[++corners] = $2; next }

$1 == "spec" && NF == 12 {
    row_index[$2] = ++specs
    spec_line[specs] = $0
    next
}

$1 == "run" && NF == 7 {
    r = ++runs
    factor_of[r] = $2; width_of[r] = $3; length_of[r] = $4; bench_of[r] = $5; folder_of[r] = $6; status_of[r] = $7
    if (!number($2) || $2 <= 0) complain("factor " $2 " is not a number above 0")
    if (!number($3)) complain(where(r) " has the width " $3 ", which is not a number")
    if (!number($4)) complain(where(r) " has the length " $4 ", which is not a number")
    if ($7 != "0") complain(where(r) " ended with ngspice exit status " $7)
    next
}

$1 == "log" && runs > 0 {
    text = substr($0, 5)
    lines[r]++
    if (text ~ /^[A-Za-z_][A-Za-z0-9_]* = /) {
        split(text, word, " ")
        count[r, word[1]]++
        value[r, word[1]] = word[3]
    } else if (text ~ /^no .* printed/) {
        if (covers(text, "") < 0) complain(where(r) " printed a line this sweep cannot read: " text)
        silence[r, ++silent[r]] = text
    } else if (text ~ /^Error|[Ee]rror:|aborted|[Tt]imestep too small/) {
        complain(where(r) " stopped: " text)
    }
    next
}

NF > 0 { complain("cannot read the line: " $0) }

END {
    if (corners == 0) complain("no corners")

    # judged rows and the loads each is judged at
    rows_found = 0
    for (w = 1; w <= wanted_count; w++) {
        if (!(wanted[w] in row_index)) {
            complain("no row " wanted[w] " in the specification")
            continue
        }
        split(spec_line[row_index[wanted[w]]], field, " ")
        i = ++rows_found
        row[i] = wanted[w]; row_bench[i] = field[3]; row_figure[i] = field[4]
        low[i] = field[5]; high[i] = field[6]; unit[i] = field[7]
        if (field[11] !~ /^cload=[^;=]+$/) {
            complain("row " row[i] " is not judged at loads alone: " field[11])
            continue
        }
        loads_of[i] = split(substr(field[11], 7), list, ",")
        for (k = 1; k <= loads_of[i]; k++) load_of[i, k] = list[k]
        if (low[i] != "-" && high[i] != "-") complain("row " row[i] " has both a min and a max, which this sweep does not judge")
    }

    # runs by corner, factor, bench and load
    for (r = 1; r <= runs; r++) {
        if (lines[r] == 0) complain(where(r) " has no log")
        best = ""
        for (c = 1; c <= corners; c++)
            if (index(folder_of[r], corner[c] "_cload_") == 1 && length(corner[c]) > length(best)) best = corner[c]
        load = substr(folder_of[r], length(best) + 8)
        if (best == "" || load !~ /^[0-9.]+[fpnu]?$/) {
            complain("cannot read the corner and load of " where(r))
            continue
        }
        corner_of[r] = best
        load_of_run[r] = load
        if ((best, factor_of[r], bench_of[r], load) in run_at) complain(where(r) " stands twice")
        run_at[best, factor_of[r], bench_of[r], load] = r
        if (!(factor_of[r] in factor_seen)) factor_list[++factors] = factor_of[r]
        factor_seen[factor_of[r]]
        if (!((best, factor_of[r]) in width_at) || bench_of[r] == "loop") {
            width_at[best, factor_of[r]] = width_of[r]
            length_at[best, factor_of[r]] = length_of[r]
        }
    }
    if (factors == 0) complain("no runs")

    # factors from the largest down
    for (a = 2; a <= factors; a++)
        for (k = a; k > 1 && factor_list[k] + 0 > factor_list[k - 1] + 0; k--) {
            swap = factor_list[k]; factor_list[k] = factor_list[k - 1]; factor_list[k - 1] = swap
        }

    # one column a figure, over every load of the rows that judge it
    for (i = 1; i <= rows_found; i++) {
        if (!(row_figure[i] in column_of)) {
            column_of[row_figure[i]] = ++columns
            column_figure[columns] = row_figure[i]
            column_bench[columns] = row_bench[i]
            column_sense[columns] = low[i] != "-" ? 1 : -1
            column_title[columns] = row[i]
            column_unit[columns] = unit[i]
        }
        j = column_of[row_figure[i]]
        for (k = 1; k <= loads_of[i]; k++)
            if (!((j, load_of[i, k]) in column_has)) {
                column_has[j, load_of[i, k]]
                column_load[j, ++column_loads[j]] = load_of[i, k]
            }
    }
    for (j = 1; j <= columns; j++) {
        for (a = 2; a <= column_loads[j]; a++)
            for (k = a; k > 1 && farads(column_load[j, k]) < farads(column_load[j, k - 1]); k--) {
                swap = column_load[j, k]; column_load[j, k] = column_load[j, k - 1]; column_load[j, k - 1] = swap
            }
        title = column_title[j]
        gsub(/_/, " ", title)
        title = column_loads[j] == 1 ? title " at " column_load[j, 1] : "worst " title
        column_title[j] = toupper(substr(title, 1, 1)) substr(title, 2) " (" column_unit[j] ")"
    }
    gm_load = column_loads[1] > 0 ? column_load[1, 1] : "100p"

    for (c = 1; c <= corners; c++) {
        printf "### %s\n\n| Factor | W (um) | L (um) | gmCG at %s (uS)", corner[c], gm_load
        for (j = 1; j <= columns; j++) printf " | %s", column_title[j]
        print " | Rows that fail |"
        printf "|---|---|---|---"
        for (j = 1; j <= columns; j++) printf "|---"
        print "|---|"
        for (n = 1; n <= factors; n++) {
            f = factor_list[n]
            r = run_at[corner[c], f, "loop", gm_load]
            gm = r == "" ? "" : figure(r, "gm_cg")
            sized = (corner[c], f) in width_at
            line = sprintf("| %s | %s | %s | %s", f, sized ? sprintf("%.4g", width_at[corner[c], f]) : "none", sized ? sprintf("%.4g", length_at[corner[c], f]) : "none", gm == "" ? "error" : gm == "none" ? "none" : sprintf("%.4g", gm * 1e6))
            for (j = 1; j <= columns; j++) {
                worst = ""
                worst_load = ""
                broken = 0
                for (k = 1; k <= column_loads[j]; k++) {
                    r = run_at[corner[c], f, column_bench[j], column_load[j, k]]
                    v = r == "" ? "" : figure(r, column_figure[j])
                    if (v == "") broken = 1
                    else if (worst_load == "" || worse(column_sense[j], v, worst)) {
                        worst = v
                        worst_load = column_load[j, k]
                    }
                }
                if (broken) line = line " | error"
                else if (column_loads[j] == 1) line = line " | " shown(worst)
                else line = line " | " shown(worst) " (" worst_load ")"
            }
            failing = ""
            for (i = 1; i <= rows_found; i++) {
                outcome = fails(i, corner[c], f)
                verdict[i, c, n] = outcome
                if (outcome == 1) failing = failing (failing == "" ? "" : ", ") row[i]
                if (outcome == 2) failing = failing (failing == "" ? "" : ", ") row[i] " (error)"
            }
            print line " | " (failing == "" ? "-" : failing) " |"
        }
        print ""
    }

    # the largest factor at which each edge row fails, corner by corner
    print "### Largest failing factors\n"
    printf "| Corner"
    for (e = 1; e <= edge_count; e++) printf " | Largest factor failing %s", edge[e]
    print " |"
    printf "|---"
    for (e = 1; e <= edge_count; e++) printf "|---"
    print "|"
    for (c = 1; c <= corners; c++) {
        line = "| " corner[c]
        for (e = 1; e <= edge_count; e++) {
            i = 0
            for (k = 1; k <= rows_found; k++) if (row[k] == edge[e]) i = k
            if (i == 0) {
                complain("no judged row " edge[e] " for the summary")
                line = line " | error"
                continue
            }
            largest = 0
            broken = 0
            for (n = 1; n <= factors; n++) {
                if (verdict[i, c, n] == 2) broken = 1
                if (verdict[i, c, n] == 1 && largest == 0) largest = n
            }
            if (broken) cell = "error"
            else if (largest == 0) cell = "none down to " factor_list[factors]
            else {
                cell = factor_list[largest]
                passing = ""
                for (n = largest + 1; n <= factors; n++)
                    if (verdict[i, c, n] == 0) passing = passing (passing == "" ? "" : ", ") factor_list[n]
                if (passing != "") cell = cell ", passing again at " passing
            }
            line = line " | " cell
        }
        print line " |"
    }

    exit failed
}
