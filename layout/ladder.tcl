# resistor array of the ladder with its leg drivers and the vcm divider, for batch magic

# batch magic stays at its prompt after an error, so the script runs itself under catch
# and leaves a nonzero exit status and no ladder.gds when anything fails
if {![info exists ladder_inner]} {
    set ladder_inner 1
    file delete -force ladder.gds
    if {[catch {source [info script]} message]} {
        puts stderr "ladder.tcl: $::errorInfo"
        exit 1
    }
    exit 1
}

source [file join [file dirname [file normalize [info script]]] leg_driver.tcl]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# magic reads last run's cells from the working folder, so each cell is emptied first
proc clear_cell {name} {
    load $name -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

proc place {cell name x y {orientation {}}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y] $orientation
    }
    identify $name
}

# the met2 extent in a band of a cell, or nothing where the band is free
proc met2_in {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area metal2
    set found [lindex [what -list] 0]
    set extent {}
    if {[llength $found] > 0} {
        foreach value [select bbox] {
            lappend extent [expr {$value * 0.005}]
        }
    }
    select clear
    return $extent
}

# unit resistor
# a via1 and a met2 landing sit on both pads, so every route leaves the unit on met2

set pitch 2.00
set unit_length 168
set pad_y 85.00

clear_cell ladder_unit
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list l $unit_length guard 0]]
foreach y [list $pad_y -$pad_y] {
    rect via1 -0.20 [expr {$y - 0.70}] 0.20 [expr {$y + 0.70}]
    rect m2 -0.20 [expr {$y - 0.80}] 0.20 [expr {$y + 0.80}]
}
save ladder_unit

# decoupling capacitor of the divider

clear_cell ladder_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}]
select top cell
set cap_half [expr {[lindex [box values] 2] * 0.005}]
save ladder_mim

# power-down switch of the divider, 120 um as twenty 6 um fingers
# every gate is contacted above its finger at the drivers' stretched pitch, so one m1 strip
# joins them, and the drains are the odd contacts
set switch_fingers 20
set switch_pitch 0.54
clear_cell ladder_switch
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [list w 6 l 0.15 nf $switch_fingers guard 0 min_allc 0 min_effl 0.25 topc 1 botc 0]]
save ladder_switch

# leg driver footprint, read from the cell

load leg_driver -silent
set driver_box [property FIXED_BBOX]
if {$driver_box eq ""} {
    select top cell
    set driver_box [box values]
}
lassign [lmap value $driver_box {expr {$value * 0.005}}] driver_x1 driver_y1 driver_x2 driver_y2
set driver_width [expr {$driver_x2 - $driver_x1}]
set driver_height [expr {$driver_y2 - $driver_y1}]
if {abs($driver_width - 6.00) > 0.001 || $driver_height > 24.0} {
    error "leg_driver is $driver_width by $driver_height um, the array needs 6.00 wide and at most 24 high"
}

set driver_in [met2_in $driver_x1 $driver_y1 $driver_x2 [expr {$driver_y1 + 0.005}]]
set driver_out [met2_in $driver_x1 [expr {$driver_y2 - 0.005}] $driver_x2 $driver_y2]
if {[llength $driver_in] != 4 || [llength $driver_out] != 4} {
    error "leg_driver has no met2 in at its bottom edge or no met2 out at its top edge"
}
set driver_in_x [expr {([lindex $driver_in 0] + [lindex $driver_in 2]) / 2.0 - $driver_x1}]
set driver_out_x [expr {([lindex $driver_out 0] + [lindex $driver_out 2]) / 2.0 - $driver_x1}]
if {abs($driver_out_x - 3.00) > 0.001} {
    error "leg_driver out is at x = $driver_out_x um, the array needs 3.00"
}

# rail via stacks go in the middle of the widest stretch of a rail where the cell has
# no met2 within 0.2 um of a 0.9 um landing
proc rail_stack_x {y} {
    global driver_x1 driver_y1
    set runs {}
    set start {}
    for {set step 10} {$step <= 111} {incr step} {
        set x [expr {$step * 0.05}]
        set free [expr {$step <= 110 && [met2_in [expr {$driver_x1 + $x - 0.65}] \
            [expr {$driver_y1 + $y - 0.65}] [expr {$driver_x1 + $x + 0.65}] \
            [expr {$driver_y1 + $y + 0.65}]] eq ""}]
        if {$free && $start eq ""} {
            set start $x
        } elseif {!$free && $start ne ""} {
            lappend runs [list $start [expr {$x - 0.05}]]
            set start {}
        }
    }
    set best {}
    foreach run $runs {
        lassign $run low high
        if {$best eq "" || $high - $low > [lindex $best 1] - [lindex $best 0]} {
            set best $run
        }
    }
    if {$best eq ""} {
        error "no room for a via stack at y = $y um in leg_driver"
    }
    return [expr {round(([lindex $best 0] + [lindex $best 1]) * 10) / 20.0}]
}
set vdd_stack_x [rail_stack_x $leg_driver_vdd_y]
set vss_stack_x [rail_stack_x $leg_driver_vss_y]
set vref_stack_x [rail_stack_x $leg_driver_vref_y]

# floor plan
# unit q sits at x = 2q, and a 2r leg in driver slot i has its a-unit at q = 3i + 1 and
# its b-unit at q = 68 - 3i, so both units of every leg sit symmetric about x = 69

set legs {t0 6 t1 14 t2 5 t3 15 t4 4 t5 16 t6 3 t7 17 t8 2 t9 18 t10 1 t11 19
    t12 0 t13 20 t14 21 b5 10 b4 11 b3 9 b2 12 b1 8 b0 13 term 7}

# units as name, position, bottom net and top net
set units {}
foreach {leg slot} $legs {
    if {$leg eq "term"} {
        set drive dterm
        set mid mterm
        set far n0
    } elseif {[string index $leg 0] eq "t"} {
        set index [string range $leg 1 end]
        set drive dt$index
        set mid mt$index
        set far s
    } else {
        set index [string range $leg 1 end]
        set drive db$index
        set mid mb$index
        set far n$index
    }
    lappend units r_${leg}a [expr {3 * $slot + 1}] $drive $mid
    lappend units r_${leg}b [expr {68 - 3 * $slot}] $far $mid
}
lappend units r_top 33 s n5 r_n4 36 n4 n5 r_n3 30 n4 n3 r_n2 39 n2 n3 r_n1 27 n2 n1 r_n0 42 n0 n1
lappend units r_up0 24 vcm vref r_dn0 45 vcm foot
foreach {upper index} {21 1 18 3 15 5} {
    lappend units r_up$index $upper vcm vref r_up[expr {$index + 1}] [expr {69 - $upper}] vcm vref
}
lappend units r_dn1 12 vcm foot r_dn2 57 vcm foot
set index 0
foreach q {9 60 6 63 3 66 2 67} {
    lappend units r_f$index $q collector out
    incr index
}
lappend units r_dummy_left 0 vss vss r_dummy_right 69 vss vss

set used {}
foreach {name q bottom top} $units {
    if {[lsearch $used $q] >= 0} {
        error "position $q is used twice"
    }
    lappend used $q
}
if {[llength $used] != 70} {
    error "[llength $used] positions are used, the row has 70"
}

# n1, n3 and n5 leave a binary b-unit at the bottom and rise in the gap to its right
set strip_nets {n1 n3 n5}

# vertical plan
set ring_x1 -1.60
set ring_x2 [expr {69 * $pitch + 1.60}]
set ring_y 87.60
set top_start 89.20
set bottom_start -88.50
set gap 0.60

set top_tracks {}
set bottom_tracks {s 3.0 collector 1.0 n0 0.6 n2 0.6 n4 0.6 vcm 1.0}
set top_width(out) 1.0
set top_width(vref) 2.0
set top_width(foot) 2.0

foreach {name q bottom top} $units {
    set x [expr {$q * $pitch}]
    if {$name ni {r_dummy_left r_dummy_right}} {
        lappend top_x($top) $x
    }
    if {$bottom in $strip_nets} {
        lappend top_x($bottom) [expr {$x + 1.0}]
    }
}

# top tracks, shortest nearest the row
set spans {}
foreach net [array names top_x] {
    set low [tcl::mathfunc::min {*}$top_x($net)]
    set high [tcl::mathfunc::max {*}$top_x($net)]
    lappend spans [list $net [expr {$high - $low}]]
}
foreach entry [lsort -real -index 1 [lsort -index 0 $spans]] {
    set net [lindex $entry 0]
    if {[info exists top_width($net)]} {
        lappend top_tracks $net $top_width($net)
    } else {
        lappend top_tracks $net 0.6
    }
}

set y $top_start
foreach {net width} $top_tracks {
    set track_y($net) [expr {$y + $width / 2.0}]
    set track_width($net) $width
    set y [expr {$y + $width + $gap}]
}
set y $bottom_start
foreach {net width} $bottom_tracks {
    set track_y($net) [expr {$y - $width / 2.0}]
    set track_width($net) $width
    set y [expr {$y - $width - $gap}]
}
set bottom_end [expr {$y + $gap}]

# drivers below the bottom channel, the vref strap overhanging their top edge by 1 um and
# the vdd strap their bottom edge, with the vss strap between them over the vss rail
set strap 4.0
set vdd_strap 3.0
set driver_top [expr {$bottom_end - 1.0 - 1.0}]
set driver_bottom [expr {$driver_top - $driver_height}]
set vref_strap_y [expr {$driver_top - 1.0}]
set vss_strap_y [expr {$driver_bottom + $leg_driver_vss_y}]
set vdd_strap_y [expr {$driver_bottom + 0.5}]
set vss_run_x1 -10.0
set vss_run_x2 -6.0
set vref_run_x1 [expr {$ring_x2 + 2.4}]
set vref_run_x2 [expr {$vref_run_x1 + 4.0}]

# divider switch above the vss run and left of the ring, under the top channel
set switch_x -8.50
set switch_y [expr {$ring_y + 6.0}]

# array
clear_cell ladder

foreach {name q bottom top} $units {
    place ladder_unit $name [expr {$q * $pitch}] 0
}

# guard ring
# the tap and its met1 run all round with one contact about every 35 um, because a contact
# strip the length of the ring extracts as thousands of branches
foreach {x1 y1 x2 y2} [list \
        $ring_x1 -$ring_y $ring_x2 -$ring_y \
        $ring_x1 $ring_y $ring_x2 $ring_y \
        $ring_x1 -$ring_y $ring_x1 $ring_y \
        $ring_x2 -$ring_y $ring_x2 $ring_y] {
    rect psd [expr {$x1 - 0.30}] [expr {$y1 - 0.30}] [expr {$x2 + 0.30}] [expr {$y2 + 0.30}]
    rect m1 [expr {$x1 - 0.30}] [expr {$y1 - 0.30}] [expr {$x2 + 0.30}] [expr {$y2 + 0.30}]
}

proc tap_contact {x y} {
    rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ring contacts
set ring_contact_pitch 36.0
set count [expr {int(ceil(($ring_x2 - $ring_x1) / $ring_contact_pitch))}]
for {set index 0} {$index <= $count} {incr index} {
    set x [expr {$ring_x1 + ($ring_x2 - $ring_x1) * $index / $count}]
    tap_contact $x -$ring_y
    tap_contact $x $ring_y
}
set count [expr {int(ceil(2 * $ring_y / $ring_contact_pitch))}]
for {set index 1} {$index < $count} {incr index} {
    set y [expr {-$ring_y + 2 * $ring_y * $index / $count}]
    tap_contact $ring_x1 $y
    tap_contact $ring_x2 $y
}

# dummies tie both pads to the ring on met1
foreach y [list $pad_y -$pad_y] {
    rect m1 $ring_x1 [expr {$y - 0.50}] 0 [expr {$y + 0.50}]
    rect m1 [expr {69 * $pitch}] [expr {$y - 0.50}] $ring_x2 [expr {$y + 0.50}]
}

# stubs
# every stub is met2 at the unit's x and lands on its track with a via2
proc via2 {x y} {
    rect via2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect m2 [expr {$x - 0.20}] [expr {$y - 0.30}] [expr {$x + 0.20}] [expr {$y + 0.30}]
}

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.20}] [expr {min($y1, $y2)}] [expr {$x + 0.20}] [expr {max($y1, $y2)}]
}

# a single cut on a narrow m1 strip, with the kit's own landings
proc via1_pad {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

array set driven {}
foreach {name q bottom top} $units {
    set x [expr {$q * $pitch}]
    if {$name in {r_dummy_left r_dummy_right}} {
        continue
    }

    stub $x $pad_y $track_y($top)
    via2 $x $track_y($top)
    lappend track_x($top) $x

    if {[string match d* $bottom]} {
        set driven($bottom) $x
        stub $x -$pad_y $driver_top
    } elseif {$bottom in $strip_nets} {
        set strip [expr {$x + 1.0}]
        rect m2 [expr {$x - 0.20}] [expr {-$pad_y - 0.20}] [expr {$strip + 0.20}] [expr {-$pad_y + 0.20}]
        stub $strip -$pad_y $track_y($bottom)
        via2 $strip $track_y($bottom)
        lappend track_x($bottom) $strip
    } else {
        stub $x -$pad_y $track_y($bottom)
        via2 $x $track_y($bottom)
        lappend track_x($bottom) $x
    }
}

# tracks
set centre [expr {69 * $pitch / 2.0}]
lappend track_x(s) $centre
lappend track_x(collector) $centre
lappend track_x(vcm) 22.0
lappend track_x(foot) $switch_x
lappend track_x(vref) $vref_run_x2
foreach net [array names track_x] {
    set half [expr {$track_width($net) / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.40}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($net)] + 0.40}]
    if {$net eq "vref"} {
        set x2 [expr {min($x2, $vref_run_x2)}]
    }
    rect m3 $x1 [expr {$track_y($net) - $half}] $x2 [expr {$track_y($net) + $half}]
}

# feedback collector meets the s bus at the centre alone, where the ota input is taken
rect m3 [expr {$centre - 0.50}] $track_y(collector) [expr {$centre + 0.50}] $track_y(s)

# drivers, abutted, out of slot i under its a-unit at x = 6i + 2
foreach {leg slot} $legs {
    set left [expr {6 * $slot - 1}]
    place leg_driver drv_$leg [expr {$left - $driver_x1}] [expr {$driver_bottom - $driver_y1}]
    if {abs($left + $driver_out_x - $driven(d$leg)) > 0.001} {
        error "driver $leg out is not under its a-unit"
    }
}
set row_x1 -1.0
set row_x2 [expr {6 * 22 - 1.0}]

# rail straps on met3, a via stack of four cuts to the met1 rail in every cell
rect m3 $vss_run_x1 [expr {$vss_strap_y - $strap / 2.0}] $row_x2 [expr {$vss_strap_y + $strap / 2.0}]
rect m3 $row_x1 [expr {$vref_strap_y - $strap / 2.0}] $vref_run_x2 [expr {$vref_strap_y + $strap / 2.0}]
rect m3 $row_x1 [expr {$vdd_strap_y - $vdd_strap / 2.0}] $vref_run_x2 [expr {$vdd_strap_y + $vdd_strap / 2.0}]
for {set slot 0} {$slot < 22} {incr slot} {
    set left [expr {6 * $slot - 1}]
    foreach {x y} [list $vdd_stack_x [expr {$driver_bottom + $leg_driver_vdd_y}] \
            $vss_stack_x [expr {$driver_bottom + $leg_driver_vss_y}] \
            $vref_stack_x [expr {$driver_bottom + $leg_driver_vref_y}]] {
        set x [expr {$left + $x}]
        rect via1 [expr {$x - 0.40}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y + 0.40}]
        rect m2 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        rect via2 [expr {$x - 0.40}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y + 0.40}]
    }
}

# side runs, vss on the left up to the divider switch and vref on the right to the top channel
set vref_half [expr {$track_width(vref) / 2.0}]
rect m3 $vss_run_x1 [expr {$vss_strap_y - $strap / 2.0}] $vss_run_x2 [expr {$switch_y - 3.80}]
rect m3 $vref_run_x1 [expr {$vref_strap_y - $strap / 2.0}] $vref_run_x2 [expr {$track_y(vref) + $vref_half}]

# ring to the vss run
foreach y {-80 -40 0 40 80} {
    rect m3 $vss_run_x2 [expr {$y - 0.50}] [expr {$ring_x1 + 0.30}] [expr {$y + 0.50}]
    rect via1 [expr {$ring_x1 - 0.20}] [expr {$y - 0.20}] [expr {$ring_x1 + 0.20}] [expr {$y + 0.20}]
    rect m2 [expr {$ring_x1 - 0.25}] [expr {$y - 0.25}] [expr {$ring_x1 + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$ring_x1 - 0.20}] [expr {$y - 0.20}] [expr {$ring_x1 + 0.20}] [expr {$y + 0.20}]
}

# driver inputs, led below the row, and the termination's input to the vss strap
# each input climbs its driver's left edge past the vss rail, where the termination's is tied to the strap
foreach {leg slot} $legs {
    set x [expr {6 * $slot - 1 + $driver_in_x}]
    if {$leg eq "term"} {
        rect via2 [expr {$x - 0.20}] [expr {$vss_strap_y - 0.20}] [expr {$x + 0.20}] [expr {$vss_strap_y + 0.20}]
    } else {
        stub $x $driver_bottom [expr {$driver_bottom - 4.0}]
        set label_box($leg) [list [expr {$x - 0.20}] [expr {$driver_bottom - 4.0}] \
            [expr {$x + 0.20}] [expr {$driver_bottom - 3.60}] m2]
    }
}

# decoupling capacitors left of the vss run
# both are mirrored, so their bottom-plate via3 column faces away from the vcm feed
set cap_x [expr {$vss_run_x1 + 2.0 - $cap_half}]
set cap_offset 16.20
place ladder_mim c_dec0 $cap_x [expr {$track_y(vcm) + $cap_offset}] h
place ladder_mim c_dec1 $cap_x [expr {$track_y(vcm) - $cap_offset}] h
set plate_x [expr {$cap_x + $cap_half - 1.0}]
rect m4 [expr {$plate_x - 0.50}] [expr {$track_y(vcm) - $cap_offset}] [expr {$plate_x + 0.50}] [expr {$track_y(vcm) + $cap_offset}]
rect m4 [expr {$plate_x - 0.50}] [expr {$track_y(vcm) - 0.50}] 22.50 [expr {$track_y(vcm) + 0.50}]
rect via3 21.70 [expr {$track_y(vcm) - 0.30}] 22.30 [expr {$track_y(vcm) + 0.30}]
rect m3 21.50 [expr {$track_y(vcm) - 0.50}] 22.50 [expr {$track_y(vcm) + 0.50}]

# divider switch above the vss run, left of the ring
place ladder_switch m_switch $switch_x $switch_y
set switch_half [expr {$switch_fingers / 2 * $switch_pitch}]

# sources down to a bar over the switch's own tap, which meets the vss run through two stacks
for {set column 0} {$column <= $switch_fingers} {incr column 2} {
    set x [expr {$switch_x + ($column - $switch_fingers / 2) * $switch_pitch}]
    rect m1 [expr {$x - 0.115}] [expr {$switch_y - 4.00}] [expr {$x + 0.115}] [expr {$switch_y - 3.00}]
}
set bar_x1 [expr {$switch_x - $switch_half - 0.20}]
set bar_x2 [expr {$switch_x + $switch_half + 0.20}]
rect psd [expr {$bar_x1 + 0.20}] [expr {$switch_y - 4.70}] [expr {$bar_x2 - 0.20}] [expr {$switch_y - 3.90}]
tap_contact $switch_x [expr {$switch_y - 4.30}]
rect m1 $bar_x1 [expr {$switch_y - 4.80}] $bar_x2 [expr {$switch_y - 3.80}]
foreach x [list [expr {$vss_run_x1 + 0.40}] [expr {$vss_run_x2 - 1.40}]] {
    set y [expr {$switch_y - 4.30}]
    rect via1 [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
    rect m2 [expr {$x - 0.40}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y + 0.40}]
    rect via2 [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
}

# drains to an m2 plate over the fingers, and up to the foot's track on m3
# every drain column has a row of cuts and the plate lands on m3 between them, because a
# single cut a column left about 3 ohm of wiring in series with the switch
set drain_y [expr {$switch_y - 0.155}]
for {set column 1} {$column < $switch_fingers} {incr column 2} {
    foreach offset {-2.4 -1.2 0 1.2 2.4} {
        via1_pad [expr {$switch_x + ($column - $switch_fingers / 2) * $switch_pitch}] [expr {$drain_y + $offset}]
    }
}
rect m2 [expr {$switch_x - $switch_half + 0.30}] [expr {$drain_y - 2.70}] \
    [expr {$switch_x + $switch_half - 0.30}] [expr {$drain_y + 2.70}]
foreach x_offset {-4.32 -2.16 0 2.16 4.32} {
    foreach y_offset {-1.8 -0.6 0.6 1.8} {
        via2 [expr {$switch_x + $x_offset}] [expr {$drain_y + $y_offset}]
    }
}
rect m3 [expr {$switch_x - 4.80}] [expr {$drain_y - 2.20}] [expr {$switch_x + 4.80}] [expr {$drain_y + 2.20}]
rect m3 [expr {$switch_x - 1.00}] $drain_y [expr {$switch_x + 1.00}] [expr {$track_y(foot) + 1.00}]

# gates to the pd_n pin on the left
set gate_y [expr {$switch_y + 3.12}]
rect m1 [expr {$switch_x - $switch_half - 1.90}] [expr {$gate_y - 0.115}] \
    [expr {$switch_x + $switch_half - 0.125}] [expr {$gate_y + 0.115}]
via1_pad [expr {$switch_x - $switch_half - 1.60}] $gate_y
set pin_x [expr {$switch_x - $switch_half - 2.60}]
rect m2 $pin_x [expr {$gate_y - 0.20}] [expr {$switch_x - $switch_half - 1.45}] [expr {$gate_y + 0.20}]
via2 $pin_x $gate_y
rect m3 [expr {$pin_x - 0.50}] [expr {$gate_y - 0.50}] [expr {$pin_x + 0.50}] [expr {$gate_y + 0.50}]

# ports
foreach leg {t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0} {
    lappend ports $leg $label_box($leg)
}
lappend ports vref [list $vref_run_x1 [expr {$vref_strap_y - 0.50}] $vref_run_x2 [expr {$vref_strap_y + 0.50}] m3]
lappend ports s [list [expr {$centre - 0.50}] [expr {$track_y(s) - 0.50}] [expr {$centre + 0.50}] [expr {$track_y(s) + 0.50}] m3]
lappend ports out [list [expr {$centre - 0.50}] [expr {$track_y(out) - 0.50}] [expr {$centre + 0.50}] [expr {$track_y(out) + 0.50}] m3]
lappend ports vcm [list 21.50 [expr {$track_y(vcm) - 0.50}] 22.50 [expr {$track_y(vcm) + 0.50}] m3]
lappend ports pd_n [list [expr {$pin_x - 0.50}] [expr {$gate_y - 0.50}] [expr {$pin_x + 0.50}] [expr {$gate_y + 0.50}] m3]
lappend ports vdd [list $vref_run_x1 [expr {$vdd_strap_y - 0.50}] $vref_run_x2 [expr {$vdd_strap_y + 0.50}] m3]
lappend ports vss [list $vss_run_x1 [expr {$vss_strap_y - 0.50}] $vss_run_x2 [expr {$vss_strap_y + 0.50}] m3]
set index 1
foreach {name area} $ports {
    lassign $area x1 y1 x2 y2 layer
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "ladder: [lmap value [box values] {format %.3f [expr {$value * 0.005}]}] um"
save ladder
gds write ladder

# centroids about the centre of the row
proc centroid {label names} {
    global units pitch
    set sum 0.0
    set count 0
    foreach {name q bottom top} $units {
        if {$name in $names} {
            set sum [expr {$sum + $q * $pitch}]
            incr count
        }
    }
    if {$count != [llength $names]} {
        error "centroid of $label: $count of [llength $names] units found"
    }
    puts [format "centroid %-12s %2d units %+7.2f um" $label $count [expr {$sum / $count - 69.0}]]
}
foreach {leg slot} $legs {
    centroid $leg [list r_${leg}a r_${leg}b]
}
centroid rf {r_f0 r_f1 r_f2 r_f3 r_f4 r_f5 r_f6 r_f7}
centroid divider_up {r_up0 r_up1 r_up2 r_up3 r_up4 r_up5 r_up6}
centroid divider_dn {r_dn0 r_dn1 r_dn2}
foreach {name label} {r_n0 n0_n1 r_n1 n1_n2 r_n2 n2_n3 r_n3 n3_n4 r_n4 n4_n5 r_top n5_s} {
    centroid $label [list $name]
}

quit -noprompt
