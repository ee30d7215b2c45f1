# Status and roots of an ngspice .pz log, as "LABELs = STATUS" and "LABEL = RE IM" in Hz.
# Usage: awk -v label=pz_pole -v kind=pole [-v speedup=1000] -f model/pz_roots.awk LOG
# STATUS is done, limit (ngspice gave up at its iteration limit), aberration, or repeated when
# one root is printed twice. A log without a root of the kind, or with an unreadable one, fails.
BEGIN {
    if (speedup == "") speedup = 1
    number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
}

/iteration limit reached/ { limit = 1 }
/converging to numerical aberrations/ { aberration = 1 }

# ngspice prints each root as "pole(N) = RE,IM" in rad/s, or as "all = RE,IM" when it found one
($1 ~ "^" kind "\\(" || $1 == "all") && $2 == "=" {
    if (NF != 3 || split($3, part, ",") != 2 || part[1] !~ number || part[2] !~ number) {
        printf "pz_roots: line %d of %s is not a root: %s\n", FNR, FILENAME, $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    count++
    real[count] = part[1]
    imaginary[count] = part[2]
    # ngspice's complex search lists a trial point that it took for a root over and over
    if (++seen[$3] == 2) repeated = 1
}

END {
    if (failed) exit 1
    if (!count) {
        printf "pz_roots: no %s in %s\n", kind, FILENAME > "/dev/stderr"
        exit 1
    }
    status = limit ? "limit" : aberration ? "aberration" : repeated ? "repeated" : "done"
    print label "s = " status
    for (i = 1; i <= count; i++)
        printf "%s = %.5e %.5e\n", label, real[i] / 6.283185307 / speedup, imaginary[i] / 6.283185307 / speedup
}
