# pukres_capbank layout, drawn by Magic in batch from the kit's device procs

drc off

# Coordinates are in um. The right half is drawn by the same code as the left half
# with flip set, which mirrors every x about the axis.
set flip 0
set axis 0.0

proc internal {x} {return [expr {round($x * 200.0)}]}

proc fx {x} {
    global flip axis
    if {$flip} {return [expr {2.0 * $axis - $x}]}
    return $x
}

# Contacts are painted last, so that no later wire paints over one.
set contacts {}

proc rect {layer x0 y0 x1 y1} {
    global contacts
    set a [fx $x0]
    set b [fx $x1]
    if {$a > $b} {lassign [list $a $b] b a}
    set area [list [internal $a] [internal $y0] [internal $b] [internal $y1]]
    if {$layer in {psc mcon via1 via2 via3 via4}} {
        lappend contacts $layer $area
    } else {
        box values {*}$area
        paint $layer
    }
}

proc place {cell x y} {
    global flip
    set px [internal [fx $x]]
    box values $px [internal $y] $px [internal $y]
    if {$flip} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
}

proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Device cells
proc devcell {name gen params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
}

proc nfet_name {w} {return pukres_capbank_nfet_[string map {. p} $w]}

devcell pukres_capbank_mim sky130_fd_pr__cap_mim_m3_1 {w 8.25 l 8.25}
foreach w {26.88 13.44 6.72 3.36 1.68 0.84 0.42} {
    devcell [nfet_name $w] sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]
}

load pukres_capbank -silent

# Array pitch
# The MIM cell's origin is the centre of its 10.11 x 8.65 um bottom plate, with the
# bottom-plate contact on its east side. The 1.2 um gaps keep each MIM 1.34 um from
# any other bottom plate (capm.11). The gaps between columns are 2.8 um, which leaves
# room for a shield on m3 1.25 um from either plate.
set plate_w 10.11
set plate_h 8.65
set pitch_y 9.85
set sub_pitch 11.31
set column_gap 2.8
set column_pitch [expr {$sub_pitch + $plate_w + $column_gap}]
set track_pitch 1.9

proc row_y {r} {global pitch_y; return [expr {$r * $pitch_y}]}
proc column_x {c} {global plate_w column_gap column_pitch; return [expr {$plate_w + $column_gap + $c * $column_pitch}]}

# The centre columns have a channel of bottom-plate tracks east of each sub-column,
# the shortest track nearest the plates.
set track_slot {b0 0 b1 1 b2 2 b3 2 b4 3 b5 4}
set centre_x [list [column_x 7] [expr {[column_x 7] + $plate_w + 3.0 + 4 * $track_pitch}]]
set axis [expr {[lindex $centre_x 1] + $plate_w + 2.5 + 4 * $track_pitch}]
set array_top [expr {[row_y 32] + $plate_h}]

proc track_x {which b} {
    global centre_x plate_w track_pitch track_slot
    set slot [dict get $track_slot b$b]
    return [expr {[lindex $centre_x $which] + $plate_w + 1.0 + $slot * $track_pitch}]
}

# Levels below the array
set fan_top -11.2
set switch_top -28.0
set switch_bottom [expr {$switch_top - 26.88}]
set rail_top [expr {$switch_bottom - 1.6}]
set rail_bottom [expr {$switch_bottom - 3.0}]
set bus_top [expr {$switch_bottom - 4.0}]
set ring_bottom [expr {$switch_bottom - 19.0}]
set ring_top 336.0

# The two fan lines of a bit are 0.8 um apart and the bits 2.8 um.
proc fan_line {i} {global fan_top; return [expr {$fan_top - ($i / 2) * 2.8 - ($i % 2) * 0.8}]}
proc bus_line {i} {global bus_top; return [expr {$bus_top - $i * 1.0}]}

# Centre columns
# The steps at the carries stay near one LSB only while each bit's capacitance with
# its switch off keeps in proportion to its weight. Every wire on a bottom plate adds
# to it, which weighs most on the small bits, so we put them at the foot of the
# columns above their own switches and give up their common centroid in height.
# b5 and b4 are split evenly between columns 7 and 8.
set column7 [concat [lrepeat 8 b3] [lrepeat 8 b4] [lrepeat 16 b5]]
set column8 [concat dummy b0 b1 b1 [lrepeat 4 b2] [lrepeat 8 b4] [lrepeat 16 b5]]

# Units
# Magic keeps no via4 over the MIM's own top contact, so the top plates of a sub-column
# are joined on m4 across the row gaps and taken up to the m5 strip there. No wire
# covers a contact of a MIM cell.
proc unit {x r kind} {
    global plate_w
    set ox [expr {$x + $plate_w / 2.0}]
    set oy [expr {[row_y $r] + 4.325}]
    place pukres_capbank_mim $ox $oy
    if {$kind eq "dummy"} {
        # top plate onto the bottom-plate contact
        rect m4 [expr {$ox + 3.2}] [expr {$oy - 1.0}] [expr {$ox + 4.6}] [expr {$oy + 1.0}]
    }
}

proc top_bridge {x r} {
    global plate_w
    set ox [expr {$x + $plate_w / 2.0}]
    set oy [expr {[row_y $r] + 4.325}]
    rect m4 [expr {$ox - 2.6}] [expr {$oy + 3.93}] [expr {$ox + 1.2}] [expr {$oy + 5.92}]
    rect via4 [expr {$ox - 2.0}] [expr {$oy + 4.3}] [expr {$ox + 0.6}] [expr {$oy + 5.55}]
}

# n2p strips cross the n2n bus to the n2p bus above it
proc top_strip {x side} {
    global plate_w
    set ox [expr {$x + $plate_w / 2.0}]
    set y1 [expr {$side eq "p" ? 332.5 : 327.5}]
    rect m5 [expr {$ox - 2.5}] 8.0 [expr {$ox + 1.1}] $y1
    if {$side eq "n"} {
        rect via4 [expr {$ox - 2.0}] 325.8 [expr {$ox + 0.6}] 327.2
    }
}

proc dummy_column {x} {
    for {set r -1} {$r <= 32} {incr r} {unit $x $r dummy}
}

proc sub_column {x side bits} {
    global plate_w plate_h
    unit $x -1 dummy
    unit $x 32 dummy
    for {set r 0} {$r < 32} {incr r} {
        set bit [lindex $bits $r]
        unit $x $r $bit
        set next [expr {$r < 31 ? [lindex $bits [expr {$r + 1}]] : "dummy"}]
        if {$bit eq $next} {
            rect m3 $x [expr {[row_y $r] + $plate_h}] [expr {$x + $plate_w}] [row_y [expr {$r + 1}]]
        }
        if {$bit ne "dummy" && $next ne "dummy"} {top_bridge $x $r}
    }
    top_strip $x $side
}

# Bottom plates of a centre sub-column: one m3 tab per run of a bit, out to the
# bit's m4 track in the channel, which runs down to the bit's fan line.
proc centre_routes {which bits} {
    global centre_x
    set x [lindex $centre_x $which]
    set top [dict create]
    set last ""
    for {set r 0} {$r < 32} {incr r} {
        set bit [lindex $bits $r]
        if {$bit ne $last && $bit ne "dummy"} {
            set b [string index $bit 1]
            set tx [track_x $which $b]
            set y [expr {[row_y $r] + 3.825}]
            rect m3 [expr {$x + 10.02}] $y [expr {$tx + 0.5}] [expr {$y + 1.0}]
            rect via3 [expr {$tx + 0.04}] [expr {$y + 0.2}] [expr {$tx + 0.36}] [expr {$y + 0.8}]
            dict set top $b [expr {$y + 1.0}]
        }
        set last $bit
    }
    dict for {b y1} $top {
        set tx [track_x $which $b]
        set line [fan_line [expr {2 * $b + $which}]]
        rect m4 $tx [expr {$line - 0.4}] [expr {$tx + 0.4}] $y1
        rect via3 [expr {$tx + 0.04}] [expr {$line - 0.36}] [expr {$tx + 0.36}] [expr {$line - 0.04}]
    }
}

# Switches
# The two pull-downs and the series switch of a cell stand side by side on 2 um
# centres. The first plate joins the left pull-down's drain to one end of the series
# switch, the second plate its other end to the right pull-down's drain. Each plate
# carries an m2 strap, the gates are joined on m2 below, and the outer sources drop
# to the vss rail. Groups hang from the top of the switch row, so that small ones
# have short straps up to their plates.
proc switch_group {x k bus} {
    global switch_top rail_top stubs
    set ws [format %.2f [expr {0.84 * $k}]]
    set wp [format %.2f [expr {0.42 * $k}]]
    set h $ws
    set y [expr {$switch_top - $h}]
    foreach dx {0 2 4} w [list $wp $ws $wp] {
        # with the top gate contact off, the kit's cell sits 0.155 um below the channel's centre
        place [nfet_name $w] [expr {$x + $dx}] [expr {$y + $w / 2.0 - 0.155}]
        set g [expr {$x + $dx}]
        rect m1 [expr {$g - 0.2}] [expr {$y - 0.9}] [expr {$g + 0.2}] [expr {$y - 0.16}]
        rect via1 [expr {$g - 0.13}] [expr {$y - 0.76}] [expr {$g + 0.13}] [expr {$y - 0.5}]
    }
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.85}] [expr {$x + 4.3}] [expr {$y - 0.4}]

    # plates
    foreach dx {0 2} {
        set a [expr {$x + $dx}]
        rect m1 [expr {$a + 0.105}] $y [expr {$a + 1.895}] [expr {$y + $h}]
        rect via1 [expr {$a + 0.5}] [expr {$y + 0.2}] [expr {$a + 1.5}] [expr {$y + $h - 0.2}]
        rect m2 [expr {$a + 0.3}] $y [expr {$a + 1.7}] [expr {$y + $h}]
    }

    # sources to vss, over taps that keep every drain within 15 um of one (LU.2)
    rect m1 [expr {$x - 1.6}] $y [expr {$x - 0.105}] [expr {$y + $wp}]
    rect m1 [expr {$x + 4.105}] $y [expr {$x + 5.6}] [expr {$y + $wp}]
    rect m1 [expr {$x - 1.6}] [expr {$rail_top - 0.1}] [expr {$x - 0.45}] [expr {$y + $h}]
    rect m1 [expr {$x + 4.45}] [expr {$rail_top - 0.1}] [expr {$x + 5.6}] [expr {$y + $h}]
    foreach a [list [expr {$x - 1.6}] [expr {$x + 5.0}]] {
        rect psd $a $y [expr {$a + 0.6}] [expr {$y + $h}]
        rect li [expr {$a + 0.1}] [expr {$y + 0.05}] [expr {$a + 0.5}] [expr {$y + $h - 0.05}]
        rect psc [expr {$a + 0.15}] [expr {$y + 0.15}] [expr {$a + 0.45}] [expr {$y + $h - 0.15}]
        rect mcon [expr {$a + 0.2}] [expr {$y + 0.15}] [expr {$a + 0.4}] [expr {$y + $h - 0.15}]
    }

    # gate down to its bus
    lappend stubs($bus) [fx [expr {$x + 2.0}]]
    set line [bus_line $bus]
    rect m2 [expr {$x + 1.7}] [expr {$line - 0.6}] [expr {$x + 2.3}] [expr {$y - 0.4}]
    rect via2 [expr {$x + 1.8}] [expr {$line - 0.5}] [expr {$x + 2.2}] [expr {$line - 0.1}]
}

# Thermometer column
# Each bottom plate leaves from row 0's contact on an m4 track in the gap east of its
# sub-column, past the dummy row, and drops to m2 below it. The switches sit under the
# first sub-column, and the second plate's strap is jogged across to it.
proc plate_drop {x} {
    set ox [expr {$x + 5.055}]
    set t [expr {$x + 10.555}]
    rect m4 [expr {$ox + 4.965}] 3.325 [expr {$t + 0.6}] 5.325
    rect m4 $t -12.1 [expr {$t + 0.6}] 5.325
    rect m3 [expr {$t - 0.15}] -13.6 [expr {$t + 0.75}] -11.2
    rect via3 [expr {$t + 0.1}] -12.0 [expr {$t + 0.5}] -11.5
    rect via2 [expr {$t + 0.1}] -13.4 [expr {$t + 0.5}] -12.9
    return $t
}

proc thermometer_column {c} {
    global switch_bottom switch_top sub_pitch
    set x [column_x $c]
    plate_drop $x
    set t [plate_drop [expr {$x + $sub_pitch}]]
    set g [expr {$x + 9.8}]
    switch_group $g 32 [expr {6 - $c}]
    rect m2 [expr {$g + 0.3}] $switch_bottom [expr {$g + 1.7}] -12.8
    set jog [expr {$switch_top + 0.5}]
    rect m2 [expr {$g + 2.3}] $switch_bottom [expr {$g + 3.7}] [expr {$jog + 1.0}]
    rect m2 [expr {$g + 2.3}] $jog [expr {$t + 1.0}] [expr {$jog + 1.0}]
    rect m2 [expr {$t - 0.4}] $jog [expr {$t + 1.0}] -12.8
}

# Array halves
# The sides alternate from column to column, so that neighbouring columns face each
# other with the same side and n2p couples to n2n only inside a column.
foreach flip {0 1} {
    dummy_column 0.0
    for {set c 0} {$c < 7} {incr c} {
        set bits [lrepeat 32 t$c]
        set sides [expr {$c % 2 ? {n p} : {p n}}]
        sub_column [column_x $c] [lindex $sides 0] $bits
        sub_column [expr {[column_x $c] + $sub_pitch}] [lindex $sides 1] $bits
        thermometer_column $c
    }
    set bits [expr {$flip ? $column8 : $column7}]
    foreach which {0 1} side {n p} {
        set x [lindex $centre_x $which]
        sub_column $x $side $bits
        centre_routes $which $bits
        if {[lindex $bits 0] eq "dummy"} {
            rect m3 $x [expr {[row_y -1] + $plate_h}] [expr {$x + $plate_w}] [row_y 0]
        }
    }
}
set flip 0
set right [expr {2.0 * $axis}]

# Shields
# Each sub-column's bottom plates, with the m4 contact strip on their east edge, face the
# next sub-column across the gap. Unshielded, a p bottom plate couples to n2n in an even
# column and an n bottom plate to n2p in an odd one, and neighbouring units' bottom plates
# couple on the p side after each odd unit, so odd units came out 0.76 LSB heavier than
# even ones. A vss strip on m4 runs up every gap, and an m3 strip up the middle of every
# gap between columns, where both plates belong to the same side.
# The m3 strip is tied to that side's top plate below row 15 and to vss above it. All vss
# would add so much to a unit's capacitance with its switch off that the carries into the
# thermometer units fall well below one LSB, and all top plate would raise them above it.
proc shields {plates} {
    global plate_w array_top
    set top_row [row_y 32]
    set split [row_y 15]
    set i 0
    foreach a [lrange $plates 0 14] b [lrange $plates 1 15] {
        set edge [expr {$a + $plate_w}]

        # vss on m4 in every gap
        set x0 [expr {$edge + 0.28}]
        rect m4 $x0 5.625 [expr {$x0 + 0.3}] $array_top
        rect via3 [expr {$x0 + 0.04}] [expr {$top_row + 2.0}] [expr {$x0 + 0.36}] [expr {$top_row + 6.0}]
        rect m4 $x0 [expr {$top_row + 1.9}] [expr {$x0 + 0.4}] [expr {$top_row + 6.1}]

        # m3 between columns, the lower part taken to the east neighbour's top bridge
        if {$i % 2 == 0} {
            set middle [expr {($edge + $b) / 2.0}]
            # column 8 starts with a dummy, so the last gap uses the bridge above row 1
            set stub_row [expr {$i == 14 ? 1 : 0}]
            rect m3 [expr {$middle - 0.15}] -0.7 [expr {$middle + 0.15}] [expr {$split - 0.9}]
            rect m3 [expr {$middle - 0.15}] [expr {$split - 0.5}] [expr {$middle + 0.15}] $top_row
            set y [expr {[row_y $stub_row] + 8.655}]
            rect m3 [expr {$middle - 0.2}] $y [expr {$middle + 0.2}] [expr {$y + 1.19}]
            rect via3 [expr {$middle - 0.16}] [expr {$y + 0.1}] [expr {$middle + 0.16}] [expr {$y + 1.09}]
            rect m4 [expr {$middle - 0.2}] $y [expr {$b + 3.0}] [expr {$y + 1.19}]
        }
        incr i
    }
}

# Dummy ring
# The dummy plates are joined on m3 through every gap of the ring, and the side
# columns reach over the substrate ring and drop to it.
set bottom_row [row_y -1]
set plates [list 0.0]
for {set c 0} {$c < 7} {incr c} {lappend plates [column_x $c] [expr {[column_x $c] + $sub_pitch}]}
lappend plates {*}$centre_x $axis
foreach flip {0 1} {
    foreach a [lrange $plates 0 end-1] b [lrange $plates 1 end] {
        foreach y0 [list $bottom_row [row_y 32]] {
            rect m3 [expr {$a + $plate_w}] $y0 $b [expr {$y0 + $plate_h}]
        }
    }
    for {set r -1} {$r < 32} {incr r} {
        rect m3 0 [expr {[row_y $r] + $plate_h}] $plate_w [row_y [expr {$r + 1}]]
    }
    rect m3 -2.8 $bottom_row 0 $array_top
    shields $plates
    rect m2 -2.9 [expr {$bottom_row + 0.3}] -1.1 [expr {$array_top - 0.3}]
    rect via1 -2.8 [expr {$bottom_row + 0.5}] -2.3 [expr {$array_top - 0.5}]
    rect via2 -1.9 [expr {$bottom_row + 0.5}] -1.4 [expr {$array_top - 0.5}]
}
set flip 0

# Binary switches and fan lines
# Each centre column has its own group for each of its bits, between its two
# channels, and b0's sits on the axis. A group's fan lines join its straps to the
# bit's tracks. Groups are listed as bit, flip (column 8) and x.
set x7 [column_x 7]
set binary_groups [list \
    b3 0 [expr {$x7 + 14.5}] b4 0 [expr {$x7 + 22.0}] b5 0 [expr {$x7 + 29.5}] \
    b1 1 [expr {$x7 + 7.0}] b2 1 [expr {$x7 + 14.5}] b4 1 [expr {$x7 + 22.0}] \
    b5 1 [expr {$x7 + 29.5}] b0 1 [expr {$axis - 2.0}]]
set column_units {b0 1 b1 2 b2 4 b3 8 b4 8 b5 16}

foreach {bit flip x} $binary_groups {
    set b [string index $bit 1]
    set k [dict get $column_units $bit]
    switch_group $x $k [expr {12 - $b}]
    foreach which {0 1} {
        set line [fan_line [expr {2 * $b + $which}]]
        set a [expr {$x + 2 * $which}]
        rect m2 [expr {$a + 0.3}] [expr {$switch_top - 0.84 * $k}] [expr {$a + 1.7}] $line
        rect via2 [expr {$a + 0.86}] [expr {$line - 0.34}] [expr {$a + 1.14}] [expr {$line - 0.06}]
        set tx [track_x $which $b]
        rect m3 [expr {min($tx, $a + 0.3)}] [expr {$line - 0.4}] [expr {max($tx + 0.4, $a + 1.7)}] $line
    }
}
set flip 0

# Gate buses
# Bus i carries the i-th gate port; a stub from its leftmost group runs down across
# the ring to the south edge for the pin.
for {set i 0} {$i < 13} {incr i} {
    set x0 [expr {[tcl::mathfunc::min {*}$stubs($i)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$stubs($i)] + 0.3}]
    set line [bus_line $i]
    rect m3 [expr {$x0 - 0.4}] [expr {$line - 0.6}] [expr {$x1 + 0.4}] $line
    rect m2 $x0 $ring_bottom [expr {$x0 + 0.6}] $line
    set pin_x($i) [expr {$x0 + 0.3}]
}

# Substrate ring and switch rail
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect mcon [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect m1 $x0 $y0 $x1 $y1
}
set left -3.0
set outer [expr {$right + 3.0}]
tap $left $ring_bottom $outer [expr {$ring_bottom + 2.0}]
tap $left [expr {$ring_top - 2.0}] $outer $ring_top
tap $left $ring_bottom -1.0 $ring_top
tap [expr {$right + 1.0}] $ring_bottom $outer $ring_top
tap $left $rail_bottom $outer $rail_top

# Node 2 buses
# n2n runs on m4 under the n2p bus, so both leave the north side.
rect m4 $left 325.5 $outer 327.5
rect m5 $left 329.5 $outer 332.5
rect m5 [expr {$axis - 10.0}] 329.5 [expr {$axis - 4.0}] 337.0
rect m4 [expr {$axis + 4.0}] 325.5 [expr {$axis + 10.0}] 337.0

foreach {layer area} $contacts {
    box values {*}$area
    paint $layer
}

# Ports
pin vss m1 1.0 [expr {$ring_bottom + 1.0}]
pin n2p m5 [expr {$axis - 7.0}] 336.5
pin n2n m4 [expr {$axis + 7.0}] 336.5
set names {cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0}
for {set i 0} {$i < 13} {incr i} {
    pin [lindex $names $i] m2 $pin_x($i) [expr {$ring_bottom + 0.3}]
}

gds write build/gds/pukres_capbank.gds
quit -noprompt
