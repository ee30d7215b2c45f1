# Tables hb_iref's start-up runs from the lines that studies/iref_startup.sh gathers, one
#   run CORNER RUN LOADS STATUS LOG
# for each run, with LOADS as VBN/VBP, STATUS ngspice's exit status and LOG the path of its log.
# Each corner's row gives the worst settle_us and the least iout_ua of its runs and where they
# came from, and a last line counts the runs that miss the limits of iref_startup and
# iref_started. A run that prints iout_ua but no settle_us, with the bench's line that says why,
# is a miss shown as "none". A failed run, a log that is missing or empty, no iout_ua, or a
# figure that is garbled or printed twice is named on stderr and makes the exit status 1.
# studies/nmccb_figures.awk, loaded before it with -f, gives number and complain.

# Reads run r's log into settle[r] and current[r], "none" where a figure is not printed.
function read_log(r, status, path,    line, part, fields, result, lines, count, explained, name) {
    where[r] = sprintf("%s at %s with %s", run_name[r], corner[r], loads[r])
    settle[r] = "none"
    current[r] = "none"
    if (status != "0") {
        complain(where[r] ": ngspice exit status " status)
        return 0
    }
    while ((result = (getline line < path)) > 0) {
        lines++
        if (line ~ /^no settling time printed because /) explained = 1
        fields = split(line, part, " ")
        name = part[1]
        if (name != "settle_us" && name != "iout_ua") continue
        if (fields != 3 || part[2] != "=" || !number(part[3])) {
            complain(where[r] " printed \"" line "\" in " path)
            return 0
        }
        if (++count[name] > 1) {
            complain(where[r] " printed " name " more than once in " path)
            return 0
        }
        if (name == "settle_us") settle[r] = part[3] + 0
        else current[r] = part[3] + 0
    }
    close(path)
    if (result < 0) {
        complain(where[r] ": no log " path)
        return 0
    }
    if (lines == 0) {
        complain(where[r] ": empty log " path)
        return 0
    }
    if (current[r] == "none") {
        complain(where[r] " printed no iout_ua in " path)
        return 0
    }
    if (settle[r] == "none" && !explained) {
        complain(where[r] " printed no settle_us and no line that says why in " path)
        return 0
    }
    return 1
}

# "none" is the worst settling, and of two numbers the larger
function slower(a, b) {
    if (b == "none") return 0
    return a == "none" || a > b
}

function shown(value) {
    return value == "none" ? "none" : sprintf("%.4g", value)
}

function place(r) {
    return sprintf("%s (%s, %s)", corner[r], run_name[r], loads[r])
}

BEGIN {
    script = "iref_startup"
    # limits of iref_startup (us) and iref_started (uA)
    settle_limit = 100
    current_limit = 0.2
}

$1 == "run" && NF == 6 {
    r = ++runs
    corner[r] = $2
    run_name[r] = $3
    loads[r] = $4
    if (!($2 in listed)) {
        listed[$2]
        order[++corners] = $2
    }
    read[r] = read_log(r, $5, $6)
    next
}

NF > 0 { complain("cannot read the line: " $0) }

END {
    if (runs == 0) complain("no runs")

    # worst and least of each corner and of all
    for (r = 1; r <= runs; r++) {
        if (!read[r]) continue
        name = corner[r]
        if (!(name in slowest) || slower(settle[r], settle[slowest[name]])) slowest[name] = r
        if (!(name in weakest) || current[r] < current[weakest[name]]) weakest[name] = r
        if (!worst || slower(settle[r], settle[worst])) worst = r
        if (!least || current[r] < current[least]) least = r
        counted++
        late = settle[r] != "none" && settle[r] > settle_limit
        low = current[r] < current_limit
        past += late
        below += low
        unsettled += settle[r] == "none"
        missed += late || low || settle[r] == "none"
    }

    print "| Corner | Worst settle_us | Run | Loads VBN/VBP | Least iout_ua | Run | Loads VBN/VBP |"
    print "|---|---|---|---|---|---|---|"
    for (c = 1; c <= corners; c++) {
        name = order[c]
        if (!(name in slowest)) {
            printf "| %s | none | - | - | none | - | - |\n", name
            continue
        }
        s = slowest[name]
        w = weakest[name]
        printf "| %s | %s | %s | %s | %s | %s | %s |\n", name, shown(settle[s]), run_name[s], loads[s], shown(current[w]), run_name[w], loads[w]
    }
    print ""
    if (counted > 0)
        printf "%d runs. The worst settle_us is %s at %s and the least iout_ua %s at %s. Runs past %g us %d, below %g uA %d, without settle_us %d, missing any limit %d.\n", \
            counted, shown(settle[worst]), place(worst), shown(current[least]), place(least), settle_limit, past, current_limit, below, unsettled, missed
    if (counted < runs)
        printf "%d of %d runs could not be read.\n", runs - counted, runs
    exit failed
}
