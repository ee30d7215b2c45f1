# Reads a transient's ASCII raw file and prints the node farthest outside the rails over all its
# time points: "NODE VOLTS OUTSIDE SECONDS", where OUTSIDE is how far below 0 V or above the
# point's own v(vdd) the node sits (negative while every node stays inside). Fails on a raw file
# that is not a transient, has no v(vdd), or is garbled or cut short.
BEGIN { named = 0; values = 0 }

function fail(message) {
    print "nmccb_rails: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

/^Flags:/ && !reading { if ($2 != "real") fail("holds " $2 " data, not a transient") }
/^No\. Variables:/ && !reading { count = $3 }
/^No\. Points:/ && !reading { points = $3 }
/^Variables:/ { naming = 1; next }
/^Values:/ {
    naming = 0
    reading = 1
    if (count !~ /^[1-9][0-9]*$/ || points !~ /^[1-9][0-9]*$/) fail("gives " count " variables and " points " points")
    if (named != count) fail("names " named " of its " count " variables")
    if (name[0] != "time" || type[0] != "time") fail("does not start with time, so it is no transient")
    if (supply == "") fail("has no v(vdd), so the rails are not known")
    next
}
naming {
    if (NF != 3 || $1 != named) fail("variable line garbled: " $0)
    name[named] = $2
    type[named] = $3
    if ($2 == "v(vdd)") supply = named
    named++
    next
}
reading && NF > 0 {
    value = $NF
    if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) fail("\"" value "\" is not a number")
    variable = values % count
    row[variable] = value + 0
    values++
    if (variable < count - 1) next
    for (v = 1; v < count; v++) {
        if (type[v] != "voltage" || v == supply) continue
        outside = -row[v]
        if (row[v] - row[supply] > outside) outside = row[v] - row[supply]
        if (worst == "" || outside > worst) {
            worst = outside
            node = name[v]
            volts = row[v]
            at = row[0]
        }
    }
}
END {
    if (failed) exit 1
    if (!reading) fail("has no values")
    if (values != count * points) fail("holds " values " values, not " count " variables at " points " points")
    printf "%s %.6g %.6g %.6g\n", node, volts, worst, at
}
