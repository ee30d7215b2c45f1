# Row judging shared by studies/nmccb_crossings.awk and studies/nmccb_tc.awk, loaded before
# either with -f. low[i] and high[i] hold a row's limits, "-" where it has none.

function shown(value) {
    return value == "none" ? "none" : sprintf("%.5g", value)
}

# a worse than b for row i: below a min row, above a max row, nearer a limit of a row with both
function worse(i, a, b) {
    if (low[i] != "-" && high[i] != "-") return margin(i, a) < margin(i, b)
    if (low[i] != "-") return a < b
    return a > b
}

function margin(i, value) {
    return value - low[i] < high[i] - value ? value - low[i] : high[i] - value
}

function met(i, value) {
    return (low[i] == "-" || value >= low[i]) && (high[i] == "-" || value <= high[i])
}
