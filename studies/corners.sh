# Corner decks for the studies: the locked corners, the crossings, and the same model files and
# switches that signoff includes for a run. Sourced by the study scripts.

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
models=$PDK_ROOT/sky130A/libs.tech/combined

# name process res cap temp vdd; passives high, low or typical
locked_corners="
tt       tt typical typical  27 3.3
ss_hot   ss high    high    125 3.0
ss_cold  ss high    high    -40 3.0
ff_cold  ff low     low     -40 3.6
ff_hot   ff low     low     125 3.6
"
crossings="
ff_hot_3v0   ff low     low     125 3.0
ss_cold_low  ss low     low     -40 3.0
ff_hot_high  ff high    high    125 3.6
sf_cold      sf typical typical -40 3.3
sf_hot       sf typical typical 125 3.3
fs_cold      fs typical typical -40 3.3
fs_hot       fs typical typical 125 3.3
"

# The corners of the start-up study: tt, and every crossing of 3.0 V and 3.6 V with -40 C and
# 125 C for each pair of process and passives. A row equal to a locked corner has its name.
startup_corners="
tt               tt typical typical   27 3.3
tt_3v0_cold      tt typical typical  -40 3.0
tt_3v0_hot       tt typical typical  125 3.0
tt_3v6_cold      tt typical typical  -40 3.6
tt_3v6_hot       tt typical typical  125 3.6
ss_cold          ss high    high     -40 3.0
ss_hot           ss high    high     125 3.0
ss_high_3v6_cold ss high    high     -40 3.6
ss_high_3v6_hot  ss high    high     125 3.6
ss_low_3v0_cold  ss low     low      -40 3.0
ss_low_3v0_hot   ss low     low      125 3.0
ss_low_3v6_cold  ss low     low      -40 3.6
ss_low_3v6_hot   ss low     low      125 3.6
ff_low_3v0_cold  ff low     low      -40 3.0
ff_low_3v0_hot   ff low     low      125 3.0
ff_cold          ff low     low      -40 3.6
ff_hot           ff low     low      125 3.6
ff_high_3v0_cold ff high    high     -40 3.0
ff_high_3v0_hot  ff high    high     125 3.0
ff_high_3v6_cold ff high    high     -40 3.6
ff_high_3v6_hot  ff high    high     125 3.6
sf_3v0_cold      sf typical typical  -40 3.0
sf_3v0_hot       sf typical typical  125 3.0
sf_3v6_cold      sf typical typical  -40 3.6
sf_3v6_hot       sf typical typical  125 3.6
fs_3v0_cold      fs typical typical  -40 3.0
fs_3v0_hot       fs typical typical  125 3.0
fs_3v6_cold      fs typical typical  -40 3.6
fs_3v6_hot       fs typical typical  125 3.6
"

# corner_header PROCESS RES CAP TEMP VDD
corner_header() {
    local process=$1 res=$2 cap=$3 temp=$4 vdd=$5
    local rescap=res_${res}__cap_${cap}
    cat <<HEADER
* $process, res $res, cap $cap, $temp C, $vdd V
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $models/continuous/parameters_fet_$process.spice
.include $models/continuous/parameters_res_${res/typical/nom}.spice
.include $models/continuous/parameters_cap_${cap/typical/nom}.spice
.include $models/continuous/models_global.spice
.include $models/continuous/models_fet.spice
.include $models/continuous/models_bjt.spice
.include $models/continuous/models_diodes.spice
.include $models/continuous/models_resistors.spice
.include $models/continuous/models_capacitors.spice
.include $models/corners/$process.spice
.include $models/corners/$process/specialized_cells.spice
.include $models/rescap/$rescap.spice
.include $models/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HEADER
}

# A bench deck at one corner, built as signoff builds it: the corner's header, the cells of the
# netlists with every res_xhigh_po body scaled by FACTOR, and the bench as xschem wrote it with
# $ROOT set to the working folder, which must be the project's root. The bench's own copy of a
# cell is dropped, and PARAMETERS ("cload=10p ramp_us=10" or "") come after the bench, so they
# override its defaults.
# bench_deck TITLE BENCH_DECK FACTOR PROCESS RES CAP TEMP VDD PARAMETERS NETLIST ...
bench_deck() {
    local title=$1 bench=$2 factor=$3 process=$4 res=$5 cap=$6 temp=$7 vdd=$8 parameters=$9
    shift 9
    echo "* $title"
    corner_header $process $res $cap $temp $vdd
    cat "$@" | scale_resistors $factor || return 1
    sed -e '1d' -e '/^\.subckt /,/^\.ends/d' -e '/^\.end$/d' -e "s|\$ROOT\b|$PWD|g" "$bench"
    [ -z "$parameters" ] || echo ".param $parameters"
    echo ".param vdd=$vdd"
    echo ".end"
}

# The kit's res_xhigh_po body coefficient, which ngspice does not apply to the behavioural
# body: tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about tnom = 25 C, with rs the sheet
# resistance of the corner (2000, 2300 high, 1700 low). Prints the factor on the body.
# tc_factor RES TEMP
tc_factor() {
    local sheet
    case $1 in
        typical) sheet=2000 ;;
        high) sheet=2300 ;;
        low) sheet=1700 ;;
        *) echo "tc_factor: passives '$1' are not high, low or typical" >&2; return 1 ;;
    esac
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "tc_factor: temperature '$2' is not a number" >&2; return 1; }
    awk -v rs=$sheet -v t=$2 'BEGIN {
        tc1 = -1.47e-3 - 5e-7 * rs; d = t - 25
        printf "%.5f\n", 1 + tc1 * d + 2.7e-6 * d * d }'
}

# The passives corner and temperature of a deck, read from its header as corner_header and
# signoff write it. Prints "RES TEMP" and fails unless the deck has exactly one .temp and one
# rescap include. deck_corner DECK
deck_corner() {
    awk -v deck="$1" '
        tolower($1) == ".temp" { temps++; temp = NF == 2 ? $2 : "" }
        tolower($1) == ".include" && $0 ~ /\/rescap\/res_/ && $0 !~ /__lin\.spice"?[ \t]*$/ {
            includes++
            passives = $0
            sub(/.*\/rescap\/res_/, "", passives)
            sub(/__cap_.*/, "", passives)
        }
        END {
            if (temps != 1 || temp !~ /^-?[0-9]+(\.[0-9]+)?$/) {
                printf "deck_corner: %s has %d .temp lines, the last reading \"%s\"\n", deck, temps, temp > "/dev/stderr"
                exit 1
            }
            if (includes != 1 || passives !~ /^(typical|high|low)$/) {
                printf "deck_corner: %s has %d rescap includes, the last for passives \"%s\"\n", deck, includes, passives > "/dev/stderr"
                exit 1
            }
            print passives, temp
        }' "$1"
}

# Scales the length of every res_xhigh_po in a netlist by a factor, on stdin to stdout. The
# body is rs (l - 0.0592) / w against a head of about 100 Ohm, so scaling l scales the body.
# scale_resistors FACTOR
scale_resistors() {
    [[ $1 =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "scale_resistors: factor '$1' is not a number" >&2; return 1; }
    awk -v k=$1 '
        tolower($0) ~ /res_xhigh_po/ && $1 !~ /^[.*]/ {
            found = 0
            for (i = 1; i <= NF; i++)
                if ($i ~ /^[lL]=/) {
                    value = substr($i, 3)
                    unit = ""
                    if (value ~ /u$/) { value = substr(value, 1, length(value) - 1); unit = "u" }
                    if (value !~ /^[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?$/) {
                        print "scale_resistors: cannot read the length in: " $0 > "/dev/stderr"
                        exit 1
                    }
                    $i = sprintf("L=%.6g%s", (value - 0.0592) * k + 0.0592, unit)
                    found = 1
                }
            if (!found) {
                print "scale_resistors: no length in: " $0 > "/dev/stderr"
                exit 1
            }
        }
        { print }'
}

# The value a bench printed as "NAME = value" in an ngspice log, with four digits: "none" when
# it printed none, "several" when it printed more than one, "garbled" when it is not a number.
# bench_figure LOG NAME
bench_figure() {
    awk -v name=$2 '
        $1 == name && $2 == "=" { count++; value = $3 }
        END {
            if (count == 0) print "none"
            else if (count > 1) print "several"
            else if (value !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) print "garbled"
            else printf "%.4g\n", value
        }' "$1"
}

# A reference cell at its operating point: the supply on {vdd} and IOUT held at half of it
# through the ammeter Vout. op_fixture SUBCKT
op_fixture() {
    echo "x1 VDD 0 VBN VBP IOUT $1"
    echo "Vsupply VDD 0 {vdd}"
    echo "Ehold hold 0 VDD 0 0.5"
    echo "Vout hold IOUT 0"
}

# Prints the kit-device lines of hb_nmccb_core in the netlists given, one instance a line.
# core_devices NETLIST ...
core_devices() {
    cat "$@" | awk '
        tolower($1) == ".subckt" { inside = (tolower($2) == "hb_nmccb_core") }
        tolower($1) == ".ends" { inside = 0 }
        inside && $1 ~ /^[Xx][MmCcRr][0-9]+$/ {
            for (i = 2; i <= NF; i++) if ($i ~ /^sky130_fd_pr__/) { print; break }
        }'
}

# Scales W/L of one kit device of a subcircuit by a factor, on stdin to stdout, and keeps its
# fingers. Without MINIMUM only the width is scaled and the length is kept. With MINIMUM (um)
# the width stops there and the length grows instead, so W/L still falls by exactly the factor,
# and a length past LONGEST (um) is refused. Fails unless the instance stands exactly once in
# that subcircuit with one readable width, and one readable length where it is needed.
# scale_width SUBCKT INSTANCE FACTOR [MINIMUM LONGEST]
scale_width() {
    [[ $3 =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v k=$3 'BEGIN { exit !(k > 0) }' ||
        { echo "scale_width: factor '$3' is not a number above 0" >&2; return 1; }
    [ $# -eq 3 ] || { [ $# -eq 5 ] && [[ $4 =~ ^[0-9]+(\.[0-9]+)?$ && $5 =~ ^[0-9]+(\.[0-9]+)?$ ]]; } ||
        { echo "scale_width: the least width and the longest length must both be numbers in um" >&2; return 1; }
    awk -v cell="$1" -v instance="$2" -v k=$3 -v minimum="${4:-}" -v longest="${5:-}" '
        # the value of NAME=VALUE in um, or -1 when unreadable
        function microns(field,    value) {
            value = substr(field, 3)
            if (value ~ /u$/) value = substr(value, 1, length(value) - 1)
            return value ~ /^[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?$/ ? value + 0 : -1
        }
        function suffix(field) {
            return field ~ /u$/ ? "u" : ""
        }

        tolower($1) == ".subckt" { inside = (tolower($2) == tolower(cell)) }
        tolower($1) == ".ends" { inside = 0 }
        inside && tolower($1) == tolower(instance) {
            found++
            widths = 0
            lengths = 0
            for (i = 2; i <= NF; i++) {
                if ($i ~ /^[wW]=/) { widths++; w = i }
                if ($i ~ /^[lL]=/) { lengths++; l = i }
            }
            if (widths != 1) {
                printf "scale_width: %d widths in: %s\n", widths, $0 > "/dev/stderr"
                failed = 1
            } else if (microns($w) < 0) {
                print "scale_width: cannot read the width in: " $0 > "/dev/stderr"
                failed = 1
            } else if (minimum == "" || microns($w) * k >= minimum * (1 - 1e-9)) {
                $w = sprintf("%s%.6g%s", substr($w, 1, 2), microns($w) * k, suffix($w))
            } else if (lengths != 1 || microns($l) < 0) {
                print "scale_width: cannot read the one length in: " $0 > "/dev/stderr"
                failed = 1
            } else {
                # Below the least width the length takes the rest of the factor.
                length_um = microns($l) * minimum / (microns($w) * k)
                if (length_um > longest * (1 + 1e-9)) {
                    printf "scale_width: factor %s needs L=%.6g, past the longest length %s um of the kit, in: %s\n", k, length_um, longest, $0 > "/dev/stderr"
                    failed = 1
                }
                $w = sprintf("%s%.6g%s", substr($w, 1, 2), minimum, suffix($w))
                $l = sprintf("%s%.6g%s", substr($l, 1, 2), length_um, suffix($l))
            }
        }
        { print }
        END {
            if (found != 1) {
                printf "scale_width: %s stands %d times in %s\n", instance, found, cell > "/dev/stderr"
                failed = 1
            }
            exit failed
        }'
}

# The least width of any model bin of a kit device, and the longest length of the bins at
# that width, both in um, from the .model lines inside the device's subcircuit in the kit's
# model file. Fails unless every bin gives one of each. kit_bounds DEVICE
kit_bounds() {
    local file=$models/continuous/models_fet.spice
    [ -s "$file" ] || { echo "kit_bounds: no $file" >&2; return 1; }
    awk -v device="$1" -v file="$file" '
        function close_bin() {
            if (bins == 0) return
            if (wmins[bins] != 1 || lmaxes[bins] != 1) {
                printf "kit_bounds: bin %s of %s has %d wmin and %d lmax\n", name[bins], device, wmins[bins], lmaxes[bins] > "/dev/stderr"
                failed = 1
            }
        }

        tolower($1) == ".subckt" { inside = (tolower($2) == tolower(device)); if (inside) subckts++ }
        tolower($1) == ".ends" { inside = 0 }
        inside && tolower($1) == ".model" { close_bin(); name[++bins] = $2 }
        inside && bins > 0 && ($1 == "+" || tolower($1) == ".model") {
            for (i = 1; i + 2 <= NF; i++) {
                if ($(i + 1) != "=") continue
                key = tolower($i)
                if (key != "wmin" && key != "lmax") continue
                if ($(i + 2) !~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) {
                    printf "kit_bounds: cannot read %s in bin %s of %s: %s\n", key, name[bins], device, $(i + 2) > "/dev/stderr"
                    failed = 1
                    continue
                }
                if (key == "wmin") { wmins[bins]++; wmin[bins] = $(i + 2) * 1e6 }
                else { lmaxes[bins]++; lmax[bins] = $(i + 2) * 1e6 }
            }
        }
        END {
            close_bin()
            if (subckts != 1 || bins == 0) {
                printf "kit_bounds: %s stands %d times in %s, with %d bins\n", device, subckts, file, bins > "/dev/stderr"
                exit 1
            }
            if (failed) exit 1
            least = wmin[1]
            for (b = 2; b <= bins; b++) if (wmin[b] < least) least = wmin[b]
            longest = 0
            for (b = 1; b <= bins; b++) if (wmin[b] == least && lmax[b] > longest) longest = lmax[b]
            printf "%.6g %.6g\n", least, longest
        }' "$file"
}

# Rows of a limits file for the benches given, as "corner NAME" and
# "spec NAME BENCH FIGURE MIN MAX UNIT STATISTIC SAMPLES KIND AT SIGNOFF" lines, with "-" for
# none. AT is key=value[,value...] joined by ";" and SIGNOFF the row's worst figure in a
# sign-off run's table. spec_rows LIMITS TABLE "BENCH ..."
spec_rows() {
    python3 "$(dirname "${BASH_SOURCE[0]}")/nmccb_rows.py" "$1" "$3" "$2"
}

# Copies one bench run of a sign-off run to a scratch folder, without its logs. The copy holds
# the whole run folder, so a deck that includes more than cells.spice still finds it, and
# ngspice writes only into the copy. copy_deck FOLDER COPY
copy_deck() {
    mkdir -p "$2"
    cp -R "$1/." "$2/"
    rm -f "$2"/run.log*
}

# Runs ngspice on run.sp in every folder named on stdin, JOBS at once, and leaves run.log and
# status (ngspice's exit status) in each. The sign-off run's own start-up file keeps its
# compatibility mode and mismatch draws. rerun_decks RUN JOBS
rerun_decks() {
    SPICE_USERINIT_DIR=$1/spice OMP_NUM_THREADS=1 \
        xargs -P "$2" -I{} sh -c 'cd "$1" && { ngspice -b run.sp > run.log 2>&1; echo $? > status; }' sh {}
}
