# Tables of hb_nmccb's amplifier rows with and without the resistor coefficient, from the
# lines that studies/nmccb_tc.sh gathers:
#   corner NAME
#   spec NAME BENCH FIGURE MIN MAX UNIT STATISTIC SAMPLES KIND AT SIGNOFF
#   folder BENCH FOLDER
#   run BENCH FOLDER FIGURE WITHOUT WITH
# AT is key=value[,value...] joined by ";", a run's values are the printed ones joined by ","
# and "-" stands for none. Every missing figure is named on stderr and makes the exit status 1.

function corner_of(folder,    i, best) {
    best = ""
    for (i = 1; i <= corners; i++)
        if ((folder == corner[i] || index(folder, corner[i] "_") == 1) && length(corner[i]) > length(best))
            best = corner[i]
    return best
}

# the run's parameters as signoff prints them, "cload=100p ramp_us=10"
function where_of(folder,    rest, key) {
    rest = substr(folder, length(corner_of(folder)) + 1)
    sub(/_sample_[0-9]+$/, "", rest)
    for (key in keys) gsub("_" key "_", " " key "=", rest)
    return rest
}

function matches(folder, combination,    count, pair, i, parts) {
    count = split(combination, pair, " ")
    for (i = 1; i <= count; i++) {
        split(pair[i], parts, "=")
        if (("_" folder "_") !~ ("_" parts[1] "_" parts[2] "_")) return 0
    }
    return 1
}

# Reads one run's figure into picked[1..]. Fails unless the bench printed exactly as many
# numbers as it prints for each run.
function read_figure(bench, folder, name, mode,    text, count, expected, k) {
    text = value[bench, folder, name, mode]
    expected = (bench "." name) in per_run ? per_run[bench "." name] : 1
    count = text == "" || text == "-" ? 0 : split(text, picked, ",")
    if (count != expected) {
        complain(sprintf("%s/%s printed %d %s %s, not %d", bench, folder, count, name, label[mode], expected))
        return 0
    }
    for (k = 1; k <= count; k++)
        if (!number(picked[k])) {
            complain(sprintf("%s/%s printed %s = %s %s, which is not a number", bench, folder, name, picked[k], label[mode]))
            return 0
        }
    return count
}

# picks the worst of row i for one mode into result[i, mode] and spot[i, mode]
function judge(i, mode,    c, combination, combinations, j, found, count, k, n, sum, squares, mean, sigma, lo, hi, figure, drawn) {
    result[i, mode] = ""
    partial[i, mode] = ""
    for (c = 1; c <= corners; c++) {
        if (samples[i] > 0 && corner[c] != sampled_at) continue
        combinations = split(combination_list[i], combination, "|")
        for (k = 1; k <= combinations; k++) {
            if (samples[i] > 0) {
                sum = 0; squares = 0; found = 0
                for (n = 1; n <= samples[i]; n++) drawn[n] = ""
                for (j = 1; j <= folders; j++)
                    if (folder_bench[j] == bench[i] && corner_of(folder[j]) == corner[c] && matches(folder[j], combination[k]) && match(folder[j], /_sample_[0-9]+$/))
                        drawn[substr(folder[j], RSTART + 8) + 0] = j
                for (n = 1; n <= samples[i]; n++) {
                    if (drawn[n] == "") {
                        complain(sprintf("no run of %s at %s%s sample %d", bench[i], corner[c], combination[k], n))
                        continue
                    }
                    if (read_figure(bench[i], folder[drawn[n]], figure_name[i], mode)) {
                        sample[++found] = picked[1]
                        sum += picked[1]
                    }
                }
                if (found != samples[i]) {
                    lose(i, mode, corner[c] combination[k])
                    continue
                }
                mean = sum / found
                for (n = 1; n <= found; n++) squares += (sample[n] - mean) ^ 2
                # Sign-off's statistic takes the sample deviation, over n - 1.
                sigma = found > 1 ? sqrt(squares / (found - 1)) : 0
                lo = mean - 3 * sigma
                hi = mean + 3 * sigma
                figure = -lo > hi ? lo : hi
                ends_met[i, mode] = met(i, lo) && met(i, hi)
                offer(i, mode, figure, corner[c] combination[k] ", 3 sigma of " found " samples")
                statistic[i, corner[c], mode] = figure
                continue
            }
            found = 0
            for (j = 1; j <= folders; j++) {
                if (folder_bench[j] != bench[i] || corner_of(folder[j]) != corner[c]) continue
                if (folder[j] ~ /_sample_[0-9]+$/ || !matches(folder[j], combination[k])) continue
                found++
                count = read_figure(bench[i], folder[j], figure_name[i], mode)
                if (count == 0) {
                    lose(i, mode, corner[c] where_of(folder[j]))
                    continue
                }
                for (n = 1; n <= count; n++) offer(i, mode, picked[n], corner[c] where_of(folder[j]))
            }
            if (found == 0) {
                complain(sprintf("no run of %s at %s%s", bench[i], corner[c], combination[k]))
                lose(i, mode, corner[c] combination[k])
            }
        }
    }
    if (result[i, mode] == "") {
        complain(sprintf("no run feeds %s", row[i]))
        lose(i, mode, "-")
    }
}

function lose(i, mode, where) {
    if (result[i, mode] == "none") return
    result[i, mode] = "none"
    spot[i, mode] = where
}

# A missing figure makes the row none, but the worst of what was printed is kept beside it
# for the comparison with sign-off's table.
function offer(i, mode, figure, where) {
    if (partial[i, mode] == "" || worse(i, figure, partial[i, mode])) partial[i, mode] = figure
    if (result[i, mode] == "none") return
    if (result[i, mode] == "" || worse(i, figure, result[i, mode])) {
        result[i, mode] = figure
        spot[i, mode] = where
    }
}

function limit_text(i) {
    if (low[i] != "-" && high[i] != "-") return "at least " low[i] ", at most " high[i]
    if (low[i] != "-") return "at least " low[i]
    return "at most " high[i]
}

# the at values of row i as " key=value" combinations joined by "|", keys in their given order
function combinations_of(i,    groups, group, g, pair, choices, choice, list, next_list, a, b, count, parts) {
    list = "|"
    groups = split(at[i], group, ";")
    for (g = 1; g <= groups; g++) {
        split(group[g], pair, "=")
        keys[pair[1]]
        choices = split(pair[2], choice, ",")
        next_list = ""
        count = split(substr(list, 2), parts, "|")
        if (count == 0) { count = 1; parts[1] = "" }
        for (a = 1; a <= count; a++)
            for (b = 1; b <= choices; b++)
                next_list = next_list "|" parts[a] " " pair[1] "=" choice[b]
        list = next_list
    }
    return substr(list, 2)
}

function cell(i, c, mode) {
    return (i, c, mode) in statistic ? shown(statistic[i, c, mode]) : "none"
}

BEGIN {
    script = "nmccb_tc"
    # Sign-off draws the mismatch samples at tt alone.
    if (sampled_at == "") sampled_at = "tt"
    if (load == "") load = "cload=100p"
    if (benches == "") benches = "loop step supply offset noise powerup"
    label[1] = "without the coefficient"
    label[2] = "with the coefficient"
    # The step bench prints slew_vus once for each edge, rising and falling.
    per_run["step.slew_vus"] = 2
}

$1 == "corner" { corner[++corners] = $2; next }

$1 == "spec" {
    row[++rows] = $2; bench[rows] = $3; figure_name[rows] = $4; low[rows] = $5; high[rows] = $6
    unit[rows] = $7; kind_of[rows] = $10; samples[rows] = $9 + 0; at[rows] = $11; signoff[rows] = $12
    next
}

$1 == "folder" {
    folder_bench[++folders] = $2; folder[folders] = $3
    next
}

$1 == "run" { value[$2, $3, $4, 1] = $5; value[$2, $3, $4, 2] = $6; next }

NF > 0 { complain("cannot read the line: " $0) }

END {
    if (rows == 0) complain("no rows of the specification")
    if (corners == 0) complain("no corners")

    for (i = 1; i <= rows; i++) combination_list[i] = combinations_of(i)

    print "| Row | Limit | Unit | Without | Where | With | Where | Met with |"
    print "|---|---|---|---|---|---|---|---|"
    for (i = 1; i <= rows; i++) {
        for (mode = 1; mode <= 2; mode++) judge(i, mode)
        if (result[i, 2] == "none") verdict = "no"
        else if (samples[i] > 0) verdict = ends_met[i, 2] ? "yes" : "no"
        else verdict = met(i, result[i, 2]) ? "yes" : "no"
        if (kind_of[i] == "stretch") verdict = verdict " (stretch)"
        printf "| %s | %s | %s | %s | %s | %s | %s | %s |\n", row[i], limit_text(i), unit[i],
            shown(result[i, 1]), spot[i, 1], shown(result[i, 2]), spot[i, 2], verdict

        # the reading against sign-off's own worst figure of the same run
        if (signoff[i] == "-" || signoff[i] == "") continue
        ours = result[i, 1] == "none" ? partial[i, 1] : result[i, 1]
        if (ours == "" || !number(signoff[i]) || sprintf("%.5g", ours) != sprintf("%.5g", signoff[i]))
            complain(sprintf("%s reads %s without the coefficient, against %s in sign-off's table", row[i], ours == "" ? "nothing" : shown(ours), signoff[i]))
        else if (result[i, 1] == "none")
            print "nmccb_tc: " row[i] " agrees with sign-off's " signoff[i] " only over the figures that were printed" > "/dev/stderr"
    }

    # every figure of every bench at the main load, corner by corner
    print ""
    print "| Corner | Bench | Figure | Without | With |"
    print "|---|---|---|---|---|"
    count = split(benches, bench_order, " ")
    for (c = 1; c <= corners; c++)
        for (b = 1; b <= count; b++) {
            names = 0
            for (i = 1; i <= rows; i++) {
                if (bench[i] != bench_order[b]) continue
                if (samples[i] > 0) {
                    if (corner[c] == sampled_at)
                        printf "| %s | %s | %s, 3 sigma of %d | %s | %s |\n", corner[c], bench[i], figure_name[i], samples[i], cell(i, corner[c], 1), cell(i, corner[c], 2)
                    continue
                }
                duplicate = 0
                for (n = 1; n <= names; n++) if (name_list[n] == figure_name[i]) duplicate = 1
                if (!duplicate) name_list[++names] = figure_name[i]
            }
            if (names == 0) continue
            # folders in name order, so ramp_us=10 comes before ramp_us=1000
            listed = 0
            for (j = 1; j <= folders; j++)
                if (folder_bench[j] == bench_order[b] && corner_of(folder[j]) == corner[c] && folder[j] !~ /_sample_[0-9]+$/ && matches(folder[j], " " load))
                    order[++listed] = j
            for (a = 2; a <= listed; a++)
                for (k = a; k > 1 && folder[order[k]] < folder[order[k - 1]]; k--) {
                    swap = order[k]; order[k] = order[k - 1]; order[k - 1] = swap
                }
            for (a = 1; a <= listed; a++) {
                j = order[a]
                title = bench_order[b] where_of(folder[j])
                sub(" " load, "", title)
                for (n = 1; n <= names; n++) {
                    line = sprintf("| %s | %s | %s", corner[c], title, name_list[n])
                    for (mode = 1; mode <= 2; mode++) {
                        text = value[bench_order[b], folder[j], name_list[n], mode]
                        expected = (bench_order[b] "." name_list[n]) in per_run ? per_run[bench_order[b] "." name_list[n]] : 1
                        shown_count = text == "" || text == "-" ? 0 : split(text, parts, ",")
                        entry = ""
                        for (k = 1; k <= shown_count || k <= expected; k++) {
                            piece = k > shown_count ? "none" : number(parts[k]) ? shown(parts[k]) : "none"
                            entry = entry (k > 1 ? ", " : "") piece
                        }
                        line = line " | " entry
                    }
                    print line " |"
                }
            }
        }

    exit failed
}
