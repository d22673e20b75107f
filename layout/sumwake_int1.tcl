set out_dir build/layout
if {[info exists env(LAYOUT_OUT)]} { set out_dir $env(LAYOUT_OUT) }
file mkdir $out_dir

drc off
cellname create sumwake_int1
load sumwake_int1

# DRAWING PRIMITIVES
# Every length is in um, rounded to the 5 nm grid.
proc um {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# One cut of via1 to via4, with both metals carried 45 nm past it up and down.
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
proc cut {via x y} {
    global below above
    set side [expr {$via eq "via1" ? 0.105 : 0.1}]
    rect $below($via) [expr {$x - $side}] [expr {$y - 0.15}] [expr {$x + $side}] [expr {$y + 0.15}]
    rect $above($via) [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 drawn 0.62 um, with a TopMetal1 pad of the minimum width around it.
proc topvia {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Vias stacked at one point, with pads of the least area on the metals between.
proc stack {from to x y} {
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        cut [lindex $vias [expr {$level - 1}]] $x $y
        if {$level > $from || $level > 1} {
            rect metal$level [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
    }
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# KIT DEVICES
# Each generated cell is read once, before any instance of it is placed:
# findlabel fails in a cell that is already in use.
array set made {}
array set facts {}
proc kit_cell {model labels args} {
    global made facts
    set key [list $model {*}$args]
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model {*}$args]
        load $cell
        set found {}
        foreach name $labels {
            findlabel $name
            lappend found $name [lrange [box values] 0 1]
        }
        select top cell
        lappend found bbox [box values] ring [property FIXED_BBOX]
        load sumwake_int1
        set made($key) $cell
        set facts($cell) $found
    }
    return $made($key)
}

# NETLIST OF THE CELL
# Instance, model, W, L, then drain, gate, source and body, in the
# schematic's order. Multi-finger devices are drawn as repeated one-finger
# units, so the input pair and the bias mirror can be interleaved.
set switches {
    M1  sg13_lv_nmos 0.5 0.3  vin   p1   a     vss
    M2  sg13_lv_pmos 0.5 0.3  a     p1b  vin   avdd
    M3  sg13_lv_nmos 0.5 0.3  vrefp dp   a     vss
    M4  sg13_lv_pmos 0.5 0.3  a     dpb  vrefp avdd
    M5  sg13_lv_nmos 0.5 0.3  vrefn dn   a     vss
    M6  sg13_lv_pmos 0.5 0.3  a     dnb  vrefn avdd
    M7  sg13_lv_nmos 0.5 0.3  b     p1a  vcm   vss
    M8  sg13_lv_pmos 0.5 0.3  vcm   p1ab b     avdd
    M9  sg13_lv_nmos 0.5 0.3  b     p2a  x     vss
    M10 sg13_lv_pmos 0.5 0.3  x     p2ab b     avdd
    M11 sg13_lv_nmos 0.5 0.3  x     p1a  vcm   vss
    M12 sg13_lv_pmos 0.5 0.3  vcm   p1ab x     avdd
    M15 sg13_lv_nmos 1   0.3  ci    p2   x     vss
    M16 sg13_lv_pmos 1   0.3  x     p2b  ci    avdd
    M13 sg13_lv_nmos 1   0.3  ci    hold inn   vss
    M14 sg13_lv_pmos 1   0.3  inn   holdb ci   avdd
    M23 sg13_lv_nmos 0.5 0.3  ci    rst  out   vss
    M24 sg13_lv_pmos 0.5 0.3  out   rstb ci    avdd
}

# Op-amp units. The halves of the input pair and of the cascodes (a, b),
# the mirror load, and the bias diode and tail alternate in common-centroid
# order.
set pair_a {sg13_lv_nmos 3 2 d1 inn tail vss}
set pair_b {sg13_lv_nmos 3 2 d2 vcm tail vss}
set cascode_a {sg13_lv_nmos 3 2 nd vcasc d1 vss}
set cascode_b {sg13_lv_nmos 3 2 n1 vcasc d2 vss}
set load_a {sg13_lv_pmos 2 1 nd nd avdd avdd}
set load_b {sg13_lv_pmos 2 1 n1 nd avdd avdd}
set diode  {sg13_lv_nmos 4 8 ibias ibias vss vss}
set tail   {sg13_lv_nmos 4 8 tail ibias vss vss}
set common_centroid {a b b a a b b a}
set row {}
foreach {name model w l d g s b} $switches {
    lappend row [list $name $model $w $l $d $g $s $b]
}
# inn's column stays beyond the extractor's 8 um halo from the hold and
# holdb gate columns, whose edges would otherwise put charge on the op-amp
# input every clock.
lappend row {space 9.0} {feed inn}
foreach part {pair cascode} {
    foreach half $common_centroid {
        lappend row [list X1.$part$half {*}[set ${part}_$half]]
    }
}
lappend row {feed vcm}
foreach half $common_centroid {
    lappend row [list X1.load$half {*}[set load_$half]]
}
lappend row {feed nd}
lappend row {X1.M11 sg13_lv_pmos 0.5 0.13 nd pdb avdd avdd} {X1.M12 sg13_lv_pmos 0.5 0.13 n1 pdb avdd avdd}
for {set unit 0} {$unit < 32} {incr unit} {
    lappend row {X1.M6 sg13_lv_pmos 2 1 out n1 avdd avdd}
}
lappend row {feed n1}
lappend row {X1.M5B sg13_lv_nmos 4 8 tail ibias vss vss}
foreach part {diode tail tail diode diode tail tail diode} {
    lappend row [list X1.$part {*}[set $part]]
}
lappend row {X1.M5C sg13_lv_nmos 4 8 vpc ibias vss vss}
lappend row {feed ibias}
for {set unit 0} {$unit < 16} {incr unit} {
    lappend row {X1.M7 sg13_lv_nmos 4 8 out ibias vss vss}
}
lappend row {X1.M9 sg13_lv_pmos 0.5 0.13 pdb pd avdd avdd} {X1.M10 sg13_lv_nmos 0.5 0.13 pdb pd vss vss} {feed pdb}
lappend row {X1.M13 sg13_lv_nmos 0.5 0.13 ibias pd vss vss} {X1.M14 sg13_lv_nmos 0.3 0.13 out pd vss vss}

# Cascode bias
lappend row {X1.MCR sg13_lv_nmos 0.3 5 vcasc vcasc tail vss}
lappend row {X1.MPD sg13_lv_pmos 2 1 vpc vpc avdd avdd} {X1.MPS sg13_lv_pmos 2 1 vcasc vpc avdd avdd}
lappend row {X1.MPS sg13_lv_pmos 2 1 vcasc vpc avdd avdd} {X1.MPD sg13_lv_pmos 2 1 vpc vpc avdd avdd}
lappend row {feed vcasc} {feed vpc}
lappend row {X1.M15 sg13_lv_nmos 0.3 0.13 vcasc pd vss vss} {X1.M16 sg13_lv_pmos 0.5 0.13 vpc pdb avdd avdd}

# DEVICE ROW
# Every terminal leaves on its own Metal2 column: gates up to the gate
# channel, drains, sources and bodies down to the lower channel. Devices of
# L 0.3 um and more sit in the generator's guard ring. At L 0.13 um the
# generator's gate and diffusion vias come too close, and at W 0.3 um its
# gate contacts at both ends come within 0.14 um of the diffusion contacts,
# so those devices get no ring, their diffusions are carried down on Metal1
# and a tap is drawn beside each.

# The reset switch joins ci and out, so its source column steps 1.5 um
# aside before it runs down beside the drain column.
set jogged {M23 M24}
set cursor 0.0
set top 0.0
set bottom 0.0
set pins {}
foreach entry $row {
    if {[lindex $entry 0] eq "space"} {
        set cursor [expr {$cursor + [lindex $entry 1]}]
        continue
    }
    if {[lindex $entry 0] eq "feed"} {
        lappend pins [list [lindex $entry 1] feed [expr {$cursor + 0.5}] 0]
        set cursor [expr {$cursor + 1.0}]
        continue
    }
    lassign $entry name model w l d g s b
    set ringed [expr {$l > 0.2 && $w > 0.3}]
    if {$ringed} {
        set cell [kit_cell $model {D G S B} w $w l $l nf 1 guard 1 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0]
    } else {
        set cell [kit_cell $model {D G S} w $w l $l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
        set cursor [expr {$cursor + 1.4}]
    }
    array set fact $facts($cell)
    lassign $fact(bbox) left low right high
    set origin [expr {$cursor - $left}]
    place $cell $origin 0
    set top [expr {max($top, $high)}]
    set bottom [expr {min($bottom, $low - 0.8)}]
    foreach terminal {D S} net [list $d $s] {
        lassign $fact($terminal) x y
        set x [expr {$origin + $x}]
        if {$ringed} {
            set half [expr {$w / 2.0 - 0.07}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
        } else {
            rect metal1 [expr {$x - 0.08}] [expr {$y - 0.75}] [expr {$x + 0.08}] $y
            set y [expr {$y - 0.6}]
        }
        cut via1 $x $y
        if {$terminal eq "S" && $name in $jogged} {
            set jog_y [expr {$low - 0.3}]
            vwire metal2 $x $jog_y $y
            hwire metal2 $jog_y [expr {$x - 0.1}] [expr {$x + 1.6}] 0.2
            set x [expr {$x + 1.5}]
            set y $jog_y
        }
        lappend pins [list $net lower $x $y]
    }
    lassign $fact(G) x y
    set x [expr {$origin + $x}]
    if {$ringed} {
        foreach end {1 -1} {
            rect metal1 [expr {$x - 0.23}] [expr {$end * $y - 0.105}] [expr {$x + 0.23}] [expr {$end * $y + 0.105}]
        }
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    lappend pins [list $g upper $x $y]
    if {$ringed} {
        set tap_x [expr {$origin + [lindex $fact(ring) 0]}]
        set tap_y [lindex $fact(B) 1]
        rect metal1 [expr {$tap_x - 0.18}] [expr {$tap_y - 0.18}] [expr {$tap_x + 0.18}] [expr {$tap_y + 0.18}]
    } else {
        set tap_x [expr {$origin + $left - 1.0}]
        set tap_y 0.0
        set kind [expr {$b eq "vss" ? "psubdiff" : "nsubdiff"}]
        rect $kind [expr {$tap_x - 0.15}] -0.4 [expr {$tap_x + 0.15}] 0.4
        rect ${kind}cont [expr {$tap_x - 0.08}] -0.33 [expr {$tap_x + 0.08}] 0.33
        if {$b ne "vss"} {
            rect nwell [expr {$tap_x - 0.5}] [expr {min($low, -0.65)}] [expr {$origin + $right}] [expr {max($high, 0.65)}]
        }
    }
    cut via1 $tap_x $tap_y
    lappend pins [list $b lower $tap_x $tap_y]
    set cursor [expr {$origin + $right + 1.0}]
}
set row_end $cursor

# CHANNEL TRACKS
# Order chosen so that a, b, x and inn never run beside out, and a has
# supplies on both sides. out is nearest the devices, so its columns never
# run beside ci's down the channel.
set pitch 0.8
set upper_nets {p1 p1b dp dpb dn dnb p1a p1ab p2a p2ab p2 p2b hold holdb rst rstb pd pdb inn vcm nd n1 ibias vcasc vpc}
set lower_nets {out avdd vin vrefp vrefn a vss b vcm x inn ci pdb nd tail n1 ibias d1 d2 vcasc vpc}
set upper_base [expr {$top + 1.0}]
set lower_base [expr {$bottom - 1.0}]
array set track {}
set index 0
foreach net $upper_nets {
    set track(upper,$net) [expr {$upper_base + $index * $pitch}]
    incr index
}
set index 0
foreach net $lower_nets {
    set track(lower,$net) [expr {$lower_base - $index * $pitch}]
    incr index
}
set lower_end [expr {$lower_base - ($index - 1) * $pitch}]

array set span {}
proc reach {channel net x} {
    global span
    if {![info exists span($channel,$net)]} {
        set span($channel,$net) [list $x $x]
    }
    lassign $span($channel,$net) low high
    set span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

foreach pin $pins {
    lassign $pin net channel x y
    if {$channel eq "feed"} {
        vwire metal2 $x [expr {$track(lower,$net) - 0.15}] [expr {$track(upper,$net) + 0.15}]
        cut via2 $x $track(lower,$net)
        cut via2 $x $track(upper,$net)
        reach lower $net $x
        reach upper $net $x
        continue
    }
    set bus $track($channel,$net)
    if {$channel eq "upper"} {
        vwire metal2 $x [expr {$y - 0.15}] [expr {$bus + 0.15}]
    } else {
        vwire metal2 $x [expr {$bus - 0.15}] $y
    }
    cut via2 $x $bus
    reach $channel $net $x
}

# Cap-side connections arrive on Metal4 from below.
proc rise {net x y} {
    global track
    set bus $track(lower,$net)
    vwire metal4 $x $y [expr {$bus + 0.15}] 0.3
    cut via3 $x $bus
    reach lower $net $x
}

# CAPACITOR ARRAY
# Cs1 is the middle row of a 5 x 5 core of 100 fF units and Ci1 the other
# four rows, so both share the centre. A ring of dummies surrounds the core.
# Every row of the core is wired alike (four joins and one exit), because the
# plate fringe of each join lands on the Cs1/Ci1 ratio. Cs1 leaves on the
# left and Ci1 on the right, each through a gap widened to hold its vias.
set unit [kit_cell cap_cmim {} w 8.11 l 8.11]
set plate 4.655
set contact 3.855
set unit_pitch 11.0
set row_pitch 14.0
set exit_gap 6.0
set array_x 16.0
set array_top [expr {$lower_end - 8.0}]
proc column_x {column} {
    global array_x unit_pitch exit_gap
    expr {$array_x + $column * $unit_pitch + ($column >= 1 ? $exit_gap : 0) + ($column >= 6 ? $exit_gap : 0)}
}
proc row_y {row} {
    global array_top row_pitch plate
    expr {$array_top - $plate - (6 - $row) * $row_pitch}
}
proc unit_role {row column} {
    if {$row == 0 || $row == 6 || $column == 0 || $column == 6} { return dummy }
    if {$row == 3} { return cs1 }
    return ci1
}
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        place $unit [column_x $column] [row_y $row]
    }
}

# Joins between neighbours of one role: Metal5 low in the gap, TopMetal1
# high, so a unit's two plates never cross in a gap.
proc join_across {row column} {
    global plate contact
    set x1 [column_x $column]
    set x2 [column_x [expr {$column + 1}]]
    set y [row_y $row]
    rect metal5 [expr {$x1 + $plate - 0.1}] [expr {$y - $plate}] [expr {$x2 - $plate + 0.1}] [expr {$y - 1.5}]
    rect metal6 [expr {$x1 + $contact - 0.1}] [expr {$y + 2.0}] [expr {$x2 - $contact + 0.1}] [expr {$y + $contact}]
}
proc join_down {row column} {
    join_below [column_x $column] [row_y $row] [row_y [expr {$row - 1}]]
}
proc join_below {x y1 y2} {
    global plate contact
    rect metal5 [expr {$x - $plate}] [expr {$y1 - $plate + 0.1}] [expr {$x - 1.5}] [expr {$y2 + $plate - 0.1}]
    rect metal6 [expr {$x + 2.0}] [expr {$y1 - $contact + 0.1}] [expr {$x + $contact}] [expr {$y2 + $contact - 0.1}]
}
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        if {[unit_role $row $column] eq [unit_role $row [expr {$column + 1}]]} { join_across $row $column }
    }
}
foreach column {0 6} {
    for {set row 6} {$row > 0} {incr row -1} { join_down $row $column }
}

# Exit of a row: the bottom plate drops to Metal4 6.5 um from the end
# unit's centre and the top plate through TopVia1 10.5 um from it.
proc row_exit {x_unit y side {trim 0.0}} {
    global plate contact
    set bottom_x [expr {$x_unit + $side * 6.5}]
    set top_x [expr {$x_unit + $side * 10.5}]
    rect metal5 [expr {$x_unit + $side * ($plate - 0.1)}] [expr {$y - $plate}] [expr {$bottom_x + $side * 0.3}] [expr {$y - 1.5}]
    if {$trim > 0} {
        rect metal5 [expr {$x_unit + $side * ($plate - 0.1)}] [expr {$y - 1.5}] [expr {$bottom_x + $side * 0.3}] [expr {$y + 2.0 + $trim}]
    }
    cut via4 $bottom_x [expr {$y - 3.0}]
    rect metal6 [expr {$x_unit + $side * ($contact - 0.1)}] [expr {$y + 2.0}] [expr {$top_x + $side * 0.82}] [expr {$y + $contact}]
    rect via5 [expr {$top_x - 0.31}] [expr {$y + 2.62}] [expr {$top_x + 0.31}] [expr {$y + 3.24}]
    cut via4 $top_x [expr {$y + 2.93}]
    return [list $bottom_x [expr {$y - 3.0}] $top_x [expr {$y + 2.93}]]
}

# Grounded Metal5 strips in every row gap, so every row of units has the
# same surroundings.
foreach gap {0 1 2 3 4 5} {
    set y [expr {([row_y $gap] + [row_y [expr {$gap + 1}]]) / 2.0}]
    hwire metal5 $y [expr {[column_x 0] + $plate - 0.1}] [expr {[column_x 6] - $plate + 0.1}] 0.5
}

# Cs1: a runs under the left dummies and up beside the array, b straight up;
# the two stay more than the extractor's 8 um halo apart. Ci1 carries about
# 1 fF of top-to-bottom wiring that Cs1 lacks (the reset switch and the out
# spine), so a's exit tab runs under b's TopMetal1 tab by cs1_trim um to add
# a quarter of it to Cs1 and keep the ratio.
set cs1_trim 1.0
lassign [row_exit [column_x 1] [row_y 3] -1 $cs1_trim] a_x a_y b_x b_y
set a_low [expr {[row_y 3] - 5.5}]
set a_out [expr {[column_x 0] - $plate - 3.0}]
vwire metal4 $a_x $a_low $a_y 0.3
hwire metal4 $a_low $a_out $a_x
rise a $a_out $a_low
rise b $b_x $b_y

# Ci1: out on a Metal3 spine in the right gap, ci on Metal4 outside the array.
set ci_x [expr {[column_x 6] + $plate + 2.0}]
set out_top [expr {[row_y 6] + $plate + 1.0}]
foreach row {1 2 4 5} {
    lassign [row_exit [column_x 5] [row_y $row] 1] out_x out_y top_x top_y
    cut via3 $out_x $out_y
    rect metal4 [expr {$out_x - 0.19}] [expr {$out_y - 0.19}] [expr {$out_x + 0.19}] [expr {$out_y + 0.19}]
    hwire metal4 $top_y $top_x $ci_x
    if {$row == 1} {
        set out_low $out_y
        rise ci $ci_x $top_y
    }
}
vwire metal3 $out_x [expr {$out_low - 0.15}] [expr {$out_top + 0.15}] 0.3
cut via3 $out_x $out_top
rise out $out_x $out_top

# REFERENCE DECOUPLING
# A column of five units each for vcm, vrefp and vrefn, left of a's exit and
# beyond the extractor's halo from it. Top plates go to the reference's bus
# and bottom plates to vss.
set decap_x [expr {$a_out - 20.0}]
foreach net {vcm vrefp vrefn} {
    for {set row 2} {$row < 7} {incr row} {
        place $unit $decap_x [row_y $row]
        if {$row > 2} { join_below $decap_x [row_y $row] [row_y [expr {$row - 1}]] }
    }
    lassign [row_exit $decap_x [row_y 6] 1] bottom_x bottom_y top_x top_y
    rise vss $bottom_x $bottom_y
    rise $net $top_x $top_y
    set decap_x [expr {$decap_x - 18.0}]
}

# Dummy plates tied together in the gap between the two top-left dummies.
set tie_x [expr {([column_x 0] + [column_x 1]) / 2.0 + 1.5}]
set tie_y [row_y 6]
rect metal5 [expr {[column_x 0] + $plate - 0.1}] [expr {$tie_y - $plate}] [expr {[column_x 1] - $plate + 0.1}] [expr {$tie_y + $plate}]
rect metal6 [expr {$tie_x - 1.2}] [expr {$tie_y + 2.0}] [expr {$tie_x + 1.2}] [expr {$tie_y + $contact}]
rect via5 [expr {$tie_x - 0.31}] [expr {$tie_y + 2.62}] [expr {$tie_x + 0.31}] [expr {$tie_y + 3.24}]
rect metal5 [expr {$tie_x - 0.3}] [expr {$tie_y + $plate - 0.1}] [expr {$tie_x + 0.3}] [expr {$tie_y + $plate + 1.5}]
cut via4 $tie_x [expr {$tie_y + $plate + 1.2}]
rise vss $tie_x [expr {$tie_y + $plate + 1.2}]

# C3 GROUP
# Five units in one row inside a grounded Metal5 ring, right of the array.
set c3_x [expr {[column_x 6] + $plate + 12.0}]
set c3_y [row_y 6]
for {set index 0} {$index < 5} {incr index} {
    place $unit [expr {$c3_x + $index * $unit_pitch}] $c3_y
    if {$index < 4} {
        set x1 [expr {$c3_x + $index * $unit_pitch}]
        set x2 [expr {$x1 + $unit_pitch}]
        rect metal5 [expr {$x1 + $plate - 0.1}] [expr {$c3_y - $plate}] [expr {$x2 - $plate + 0.1}] [expr {$c3_y - 1.5}]
        rect metal6 [expr {$x1 + $contact - 0.1}] [expr {$c3_y + 2.0}] [expr {$x2 - $contact + 0.1}] [expr {$c3_y + $contact}]
    }
}
set c3_last [expr {$c3_x + 4 * $unit_pitch}]
set ring_left [expr {$c3_x - $plate - 1.5}]
set ring_right [expr {$c3_last + 12.0}]
set ring_low [expr {$c3_y - $plate - 1.5}]
set ring_high [expr {$c3_y + $plate + 1.5}]
rect metal5 [expr {$ring_left - 1.0}] [expr {$ring_low - 1.0}] [expr {$ring_right + 1.0}] $ring_low
rect metal5 [expr {$ring_left - 1.0}] $ring_high [expr {$ring_right + 1.0}] [expr {$ring_high + 1.0}]
rect metal5 [expr {$ring_left - 1.0}] $ring_low $ring_left $ring_high
rect metal5 $ring_right $ring_low [expr {$ring_right + 1.0}] $ring_high
set ring_tap_x [expr {$ring_left + 2.0}]
cut via4 $ring_tap_x [expr {$ring_high + 0.5}]
rise vss $ring_tap_x [expr {$ring_high + 0.5}]
lassign [row_exit $c3_last $c3_y 1] x_x x_y inn_x inn_y
set x_out [expr {$ring_right + 4.0}]
set inn_out [expr {$ring_right + 2.0}]
hwire metal4 $x_y $x_x $x_out
rise x $x_out $x_y
hwire metal4 $inn_y $inn_x $inn_out
rise inn $inn_out $inn_y

# COMPENSATION
# rppd upright with n1 at the top, then Cc (23 um cap_cmim) to its right.
set resistor [kit_cell rppd {R1 R2 B} w 0.5 l 40 bar 0]
array set fact $facts($resistor)
set r_x [expr {$ring_right + 12.0}]
set r_y [expr {$array_top - 22.0}]
place $resistor $r_x $r_y
lassign $fact(R1) x y
set n1_y [expr {$r_y + $y}]
stack 2 4 $r_x $n1_y
rise n1 $r_x $n1_y
lassign $fact(ring) ring_x0 ring_y0 ring_x1 ring_y1
set body_x [expr {$r_x + $ring_x0}]
set body_y [expr {$r_y + $ring_y1}]
rect metal1 [expr {$body_x - 0.18}] [expr {$body_y - 0.18}] [expr {$body_x + 0.18}] [expr {$body_y + 0.18}]
stack 1 4 $body_x $body_y
rise vss $body_x $body_y
lassign $fact(R2) x y
set nz_y [expr {$r_y + $y}]
stack 2 5 $r_x $nz_y
rect metal5 [expr {$r_x - 0.31}] [expr {$nz_y - 0.31}] [expr {$r_x + 0.31}] [expr {$nz_y + 0.31}]
topvia $r_x $nz_y
set cc [kit_cell cap_cmim {} w 23 l 23]
set cc_x [expr {$r_x + 16.0}]
set cc_y [expr {$nz_y + 11.0}]
place $cc $cc_x $cc_y
rect metal6 [expr {$r_x - 0.82}] [expr {$nz_y - 0.82}] [expr {$cc_x - 10.0}] [expr {$nz_y + 0.82}]
rect metal6 [expr {$cc_x - 11.4}] [expr {$nz_y - 0.82}] [expr {$cc_x - 9.0}] [expr {$nz_y + 2.0}]
set cc_tab_x [expr {$cc_x + 6.0}]
rect metal5 [expr {$cc_tab_x - 0.3}] [expr {$cc_y + 12.0}] [expr {$cc_tab_x + 0.3}] [expr {$cc_y + 14.0}]
cut via4 $cc_tab_x [expr {$cc_y + 13.6}]
rise out $cc_tab_x [expr {$cc_y + 13.6}]

# BUSES AND PORTS
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) low high
    set high [expr {max($high, $low + 0.3)}]
    hwire metal3 $track($channel,$net) [expr {$low - 0.15}] [expr {$high + 0.15}]
}
set ports {avdd vss vin vrefp vrefn vcm out p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp dpb dn dnb rst rstb ibias pd}
set number 1
foreach net $ports {
    set channel [expr {[info exists span(lower,$net)] ? "lower" : "upper"}]
    set x [lindex $span($channel,$net) 0]
    set y $track($channel,$net)
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal3
    port make $number
    incr number
}

# OUTPUT
select top cell
puts "sumwake_int1 [box values]"
gds write $out_dir/sumwake_int1.gds
quit -noprompt
