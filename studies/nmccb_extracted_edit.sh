#!/bin/bash
# Reruns decks of a finished hb_nmccb sign-off run on its extracted netlist with named edits, to
# explore post-layout fixes before they are drawn. Each deck is copied with its cells.spice,
# edited, and run with the run's own ngspice start-up folder, so the samples and options are
# sign-off's. Prints one line a deck with the figures it printed.
# Usage: studies/nmccb_extracted_edit.sh [-n] RUN DECKS EDIT ...
#   RUN is the run's folder (build/signoff/hb_nmccb), DECKS a comma list of BENCH/CASE folders
#   under its spec/ (loop/ff_hot_cload_100p,step/ff_cold_cload_100p). An EDIT is one of
#     none                 the extracted netlist as it is
#     C3=16, CC1=8, CC2=7  MIM units of C3 (V1R to VDD), CC1 (Y to OUT) or CC2 (X to OUT)
#     M10=84, M5=24        fingers of M10 (OUT, VBP, VDD) or of the tail M5 (TAIL, VBN, VSS)
#     R1=44                R1's length in um, shared by its two segments
#     V1V2=VDD             the wiring capacitance from V1 to V2 moved onto VDD at both ends
#     WIRE:V2=0.5          every wiring capacitor on a net scaled, here V2 (xcore_v2)
#   With -n nothing runs, and the count of each edited kind of line is printed for each deck.
set -eu
usage="usage: studies/nmccb_extracted_edit.sh [-n] RUN DECKS EDIT ..."
dry=0
if [ "${1:-}" = -n ]; then
    dry=1
    shift
fi
[ $# -ge 3 ] || { echo "$usage" >&2; exit 2; }
run=$(cd "$1" 2>/dev/null && pwd) || { echo "extracted_edit: no run folder $1" >&2; exit 1; }
decks=${2//,/ }
shift 2
[ -d "$run/spice" ] || { echo "extracted_edit: $run has no spice folder" >&2; exit 1; }

# lines of the units and fingers that an edit counts
declare -A lines_of=(
    [C3]='^X[^ ]* xcore_v1r VDD sky130_fd_pr__cap_mim_m3_1 '
    [CC1]='^X[^ ]* xcore_y OUT sky130_fd_pr__cap_mim_m3_1 '
    [CC2]='^X[^ ]* xcore_x OUT sky130_fd_pr__cap_mim_m3_1 '
    [M10]='^X[^ ]* (OUT vbp VDD|VDD vbp OUT) VDD sky130_fd_pr__pfet_g5v0d10v5 '
    [M5]='^X[^ ]* (xcore_tail vbn VSS|VSS vbn xcore_tail) VSS sky130_fd_pr__nfet_g5v0d10v5 '
)

# the awk program of the edits, applied in order, and the edits it holds
program=
labels=()
add_program() {
    program="$program
$1"
}
# units or fingers: lines matching a pattern, brought to a count by copying or dropping
count_edit() {
    local label=$1 pattern=$2 count=$3
    labels+=("$label")
    [[ $count =~ ^[1-9][0-9]*$ ]] || { echo "extracted_edit: $label needs a whole count, not '$count'" >&2; exit 1; }
    add_program "\$0 ~ /$pattern/ { seen_$label++; if (seen_$label > $count) next; last_$label = \$0 }
/^\\.ends/ { for (k = seen_$label; k < $count; k++) { n = split(last_$label, f, \" \"); line = f[1] \"_${label}_\" k; for (i = 2; i <= n; i++) line = line \" \" f[i]; print line } }"
}
for edit in "$@"; do
    case $edit in
        none) ;;
        C3=*|CC1=*|CC2=*|M10=*|M5=*) count_edit "${edit%%=*}" "${lines_of[${edit%%=*}]}" "${edit#*=}" ;;
        R1=*)
            length=${edit#*=}
            [[ $length =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "extracted_edit: R1 needs a length in um, not '$length'" >&2; exit 1; }
            labels+=(R1)
            add_program "/^X[^ ]* net_[^ ]* xcore_v1r? VSS sky130_fd_pr__res_xhigh_po/ { seen_R1++; sub(/ l=[^ ]*/, \" l=\" ($length / 2)) }" ;;
        V1V2=VDD)
            labels+=(V1V2)
            add_program "/^C/ && ((\$2 == \"xcore_v1\" && \$3 == \"xcore_v2\") || (\$2 == \"xcore_v2\" && \$3 == \"xcore_v1\")) { seen_V1V2++; print \$1 \" xcore_v1 VDD \" \$4; print \$1 \"b xcore_v2 VDD \" \$4; next }" ;;
        WIRE:*=*)
            net=${edit#WIRE:}
            factor=${net#*=}
            net=${net%%=*}
            [[ $net =~ ^[A-Za-z0-9_]+$ && $factor =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "extracted_edit: unreadable edit '$edit'" >&2; exit 1; }
            case $net in INP|INN|OUT|VDD|VSS) name=$net ;; VBN|VBP) name=${net,,} ;; *) name=xcore_${net,,} ;; esac
            labels+=(WIRE)
            add_program "/^C/ && (\$2 == \"$name\" || \$3 == \"$name\") { seen_WIRE++; \$4 = \$4 * $factor }" ;;
        *) echo "extracted_edit: unknown edit '$edit'" >&2; exit 1 ;;
    esac
done
add_program '{ print }'

# an edit that matches no line of a deck fails
for label in "${labels[@]}"; do
    add_program "END { if (seen_$label == 0) { print \"extracted_edit: the edit $label matches no line\" > \"/dev/stderr\"; exit 1 } }"
done

for deck in $decks; do
    source_folder=$run/spec/$deck
    [ -s "$source_folder/run.sp" ] && [ -s "$source_folder/cells.spice" ] || { echo "extracted_edit: no deck $deck in $run/spec" >&2; exit 1; }
    work=$(mktemp -d)
    cp "$source_folder/run.sp" "$work/"
    awk "$program" "$source_folder/cells.spice" > "$work/cells.spice"
    if [ $dry = 1 ]; then
        printf '%s' "$deck"
        for label in C3 CC1 CC2 M10 M5; do
            printf ' %s=%s' $label "$(grep -cE "${lines_of[$label]}" "$work/cells.spice" || true)"
        done
        echo
        rm -rf "$work"
        continue
    fi
    (cd "$work" && SPICE_USERINIT_DIR=$run/spice ngspice -b run.sp > run.log 2>&1) || true
    figures=$(awk '$2 == "=" && $1 ~ /^(gain_db|gbw_mhz|pm_deg|peaking_db|overshoot_pct|settle_us|idd_ua|vos_mv)$/ { printf " %s=%.4g", $1, $3 }' "$work/run.log")
    [ -n "$figures" ] || { echo "extracted_edit: $deck printed no figure, see $work/run.log" >&2; exit 1; }
    echo "$deck$figures"
    rm -rf "$work"
done
