# table of the driver bench's figures from signoff sim's summary lines, one a corner
BEGIN {
    split("r_up_ohm r_down_ohm r_ratio i_up_ua i_down_ua", names, " ")
    print "| corner | pull-up (ohm) | pull-down (ohm) | ratio | sourced (uA) | sunk (uA) |"
    print "|---|---|---|---|---|---|"
}

/^driver [^ ]+: / {
    corner = $2
    sub(/:$/, "", corner)
    delete value
    line = $0
    sub(/^driver [^ ]+: /, "", line)
    count = split(line, pairs, /, /)
    for (pair = 1; pair <= count; pair++) {
        split(pairs[pair], part, "=")
        value[part[1]] = part[2]
    }
    row = "| " corner " |"
    for (name = 1; name <= 5; name++) {
        if (!(names[name] in value) || value[names[name]] !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {
            print "driver_table: no " names[name] " at " corner > "/dev/stderr"
            failed = 1
            exit 1
        }
        row = row " " value[names[name]] " |"
    }
    print row
    rows++
}

END {
    if (failed)
        exit 1
    if (rows == 0) {
        print "driver_table: no driver figures found" > "/dev/stderr"
        exit 1
    }
}
