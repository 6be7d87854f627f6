# table of the sine bench's figures from signoff sim's summary lines, one a corner
BEGIN {
    split("sfdr_dbc h2_dbc h3_dbc h4_dbc h5_dbc s_swing_mv model_sfdr_dbc model_h2_dbc model_h3_dbc", names, " ")
    print "| corner | SFDR (dBc) | h2 (dBc) | h3 (dBc) | h4 (dBc) | h5 (dBc) | s swing (mV) | model SFDR (dBc) | model h2 (dBc) | model h3 (dBc) |"
    print "|---|---|---|---|---|---|---|---|---|---|"
}

/^sine [^ ]+: / {
    corner = $2
    sub(/:$/, "", corner)
    delete value
    line = $0
    sub(/^sine [^ ]+: /, "", line)
    count = split(line, pairs, /, /)
    for (pair = 1; pair <= count; pair++) {
        split(pairs[pair], part, "=")
        value[part[1]] = part[2]
    }
    row = "| " corner " |"
    for (name = 1; name <= 9; name++) {
        if (!(names[name] in value) || value[names[name]] !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {
            print "sine_table: no " names[name] " at " corner > "/dev/stderr"
            failed = 1
            exit 1
        }
        row = row " " sprintf("%.1f", value[names[name]]) " |"
    }
    print row
    rows++
}

END {
    if (failed)
        exit 1
    if (rows == 0) {
        print "sine_table: no sine figures found" > "/dev/stderr"
        exit 1
    }
}
