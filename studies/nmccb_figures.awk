# Functions shared by the study scripts' awk programs, loaded before each with a second -f.
# Each program names itself in script, which starts every message on stderr.

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function complain(message) {
    if (!(message in said)) print script ": " message > "/dev/stderr"
    said[message]
    failed = 1
}
