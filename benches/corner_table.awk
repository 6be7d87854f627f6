# one row a corner of a bench's figures, from signoff sim's summary lines
# set with -v: bench, figures (names, space-separated), titles (one a figure, |-separated) and
# format (printf format of a figure; empty prints it as signoff wrote it)
BEGIN {
    count = split(figures, names, " ")
    if (bench == "" || count == 0 || split(titles, heads, "|") != count) {
        print "corner_table: bench, figures and one title a figure must be set" > "/dev/stderr"
        failed = 1
        exit 1
    }
    header = "| corner |"
    rule = "|---|"
    for (name = 1; name <= count; name++) {
        header = header " " heads[name] " |"
        rule = rule "---|"
    }
    print header
    print rule
    summary = "^" bench " [^ ]+: "
}

$0 ~ summary {
    corner = $2
    sub(/:$/, "", corner)
    delete value
    line = $0
    sub(summary, "", line)
    pairs_count = split(line, pairs, /, /)
    for (pair = 1; pair <= pairs_count; pair++) {
        split(pairs[pair], part, "=")
        value[part[1]] = part[2]
    }
    row = "| " corner " |"
    for (name = 1; name <= count; name++) {
        if (!(names[name] in value) || value[names[name]] !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {
            print "corner_table: no " names[name] " at " corner > "/dev/stderr"
            failed = 1
            exit 1
        }
        row = row " " (format == "" ? value[names[name]] : sprintf(format, value[names[name]])) " |"
    }
    print row
    rows++
}

END {
    if (failed)
        exit 1
    if (rows == 0) {
        print "corner_table: no " bench " figures found" > "/dev/stderr"
        exit 1
    }
}
