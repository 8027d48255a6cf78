# pukres_resonator layout: device rows with m2 tracks, m3 spines on the left, MIM field on top

set top pukres_resonator
set scratch build/magic/$top
file delete -force $scratch
file mkdir $scratch build/gds
addpath $scratch
drc off
snap internal

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# device cells

# Every device is drawn by the kit's own proc in a cell of its own. The saved .mag is read back
# for the li-m1 contacts, which are the device's terminals: those above the origin are gates and
# resistor tops, the rest are sources, drains and resistor bottoms.
proc devcell {name gen params {chain 0}} {
    global top scratch pins bbox
    set cell ${top}_$name
    load $cell -silent
    box 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $scratch/$cell
    set up {}
    set down {}
    set contacts {}
    set layer ""
    set bb {1e9 1e9 -1e9 -1e9}

    # Magic writes a cell on the coarsest grid it fits, 10 nm a unit unless magscale says finer
    set unit 0.01
    set f [open $scratch/$cell.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set unit [expr {0.01 * $num / $den}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * $unit}] }
        if {$layer eq "checkpaint"} continue
        set bb [list [expr {min([lindex $bb 0], $x1)}] [expr {min([lindex $bb 1], $y1)}] \
                    [expr {max([lindex $bb 2], $x2)}] [expr {max([lindex $bb 3], $y2)}]]
        if {$layer eq "viali"} { lappend contacts [list $x1 $y1 $x2 $y2] }
    }
    close $f

    # Magic stores a contact in several tiles: join those stacked in one column
    set merged {}
    foreach r [lsort -real -index 1 [lsort -real -index 0 $contacts]] {
        lassign $r x1 y1 x2 y2
        set joined 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] mx1 my1 mx2 my2
            if {$mx1 == $x1 && $mx2 == $x2 && $y1 <= $my2 + 0.001 && $y2 >= $my1 - 0.001} {
                lset merged $i [list $x1 [expr {min($y1, $my1)}] $x2 [expr {max($y2, $my2)}]]
                set joined 1
                break
            }
        }
        if {!$joined} { lappend merged $r }
    }
    foreach r $merged {
        lassign $r x1 y1 x2 y2
        if {$y1 + $y2 > 0} {
            lappend up [list [expr {($x1 + $x2) / 2}] $y2 [expr {$x2 - $x1}]]
        } else {
            lappend down [list [expr {($x1 + $x2) / 2}] $y1 [expr {$x2 - $x1}]]
        }
    }
    set up [lsort -real -index 0 $up]
    set down [lsort -real -index 0 $down]

    # series chain: join the heads alternately at the bottom and the top
    if {$chain} {
        set n [llength $up]
        for {set i 0} {$i < $n - 1} {incr i} {
            if {$i % 2 == 0} {
                set a [lindex $down $i]; set b [lindex $down [expr {$i + 1}]]
                set y [lindex $a 1]
                rect m1 [expr {[lindex $a 0] - 0.12}] $y [expr {[lindex $b 0] + 0.12}] [expr {$y + 0.4}]
            } else {
                set a [lindex $up $i]; set b [lindex $up [expr {$i + 1}]]
                set y [lindex $a 1]
                rect m1 [expr {[lindex $a 0] - 0.12}] [expr {$y - 0.4}] [expr {[lindex $b 0] + 0.12}] $y
            }
        }
        if {$n % 2} {
            set up [list [lindex $up 0]]
            set down [list [lindex $down end]]
        } else {
            set up [list [lindex $up 0] [lindex $up end]]
            set down {}
        }
        save $scratch/$cell
    }
    set pins($cell) [list $up $down]
    set bbox($cell) $bb
    return $cell
}

proc mos {name gen w l nf} {
    devcell $name sky130_fd_pr__$gen [list w $w l $l nf $nf guard 0 botc 0 topc 1]
}

proc res {name w l nx {chain 0}} {
    set gen [dict get {0.35 0p35 0.69 0p69 1.41 1p41} $w]
    devcell $name sky130_fd_pr__res_high_po_$gen [list w $w l $l nx $nx snake 0 guard 0] $chain
}

# Long resistor as a chain of straight segments near seg um. Each extra segment brings the
# model's head resistance, worth about 1 um of body, so a trimmed chain is drawn that much
# shorter, up to the 0.9 % that LVS still accepts.
proc chain {name w total {seg 27.2} {trim 0}} {
    set n [expr {max(1, round($total / $seg))}]
    set drawn [expr {double($total)}]
    if {$trim} {
        set head [expr {0.247 + 345.8 * $w / (($w + 0.156) * 325.0)}]
        set drawn [expr {$total - min(($n - 1) * $head, 0.009 * $total)}]
    }
    res $name $w [q [expr {$drawn / $n}]] $n 1
}

set gm    [mos gm nfet_01v8_lvt 30 0.5 1]
set taill [mos taill nfet_01v8 16 2 11]
set tailr [mos tailr nfet_01v8 16 2 15]
set tdum  [mos tdum nfet_01v8 16 2 1]
set tq    [mos tq nfet_01v8 8 2 4]
set tb    [mos tb nfet_01v8 8 2 2]
set tdum8 [mos tdum8 nfet_01v8 8 2 1]
set qp    [mos q nfet_01v8_lvt 6 0.5 1]
set sw2   [mos sw2 nfet_01v8 2 0.15 1]
set sw1   [mos sw1 nfet_01v8 1 0.15 1]
set n4    [mos n4 nfet_01v8 4 2 1]
set en    [mos e nfet_01v8_lvt 4 1 1]
set load  [mos load pfet_01v8_lvt 40 2 1]
set p8    [mos p8 pfet_01v8 8 2 1]
set dp    [mos d pfet_01v8_lvt 2 1 1]
set ip    [mos i pfet_01v8_lvt 8 1 1]

# adaptive tails
set adapt [mos adapt nfet_01v8_lvt 5 1 13] ; # 12 tail copies and the diode finger
set adaptr [mos adaptr nfet_01v8_lvt 5 1 12] ; # the other 12 tail copies
set adum  [mos adum nfet_01v8_lvt 5 1 1]
set sqdum [mos sqdum pfet_01v8_lvt 10 1.5 1]
set lcopy [mos lcopy nfet_01v8_lvt 1.45 1 1] ; # the diode's copy into the load bias
set n4l   [mos n4l nfet_01v8 4 2.9 1]
set bsink [mos bsink nfet_01v8 1 2 2] ; # the squarer bias sink, W=2 as two fingers
set sq    [mos sq pfet_01v8_lvt 10 1.5 1] ; # squarer sides, common device C and bias copy, in 10 um units

set rdeg  [res rdeg 1.41 5 1]
set rl1   [res rl1 0.69 39.3 1]
set rq4   [chain rq4 0.35 27.2]
set rq3   [chain rq3 0.35 54.4]
set rq2   [chain rq2 0.35 108.9]
set rq1   [chain rq1 0.35 217.8]
set rq0   [chain rq0 0.35 435.6]
set rqd   [res rqd 0.35 27.2 1]
set rq    [chain rq 0.69 320 40 1]
set r500  [chain r500 0.35 500 40 1]
set rref  [chain rref 0.69 219.5 40 1]
set r20   [res r20 0.35 20 1]
set r5    [res r5 0.35 5 1]
set r4    [res r4 0.35 4 1]
set rside [res rside 1.41 42 1] ; # squarer side source resistors
set rcom  [res rcom 1.41 7 1] ; # C's source resistor
set rsqb  [res rsqb 1.41 21 1] ; # bias copy's source resistor
set rtop  [res rtop 0.35 80 1] ; # bias copy's headroom resistor
set rb    [chain rb 0.35 1000 30 1]
set r167  [chain r167 0.35 167 30 1]

# rows

# A unit is {cell upnets downnets ?gap? ?flip?}; a single net stands for every pin on that
# side, and the nets follow the cell's own pins even when it is flipped. Flip 1 mirrors the
# cell left to right, v upside down, which takes its up pins to the tracks below.
# Each row gets tracks on m2 above and below, reached by m1 stubs from the terminals, and a tap
# strip beyond the tracks on each side.
set pitch 0.5
set tracks {}
set taps {}
set nwells {}

# Tap columns go in wherever the next unit would end more than tapevery from the last one,
# which keeps every diffusion within the latch-up distance of a tap. The nets in order, one
# list above and one below, get the tracks nearest the devices.
proc row {kind ybot x0 units {tapevery 10.0} {order {{} {}}} {gap 0.6}} {
    global pins bbox pitch tracks taps nwells
    set placed {}
    set columns {}
    set x $x0
    set ylo 1e9
    set yhi -1e9
    if {$tapevery > 0} {
        lappend columns $x
        set x [expr {$x + 0.42 + $gap}]
    }
    set last $x
    foreach unit $units {
        if {$unit eq "tap"} {
            lappend columns $x
            set x [expr {$x + 0.42 + $gap}]
            set last $x
            continue
        }
        lassign $unit cell upnets downnets ugap flip
        if {$ugap eq ""} { set ugap $gap }
        if {$flip eq ""} { set flip 0 }
        lassign $bbox($cell) bx1 by1 bx2 by2
        if {$flip eq "v"} { lassign [list [expr {-$by2}] [expr {-$by1}]] by1 by2 }
        if {$tapevery > 0 && $x + $bx2 - $bx1 - $last > $tapevery} {
            lappend columns $x
            set x [expr {$x + 0.42 + $gap}]
            set last $x
        }
        set ox [expr {$flip eq "1" ? $x + $bx2 : $x - $bx1}]
        lappend placed [list $cell $ox $upnets $downnets $flip]
        set x [expr {$x + $bx2 - $bx1 + $ugap}]
        set ylo [expr {min($ylo, $by1)}]
        set yhi [expr {max($yhi, $by2)}]
    }
    if {$tapevery > 0} {
        lappend columns $x
        set x [expr {$x + 0.42 + $gap}]
    }
    set x1 [expr {$x - $gap}]

    # nets per side, in order of first use
    set pinlist {}
    foreach side {up down} {
        set nets($side) {}
    }
    foreach p $placed {
        lassign $p cell ox upnets downnets flip
        set sign [expr {$flip eq "1" ? -1 : 1}]
        set vsign [expr {$flip eq "v" ? -1 : 1}]
        lassign $pins($cell) up down
        foreach side {up down} list [list $up $down] given [list $upnets $downnets] {
            if {$flip eq "v"} { set side [expr {$side eq "up" ? "down" : "up"}] }
            set i 0
            foreach pin $list {
                set net [lindex $given [expr {[llength $given] == 1 ? 0 : $i}]]
                if {$net eq ""} { error "$cell: no net for $side pin $i" }
                lappend pinlist [list $side $net [expr {$ox + $sign * [lindex $pin 0]}] [expr {$vsign * [lindex $pin 1]}] [lindex $pin 2]]
                if {[lsearch $nets($side) $net] < 0} { lappend nets($side) $net }
                incr i
            }
        }
    }
    foreach side {up down} first $order {
        set first [lmap net $first {expr {$net in $nets($side) ? $net : [continue]}}]
        set nets($side) [concat $first [lmap net $nets($side) {expr {$net in $first ? [continue] : $net}}]]
    }
    set nd [llength $nets(down)]
    set nu [llength $nets(up)]
    set yc [expr {$ybot + 1.0 + ($nd + 1) * $pitch - $ylo}]
    foreach p $placed {
        lassign $p cell ox upnets downnets flip
        box [q $ox]um [q $yc]um [q $ox]um [q $yc]um
        getcell $cell {*}[dict get {0 {} 1 h v v} $flip] child 0 0 parent [q $ox]um [q $yc]um
    }

    # track positions
    set i 0
    foreach net $nets(down) {
        set ty($net,down) [expr {$yc + $ylo - ($i + 1) * $pitch}]
        incr i
    }
    set i 0
    foreach net $nets(up) {
        set ty($net,up) [expr {$yc + $yhi + ($i + 1) * $pitch}]
        incr i
    }

    # stubs and vias
    foreach p $pinlist {
        lassign $p side net px py pw
        set y [expr {$yc + $py}]
        set t $ty($net,$side)
        set hw [expr {max($pw + 0.06, 0.26) / 2}]
        if {$side eq "down"} {
            rect m1 [expr {$px - $hw}] [expr {$t - 0.2}] [expr {$px + $hw}] $y
        } else {
            rect m1 [expr {$px - $hw}] $y [expr {$px + $hw}] [expr {$t + 0.2}]
        }
        rect via1 [expr {$px - 0.13}] [expr {$t - 0.13}] [expr {$px + 0.13}] [expr {$t + 0.13}]
        lappend span($net,$side) $px
    }
    foreach side {up down} {
        foreach net $nets($side) {
            set xs [lsort -real $span($net,$side)]
            lappend tracks [list $net $ty($net,$side) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
        }
    }

    # tap strips
    set sub [expr {$kind eq "p" ? "vdd" : "vss"}]
    set tb [expr {$yc + $ylo - ($nd + 1) * $pitch - 0.4}]
    set tt [expr {$yc + $yhi + ($nu + 1) * $pitch + 0.4}]
    lappend taps [list $kind $sub $tb [expr {$x0 - 1.0}] [expr {$x1 + 1.0}]]
    lappend taps [list $kind $sub $tt [expr {$x0 - 1.0}] [expr {$x1 + 1.0}]]
    foreach cx $columns {
        tapcolumn $kind $cx $tb $tt
    }
    if {$kind eq "p"} {
        lappend nwells [list [expr {$x0 - 2.0}] [expr {$tb - 1.0}] [expr {$x1 + 2.0}] [expr {$tt + 1.0}]]
    }
    puts "ROW $kind ybot=$ybot top=[expr {$tt + 1.0}] x1=$x1"
    return [list [expr {$tt + 1.0}] $x1]
}

proc tapstrip {kind y x1 x2} {
    set d [expr {$kind eq "p" ? "nsd" : "psd"}]
    set c [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $d $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.16}] [expr {$x2 - 0.15}] [expr {$y + 0.16}]
}

proc tapcolumn {kind x y1 y2} {
    set d [expr {$kind eq "p" ? "nsd" : "psd"}]
    set c [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $d $x $y1 [expr {$x + 0.42}] $y2
    rect $c [expr {$x + 0.125}] [expr {$y1 + 0.5}] [expr {$x + 0.295}] [expr {$y2 - 0.5}]
    rect li [expr {$x + 0.085}] $y1 [expr {$x + 0.335}] $y2
}

proc abba {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $out
}

# a resistor chain ending at both sides, or both ends on top
proc rpair {cell a b} {
    global pins
    lassign $pins($cell) up down
    if {[llength $up] == 1} { return [list $cell $a $b 1.0] }
    return [list $cell [list $a $b] {} 1.0]
}

load $top -silent
box 0 0 0 0

# spine channel on the left, rows to its right
set nspine 66
set x0 [expr {2.0 + $nspine * 0.7 + 2.0}]
set y 0.0

# gm1 and gm2, common centroid in groups of four, degeneration halves between the pairs.
# Every other unit is flipped, so neighbours face each other drain to drain or source to source
# and no device sees its own drain beside its own source.
proc abbarow {a b n make} {
    set units {}
    set i 0
    foreach who [abba $a $b $n] {
        lappend units [list {*}[{*}$make $who] "" [expr {$i % 2}]]
        if {[incr i] % 4 == 0 && $i < 2 * $n} { lappend units tap }
    }
    return $units
}
proc gm1 {who} {
    global gm
    dict get [list p [list $gm n1p {n2n s1p}] n [list $gm n1n {n2p s1n}]] $who
}
proc gm2 {who} {
    global gm
    dict get [list p [list $gm n2p {n1p s2p}] n [list $gm n2n {n1n s2n}]] $who
}
set dgm [list $gm vss vss]
set units [list $dgm {*}[abbarow p n 10 gm1] $dgm tap]
lappend units [list $rdeg t1 s1p 1.0] [list $rdeg t1 s1n 1.0] tap [list $rdeg t2 s2p 1.0] [list $rdeg t2 s2n 1.0] tap
lappend units $dgm {*}[abbarow p n 10 gm2] $dgm tap

# then the Q pair, CMFB pairs and nbias mirrors
set dq [list $qp vss vss]
lappend units $dq [list $qp n1n {n1p sqp}] [list $qp n1p {n1n sqn}] [list $qp n1p {n1n sqn}] [list $qp n1n {n1p sqp}] $dq
lappend units [list $n4 vss vss 1.0] [list $n4l nbias {pload vss}] [list $n4 nbias {e1 vss}] [list $n4 nbias {e2 vss}] [list $n4 vss vss]
lappend units [list $en vss vss 1.0]
foreach k {1 2} {
    lappend units [list $en cm$k [list e${k}s e${k}s_source]] [list $en vref [list cmctl$k e${k}r_source]]
}
lappend units [list $en vss vss]

lassign [row n $y $x0 $units 10.0 {{n1p vss n1n t1 n2p t2 n2n nbias} {s1p n2n n2p s1n s2p n1p n1n s2n sqp vss sqn}}] y

# tails: t1 and t2 drains alternate, so the fingers run t1 t2 t2 t1 t1 and each tail has a
# single finger at one end. With 13 fingers a tail the centroids meet only if one finger
# place is left empty after the eleventh, so the array is split there into two cells one
# finger pitch apart.
proc tailcols {first last} {
    set cols {}
    for {set i $first} {$i <= $last} {incr i} {
        if {$i > $first || $first > 0} { lappend cols vss }
        lappend cols [expr {$i % 2 ? "t2" : "t1"}]
    }
    if {$first == 0} { lappend cols vss }
    return $cols
}
set left [lindex $pins($taill) 1]
set right [lindex $pins($tailr) 1]
set pitch_tail [expr {[lindex $left 1 0] - [lindex $left 0 0]}]
set hole [expr {$pitch_tail - ([lindex $bbox($taill) 2] - [lindex $left end 0]) - ([lindex $right 0 0] - [lindex $bbox($tailr) 0])}]
set dt [list $tdum vss vss]
set dt8 [list $tdum8 vss vss]
set units [list $dt [list $taill tailbias [tailcols 0 5] $hole] [list $tailr tailbias [tailcols 6 13]] $dt]
lappend units $dt8 [list $tq tailbias {vss sqp vss sqn vss}] [list $tb taildiode {vss taildiode vss}] $dt8

# adaptive tails: each diode's finger at the centre of its 24 copies, beside a tap column,
# between dummies; the copies into the load bias and the squarer bias sink beside
proc adaptcols {k side} {
    set cols {}
    for {set j 0} {$j <= ($side eq "left" ? 13 : 12)} {incr j} {
        if {$side eq "left"} {
            lappend cols [expr {$j % 2 == 0 ? "vss" : ($j == 13 ? "a${k}d" : "t$k")}]
        } else {
            lappend cols [expr {$j % 2 == 0 ? "vss" : "t$k"}]
        }
    }
    return $cols
}
foreach k {1 2} {
    lappend units [list $adum vss vss 1.0] [list $adapt a${k}d [adaptcols $k left]] tap
    lappend units [list $adaptr a${k}d [adaptcols $k right]] [list $adum vss vss]
    lappend units [list $lcopy a${k}d {pload vss}]
}
lappend units [list $bsink nbias {vss sqbias vss} 1.0]
lassign [row n $y $x0 $units 10.0 {{} {vss t1 t2 sqp taildiode sqn}}] y

# Q resistors, binary weighted from one segment between end dummies, then the CMFB sense,
# tail filter, reference and small degeneration resistors.
# Each bit's switch sits between its halves and meets their near ends on short tracks nearest
# the devices, flipped where the chain ends at the top. With the switches in the first row, the
# halves ran side by side on spines and tracks, and 40 fF across an open switch is 2 MOhm at
# 2 MHz, which took more than half of bit 0's step.
set units [list [list $rqd vss vss 1.0] [rpair $rq sqp sqn]]
lappend units [rpair $rq4 sqp q4a] [list $sw2 q4 {q4a q4b}] tap [rpair $rq4 sqn q4b]
foreach b {3 2 1 0} {
    set cell [set rq$b]
    lappend units [rpair $cell sqp q${b}a] [list $sw1 q$b [list q${b}a q${b}b] "" v] tap [rpair $cell q${b}b sqn]
}
lappend units [list $rqd vss vss 2.0]
foreach k {1 2} {
    lappend units [rpair $r500 n${k}p cm$k] [rpair $r500 n${k}n cm$k]
}
lappend units [rpair $r500 taildiode tailbias] [rpair $rref vref vss]
foreach k {1 2} {
    lappend units [list $r20 vdd d${k}s_source 1.0] [list $r20 vdd d${k}r_source 1.0]
    lappend units [list $r5 vdd i${k}p_source 1.0] [list $r5 vdd i${k}n_source 1.0]
    lappend units [list $r4 e${k}s_source e$k 1.0] [list $r4 e${k}r_source e$k 1.0]
}

# load source resistors, interleaved as the loads are, between end dummies
proc rl {node who} { global rl1; list $rl1 vdd l$node$who 0.6 }
set drl [list $rl1 vss vss 0.6]
lappend units $drl {*}[lmap who [abba p n 11] {rl 1 $who}] {*}[lmap who [abba p n 10] {rl 2 $who}] [list $rl1 vdd lb 0.6] $drl

# squarer source resistors about the bias copy's, between dummies
set drsq [list $rside vss vss 0.6]
lappend units tap $drsq [list $rside a1x a1p_source 0.6] [list $rside a1x a1n_source 0.6] [list $rcom a1x a1c_source 0.6]
lappend units [list $rsqb sqb_top sqb_source 0.6] [list $rtop vdd sqb_top 0.6]
lappend units [list $rcom a2x a2c_source 0.6] [list $rside a2x a2p_source 0.6] [list $rside a2x a2n_source 0.6] $drsq
lappend units tap

# sqp and sqn apart, with a quiet track between them on every row
set above {q4 q3a q3b q2a q2b q1a q1b q0a q0b vss n1p cm1 n1n vdd n2p cm2 n2n taildiode sqp tailbias sqn}
lassign [row n $y $x0 $units 0 [list $above {q4a q4b q3 q2 q1 q0 vss}]] y
set y [expr {$y + 2.0}]

# PMOS row: bias mirrors, CMFB diodes and injectors, then the loads
set units [list [list $p8 vdd vdd] [list $p8 pbias {taildiode vdd}] [list $p8 pbias {vref vdd}] [list $p8 vdd vdd]]
lappend units [list $dp vdd vdd 1.0]
foreach k {1 2} {
    lappend units [list $dp e${k}s [list e${k}s d${k}s_source]] [list $dp cmctl$k [list cmctl$k d${k}r_source]]
}
lappend units [list $dp vdd vdd]
lappend units [list $ip vdd vdd 1.0]
foreach k {1 2} {
    lappend units [list $ip cmctl$k [list n${k}p i${k}p_source]] [list $ip cmctl$k [list n${k}n i${k}n_source]]
}
lappend units [list $ip vdd vdd] tap

# loads, node 1 then node 2 and the bias unit, interleaved in groups of four
proc load1 {who} { global load; list $load pload [list n1$who l1$who] }
proc load2 {who} { global load; list $load pload [list n2$who l2$who] }
set dl [list $load vdd vdd]
lappend units $dl {*}[abbarow p n 11 load1] $dl tap $dl {*}[abbarow p n 10 load2] [list $load pload {pload lb}] $dl
lassign [row p $y $x0 $units 16.0 {{} {l1p n1p n1n l1n l2p n2p n2n l2n}}] y

# adaptive-tail PMOS row: each squarer's sides ABBA inside its C, the bias copy at the centre
# of the two squarers, each squarer's source current at its outer end, then the gate bias chains
# The row sits under the bypass caps and the buses, which use m3 and above only.
proc squnits {k} {
    global sq
    set units {}
    foreach who {c c c c c c p n n p c c c c c c} {
        set drain [expr {$who eq "c" ? "vss" : "a${k}d"}]
        lappend units [list $sq a$k$who [list $drain a$k${who}_source]]
    }
    return $units
}
set units [list [list $p8 pbias {a1x vdd}] [list $p8 pbias {a1x vdd}] [list $sqdum vdd vdd]]
lappend units {*}[squnits 1] {*}[lrepeat 4 [list $sq sqbias {sqbias sqb_source}]] {*}[squnits 2]
lappend units [list $sqdum vdd vdd] [list $p8 pbias {a2x vdd}] [list $p8 pbias {a2x vdd}] tap

# the squarers' gate bias chains, whose bodies are this row's well; the row's gap of 1.2 um
# keeps them 0.525 um from the N+ taps
foreach k {1 2} {
    foreach who {p n} {
        lappend units [rpair $rb a$k$who sqbias]
    }
    lappend units [rpair $r167 a${k}c sqbias]
}
# node, gate and diode tracks apart, a quiet or slow net between each pair
set order [list {a1p sqbias a1n vdd a1c pbias a2p a2c a2n} {a1p_source a1d a1n_source a1x a1c_source sqb_source a2c_source a2x a2p_source a2d a2n_source}]
row p $y $x0 $units 10.0 $order 1.2

foreach t $taps {
    lassign $t kind net ty tx1 tx2
    tapstrip $kind $ty $tx1 $tx2
    lappend tracks [list $net $ty $tx1 $tx2 m1]
}
foreach n $nwells {
    rect nwell {*}$n
}

# MIMs

proc mim {name w} {
    global top
    set cell ${top}_$name
    load $cell -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    return $cell
}
set c1 [mim c1 21.8] ; # coupling caps and the field's dummy ring
set c1f [mim c1f 20.6] ; # C1
set c2 [mim c2 17.0]
set cs [mim cs 7]
load $top

# Each MIM terminal is brought to m5: the top plate through via4 at its centre, the bottom plate
# through an m4 pad beside its via3 strip. m5 wires then run down to m4 buses below the field.
proc via4pad {x y} {
    rect m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
proc placemim {cell w x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    return [list [expr {$x - 0.73}] [expr {$x + $w / 2 + 1.18}]]
}

set buses {vss n1p cm1 n1n cm2 n2p n2n}
set bpitch 2.4
set ybus [expr {$y + 37.0}]
set i 0
foreach net $buses {
    set by($net) [expr {$ybus - $i * $bpitch}]
    incr i
}
set mimwires {}

# bypass caps below the buses, under the ring columns where no field wire runs
set px 25.2
set py 23.6
set xfirst [expr {$x0 + 12.0}]
set xlast [expr {$xfirst + 7 * $px}]
set xcs [list [expr {$xfirst - 6.5}] [expr {$xfirst + 5.5}] [expr {$xlast - 5.5}] [expr {$xlast + 6.5}]]
foreach {tnet bnet} {n1p cm1 n1n cm1 n2p cm2 n2n cm2} xs $xcs {
    set yc [expr {$y + 16.0}]
    lassign [placemim $cs 7 $xs $yc] xt xp
    via4pad $xt $yc
    rect m4 [expr {$xp - 0.7}] [expr {$yc - 0.7}] [expr {$xp - 0.3}] [expr {$yc + 0.7}]
    via4pad $xp $yc
    lappend mimwires [list $tnet $xt $yc] [list $bnet $xp $yc]
}

# adaptive tails' coupling caps over the PMOS rows, which have no m3, in two rows half a column
# apart, so that the upper row's wires pass between the lower row's terminals. They meet
# buses of their own below them: wires up to the field's buses would cross its columns.
set lbuses {a1p n1p a1c n1n a1n a2p n2p a2c n2n a2n}
set ccx [expr {$xfirst + 1.0}]
set i 0
foreach net $lbuses {
    set lby($net) [expr {$y - $py - 13.0 - $i * $bpitch}]
    incr i
}
# Each side has one unit from its own node, C three from each node.
foreach r {0 1} kinds {{{a1p n1p} {a1c n1n} {a1c n1p} {a1c n1n} {a1c n1p} {a1c n1n} {a1c n1p} {a1n n1n}} {{a2p n2p} {a2c n2n} {a2c n2p} {a2c n2n} {a2c n2p} {a2c n2n} {a2c n2p} {a2n n2n}}} {
    set yc [expr {$y - $r * $py}]
    set i 0
    foreach kind $kinds {
        set xc [expr {$ccx + $r * 6.5 + $i * $px}]
        lassign [placemim $c1 21.8 $xc $yc] xt xp
        via4pad $xt $yc
        rect m4 [expr {$xp - 0.7}] [expr {$yc - 0.7}] [expr {$xp - 0.3}] [expr {$yc + 0.7}]
        via4pad $xp $yc
        foreach net $kind x [list $xt $xp] {
            set b $lby($net)
            rect m5 [expr {$x - 1.0}] [expr {$b - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]
            rect via4 [expr {$x - 0.59}] [expr {$b - 0.59}] [expr {$x + 0.59}] [expr {$b + 0.59}]
            lappend lbusx($net) $x
        }
        incr i
    }
}

# field: C1 in columns 1 to 4, C2 in 5 and 6, ring of dummies
set fy [expr {$ybus + 2.0 + 12.0}]
set cols {ring c1a c1b c1a c1b c2a c2b ring}
set nrow 7
for {set c 0} {$c < 8} {incr c} {
    set kind [lindex $cols $c]
    for {set r 0} {$r < $nrow} {incr r} {
        set xc [expr {$xfirst + $c * $px}]
        set yc [expr {$fy + $r * $py}]
        set ring [expr {$kind eq "ring" || $r == 0 || $r == $nrow - 1}]
        if {$ring} {
            placemim $c1 21.8 $xc $yc
            rect m4 [expr {$xc + 9.8}] [expr {$yc - 1.0}] [expr {$xc + 11.5}] [expr {$yc + 1.0}]
            if {$c < 7 && ([lindex $cols [expr {$c + 1}]] eq "ring" || $r == 0 || $r == $nrow - 1)} {
                rect m4 [expr {$xc + 11.5}] [expr {$yc - 1.0}] [expr {$xc + $px - 10.5}] [expr {$yc + 1.0}]
            }
            if {$r < $nrow - 1 && ($kind eq "ring")} {
                rect m4 [expr {$xc - 1.73}] [expr {$yc + 10.5}] [expr {$xc + 0.27}] [expr {$yc + $py - 10.5}]
            }
            continue
        }
        set w [expr {[string match c1* $kind] ? 20.6 : 17.0}]
        set cell [expr {[string match c1* $kind] ? $c1f : $c2}]
        lassign [placemim $cell $w $xc $yc] xt xp
        set nodes [dict get {c1a {n1p n1n} c1b {n1n n1p} c2a {n2p n2n} c2b {n2n n2p}} $kind]
        via4pad $xt $yc
        rect m4 [expr {$xp - 0.7}] [expr {$yc - 0.7}] [expr {$xp - 0.3}] [expr {$yc + 0.7}]
        via4pad $xp $yc
        lappend mimwires [list [lindex $nodes 0] $xt $yc] [list [lindex $nodes 1] $xp $yc]
    }
}
# ring to the vss bus
rect m4 [expr {$xfirst - 1.73}] [expr {$by(vss) - 0.7}] [expr {$xfirst + 0.27}] [expr {$fy - 10.5}]
set busx(vss) [expr {$xfirst - 0.73}]

# m5 down or up to the buses
foreach m $mimwires {
    lassign $m net x yy
    set b $by($net)
    rect m5 [expr {$x - 1.0}] [expr {min($b, $yy) - 1.0}] [expr {$x + 1.0}] [expr {max($b, $yy) + 1.0}]
    rect via4 [expr {$x - 0.59}] [expr {$b - 0.59}] [expr {$x + 0.59}] [expr {$b + 0.59}]
    lappend busx($net) $x
}
set xright [expr {$xlast + 13.0}]

# spines

# The resonator nodes, the Q-pair sources and the adaptive tails' gates and diodes go first,
# each between two quiet spines, so that no node couples to another along the channel.
set count [dict create]
foreach net {vss n1p vdd n1n tailbias n2p pload n2n nbias sqp taildiode sqn q4 a1p q3 a1n q2 a2p q1 a2n q0 a1d pbias a2d sqbias a1c sqb_source a2c} {
    dict set count $net 9
}
foreach t $tracks {
    set net [lindex $t 0]
    dict incr count $net
}
foreach net [concat $buses $lbuses {q4 q3 q2 q1 q0 pbias}] { dict set count $net 9 }
set i 0
foreach net [dict keys $count] {
    if {[dict get $count $net] < 2} continue
    set sx($net) [expr {2.0 + $i * 0.7}]
    incr i
}
if {$i > $nspine} { error "$i spines, room for $nspine" }

foreach t $tracks {
    lassign $t net ty tx1 tx2 layer
    if {$layer eq ""} { set layer m2 }
    if {[info exists sx($net)]} {
        lappend sy($net) $ty
        if {$layer eq "m1"} {
            rect m1 [expr {$sx($net) - 0.3}] [expr {$ty - 0.16}] [expr {$tx1 + 0.5}] [expr {$ty + 0.16}]
            rect via1 [expr {$sx($net) - 0.13}] [expr {$ty - 0.13}] [expr {$sx($net) + 0.13}] [expr {$ty + 0.13}]
            rect m2 [expr {$sx($net) - 0.25}] [expr {$ty - 0.2}] [expr {$sx($net) + 0.25}] [expr {$ty + 0.2}]
        }
        set tx1 [expr {min($tx1, $sx($net) - 0.3)}]
        rect via2 [expr {$sx($net) - 0.16}] [expr {$ty - 0.16}] [expr {$sx($net) + 0.16}] [expr {$ty + 0.16}]
    }
    if {$layer eq "m2"} {
        rect m2 $tx1 [expr {$ty - 0.15}] $tx2 [expr {$ty + 0.15}]
    }
}
foreach net $buses {
    set b $by($net)
    set bx2 [expr {[lindex [lsort -real $busx($net)] end] + 1.0}]
    if {$net in {n2p n2n}} { set bx2 $xright }
    rect m4 [expr {$sx($net) - 0.7}] [expr {$b - 0.7}] $bx2 [expr {$b + 0.7}]
    rect via3 [expr {$sx($net) - 0.2}] [expr {$b - 0.2}] [expr {$sx($net) + 0.2}] [expr {$b + 0.2}]
    lappend sy($net) $b
}
foreach net $lbuses {
    set b $lby($net)
    set bx2 [expr {[lindex [lsort -real $lbusx($net)] end] + 1.0}]
    rect m4 [expr {$sx($net) - 0.7}] [expr {$b - 0.7}] $bx2 [expr {$b + 0.7}]
    rect via3 [expr {$sx($net) - 0.2}] [expr {$b - 0.2}] [expr {$sx($net) + 0.2}] [expr {$b + 0.2}]
    lappend sy($net) $b
}
foreach net [array names sx] {
    set ys [lsort -real $sy($net)]
    set ylow [expr {min([lindex $ys 0], 0.0) - 0.3}]
    rect m3 [expr {$sx($net) - 0.2}] $ylow [expr {$sx($net) + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

# ports

proc pin {net layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $net FreeSans 0.5um 0 0 0 c $layer
    port make
}
foreach net {vdd vss} { pin $net m3 $sx($net) -0.1 }
pin n1p m4 [expr {$sx(n1p) - 0.3}] $by(n1p)
pin n1n m4 [expr {$sx(n1n) - 0.3}] $by(n1n)
pin n2p m4 [expr {$xright - 0.5}] $by(n2p)
pin n2n m4 [expr {$xright - 0.5}] $by(n2n)
foreach net {q4 q3 q2 q1 q0 nbias pbias} { pin $net m3 $sx($net) -0.1 }

gds write build/gds/$top.gds
quit -noprompt
