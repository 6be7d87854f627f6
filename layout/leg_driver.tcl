proc leg_driver_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc leg_driver_via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

# a rerun finds last run's cells on disk, so every cell is emptied before drawing
proc leg_driver_clear {name} {
    load $name -silent
    box values -100um -100um 100um 100um
    select area
    delete
    select clear
}

# every finger is contacted on the side facing the other row. At l = 0.15 the pitch is
# stretched to 0.54 um (min_effl 0.25) so that one row of poly contacts clears poly and li
# spacing, instead of the generator's alternating rows.
proc leg_driver_device {name device x y params} {
    leg_driver_clear $name
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    set fixed {l 0.15 guard 0 min_allc 0 min_effl 0.25}
    sky130::sky130_fd_pr__${device}_draw [dict merge $defaults $fixed $params]
    save $name

    load leg_driver -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

set leg_driver_width 6.00
set leg_driver_height 18.55

# via stack heights of the three rails, for the ladder's straps
set leg_driver_vdd_y 0.75
set leg_driver_vss_y 5.70
set leg_driver_vref_y [expr {$leg_driver_height - 1.50}]

proc leg_driver_draw {} {
    global leg_driver_width leg_driver_height

    foreach part {pre_up_n pre_up_p pre_down_n pre_down_p out_n out_p} {
        leg_driver_clear leg_driver_$part
    }
    leg_driver_clear leg_driver

    # devices, drains on the odd contacts, except the vdd pfet's, which faces its nfet's drain
    # the pull-up's pre-driver sits below the vss rail, its pfet in a well of its own on vdd
    leg_driver_device leg_driver_pre_up_n nfet_01v8 1.40 2.895 {w 2 nf 1 topc 0 botc 1}
    leg_driver_device leg_driver_pre_up_p pfet_01v8 3.90 3.23 {w 2 nf 1 topc 1 botc 0}
    leg_driver_device leg_driver_pre_down_n nfet_01v8 0.865 8.10 {w 1 nf 1 topc 1 botc 0}
    leg_driver_device leg_driver_out_n nfet_01v8 3.295 7.85 {w 1.5 nf 4 topc 1 botc 0}
    leg_driver_device leg_driver_pre_down_p pfet_01v8 0.865 11.30 {w 2 nf 1 topc 0 botc 1}
    leg_driver_device leg_driver_out_p pfet_01v8_lvt 3.495 13.225 {w 5.85 nf 4 l 0.35 min_effl 0.185 topc 0 botc 1}

    set top $leg_driver_height
    set right $leg_driver_width

    # rails
    # the rails stop 0.1 um short of both edges, so abutted cells meet only through the
    # ladder's straps and the supply nets extract as a tree instead of a ladder of loops
    leg_driver_rect m1 0.10 0 [expr {$right - 0.10}] 1.50
    leg_driver_rect m1 0.10 4.70 [expr {$right - 0.10}] 6.70
    leg_driver_rect m1 0.10 [expr {$top - 2.00}] [expr {$right - 0.10}] $top

    # vdd well and its tap
    # one contact on each tap, because every cut of a long contact strip extracts as its own branch
    leg_driver_rect nwell 3.20 0 5.80 4.70
    leg_driver_rect nsd 3.50 0.35 5.50 1.15
    leg_driver_rect nsc 4.815 0.665 4.985 0.835
    leg_driver_rect li 4.735 0.585 5.065 0.915
    leg_driver_rect mcon 4.815 0.665 4.985 0.835

    # substrate tap under vss
    leg_driver_rect psd 0.30 5.30 5.70 6.10
    leg_driver_rect psc 2.915 5.615 3.085 5.785
    leg_driver_rect li 2.835 5.535 3.165 5.865
    leg_driver_rect mcon 2.915 5.615 3.085 5.785

    # vref well and its tap
    leg_driver_rect nwell 0 9.50 $right [expr {$top - 0.40}]
    leg_driver_rect nsd 0.30 [expr {$top - 1.40}] 5.70 [expr {$top - 0.60}]
    leg_driver_rect nsc 2.915 [expr {$top - 1.085}] 3.085 [expr {$top - 0.915}]
    leg_driver_rect li 2.835 [expr {$top - 1.165}] 3.165 [expr {$top - 0.835}]
    leg_driver_rect mcon 2.915 [expr {$top - 1.085}] 3.085 [expr {$top - 0.915}]

    # sources to the rails
    leg_driver_rect m1 4.005 1.30 4.235 2.30
    leg_driver_rect m1 1.065 3.80 1.295 4.90
    foreach x {0.645 2.215 3.295 4.375} {
        leg_driver_rect m1 [expr {$x - 0.115}] 5.70 [expr {$x + 0.115}] 7.70
    }
    foreach x {0.645 2.215 3.495 4.775} {
        leg_driver_rect m1 [expr {$x - 0.115}] 12.20 [expr {$x + 0.115}] [expr {$top - 1.00}]
    }

    # in, up the left edge to every pre-driver gate
    leg_driver_rect m2 0.30 0 0.70 9.62
    leg_driver_via1 0.50 1.775
    leg_driver_rect m1 0.32 1.66 1.545 1.89
    leg_driver_rect m2 0.30 4.24 4.05 4.50
    leg_driver_via1 3.90 4.37
    leg_driver_rect m1 0.32 8.76 0.95 10.095
    leg_driver_rect m1 0.67 9.865 1.01 10.275
    leg_driver_via1 0.50 9.44

    # gate_up, from the vdd pre-driver up the right edge to the output pfet
    leg_driver_rect m1 1.505 2.90 3.795 3.13
    leg_driver_via1 2.65 3.015
    leg_driver_rect m2 2.52 2.88 5.63 3.15
    leg_driver_rect m2 5.37 2.88 5.63 10.11
    leg_driver_rect m1 2.34 9.865 5.65 10.095
    leg_driver_via1 5.50 9.98

    # gate_down, from the vref pre-driver to the output nfet
    leg_driver_via1 1.085 8.10
    leg_driver_via1 1.085 11.30
    leg_driver_rect m2 0.955 7.92 1.215 11.48
    leg_driver_rect m2 0.955 9.26 2.48 9.62
    leg_driver_via1 2.35 9.44
    leg_driver_rect m1 2.17 8.76 2.63 9.62
    leg_driver_rect m1 2.34 8.76 4.25 8.99

    # out
    foreach x {2.755 3.835} {
        leg_driver_via1 $x 7.85
    }
    foreach x {2.855 4.135} {
        leg_driver_via1 $x 13.05
    }
    leg_driver_rect m2 2.625 7.72 3.965 7.98
    leg_driver_rect m2 2.625 12.92 4.265 13.18
    leg_driver_rect m2 2.80 7.72 3.20 $top

    # pins
    set pins [list \
        in m2 {0.30 0 0.70 0.40} \
        out m2 [list 2.80 [expr {$top - 0.40}] 3.20 $top] \
        vref m1 [list 0 [expr {$top - 2.00}] $right $top] \
        vdd m1 [list 0 0 $right 1.50] \
        vss m1 [list 0 4.70 $right 6.70]]
    set index 1
    foreach {name layer area} $pins {
        lassign $area x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
        incr index
    }

    box values 0 0 ${right}um ${top}um
    property FIXED_BBOX [box values]
    save leg_driver
}

leg_driver_draw
