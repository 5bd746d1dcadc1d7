# =============================================================================
# lna.tcl               amplifier core layout, drawn in Magic
# =============================================================================

drc off
load lna
units microns
snap internal

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc rect {layers x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {
        paint $layer
    }
}

# move the instance just generated so that its bounding box starts at x y
proc place {x y} {
    set bbox [select bbox]
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {$y - [lindex $bbox 1]}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    place $x $y
}

proc rotated {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    rotate 90
    place $x $y
}

# cuts from metal level bottom up to level top over one rectangle; the metals
# are grown around the cuts so that every enclosure and minimum area rule holds
proc cut_stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level < $top} {incr level} {
        set upper [expr {$level + 1}]
        if {$level < 5} {
            set grow [expr {($x2 - $x1) * ($y2 - $y1) < 0.1 ? 0.15 : 0.06}]
            rect "m$level m$upper" [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        } elseif {$level == 5} {
            rect m5 $x1 $y1 $x2 $y2
            rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] \
                [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
        } else {
            rect "m6 m7" $x1 $y1 $x2 $y2
        }
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# substrate tie painted along one rectangle of contacts
proc painted_tie {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect m1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
}

# M5 and TopMetal1 tabs between neighbouring columns of a cap_cmim array;
# the generator joins only the rows
proc join_columns {x0 y0 unit cols rows} {
    set plate [expr {$unit + 1.2}]
    set step  [expr {$unit + 1.8}]
    for {set row 0} {$row < $rows} {incr row} {
        set mid [expr {$y0 + 0.3 + $row * $step + $plate / 2.0}]
        for {set col 1} {$col < $cols} {incr col} {
            set gap [expr {$x0 + $col * $step - 0.6}]
            rect m5 $gap [expr {$mid - 3.0}] [expr {$gap + 0.6}] [expr {$mid + 3.0}]
            rect m6 [expr {$gap - 0.8}] [expr {$mid - 3.0}] [expr {$gap + 1.4}] [expr {$mid + 3.0}]
        }
    }
}

# finger strips of a MOS row: one parity up to the top bus, the other down
proc comb {x0 fingers up_parity} {
    global yc
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + 0.15 + $i * 0.51}]
        if {$i % 2 == $up_parity} {
            rect m2 [expr {$x - 0.1}] [expr {$yc + 1.9}] [expr {$x + 0.1}] [expr {$yc + 3.5}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$yc - 3.5}] [expr {$x + 0.1}] [expr {$yc - 1.9}]
        }
    }
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

set top        345.0

set decap      26.63
set decap_step [expr {$decap + 1.8}]
set decap_x0   1.0
set decap_y0   0.0
set decap_gap  4.0
set decap_cols 4
set decap_rows 9
set group_w    [expr {($decap_cols - 1) * $decap_step + $decap + 1.2}]
set damp_x0    [expr {$decap_x0 + $group_w + $decap_gap}]
set decap_top  [expr {$decap_y0 + 0.3 + ($decap_rows - 1) * $decap_step + $decap + 1.2}]
set right      [expr {$damp_x0 + $group_w + 1.0}]

set rail_y1    [expr {$decap_top + 1.0}]
set rail_y2    [expr {$rail_y1 + 3.0}]

set block      24.3
set block_step [expr {$block + 1.8}]
set block_y0   [expr {$rail_y2 + 2.0}]

# transistor row: M1 active starts at xa, M2 at xb, centre line yc
set xa         99.0
set yc         330.0
set m1_fingers 90
set m2_fingers 72
set m1_end     [expr {$xa + $m1_fingers * 0.51 + 0.3}]
set xb         [expr {$m1_end + 3.6}]
set m2_end     [expr {$xb + $m2_fingers * 0.51 + 0.3}]

# rppd contact heads sit 0.37 um in from the ends of the generator's box,
# except on the 0.5 um long R4, where they sit 0.53 um from its centre

# -----------------------------------------------------------------------------
# Supply decoupling: C5-C8 on vss, C9-C12 on damp, R4 between the groups
# -----------------------------------------------------------------------------

device cdec_vss  cap_cmim $decap_x0 $decap_y0 w $decap l $decap \
    nx $decap_cols ny $decap_rows guard 0
device cdec_damp cap_cmim $damp_x0  $decap_y0 w $decap l $decap \
    nx $decap_cols ny $decap_rows guard 0
join_columns $decap_x0 $decap_y0 $decap $decap_cols $decap_rows
join_columns $damp_x0  $decap_y0 $decap $decap_cols $decap_rows

# top plates across the gap
for {set row 0} {$row < $decap_rows} {incr row} {
    set mid [expr {$decap_y0 + 0.3 + $row * $decap_step + ($decap + 1.2) / 2.0}]
    rect m6 [expr {$decap_x0 + $group_w - 0.8}] [expr {$mid - 3.0}] \
        [expr {$damp_x0 + 0.8}] [expr {$mid + 3.0}]
}

# damping resistor, upright in the gap, each head joined to its group
set r4_x [expr {$decap_x0 + $group_w + $decap_gap / 2.0}]
set r4_y [expr {($decap_y0 + $decap_top) / 2.0}]
rotated r4 rppd [expr {$r4_x - 0.86}] [expr {$r4_y - 35.2}] w 70 l 0.5 bar 0 guard 0
foreach side {-1 1} {
    set head [expr {$r4_x + $side * 0.53}]
    cut_stack 2 5 [expr {$head - 0.1}] [expr {$r4_y - 34.5}] [expr {$head + 0.1}] [expr {$r4_y + 34.5}]
}
rect m5 [expr {$decap_x0 + $group_w - 0.2}] [expr {$r4_y - 34.5}] \
    [expr {$r4_x - 0.37}] [expr {$r4_y + 34.5}]
rect m5 [expr {$r4_x + 0.37}] [expr {$r4_y - 34.5}] \
    [expr {$damp_x0 + 0.2}] [expr {$r4_y + 34.5}]

# vdd rail above the array, fed from each column's top plate
rect m6 $decap_x0 $rail_y1 [expr {$right - 1.0}] $rail_y2
for {set col 0} {$col < 2 * $decap_cols} {incr col} {
    if {$col < $decap_cols} {
        set x0 [expr {$decap_x0 + $col * $decap_step}]
    } else {
        set x0 [expr {$damp_x0 + ($col - $decap_cols) * $decap_step}]
    }
    set mid [expr {$x0 + ($decap + 1.2) / 2.0}]
    rect m6 [expr {$mid - 0.82}] [expr {$decap_top - 1.0}] [expr {$mid + 0.82}] $rail_y1
}

# -----------------------------------------------------------------------------
# Input: DC block C1 and gate feed R1
# -----------------------------------------------------------------------------

device c1 cap_cmim $decap_x0 $block_y0 w $block l $block nx 3 ny 3 guard 0
join_columns $decap_x0 $block_y0 $block 3 3
set c1_right [expr {$decap_x0 + 3 * $block_step - 0.6}]
set c1_top   [expr {$block_y0 + 3 * $block_step}]

# in: top plates up to the pin on the top edge
set in_x [expr {$decap_x0 + 1.5 * $block_step - 0.3}]
rect m6 [expr {$in_x - 5.0}] [expr {$c1_top - 1.4}] [expr {$in_x + 5.0}] [expr {$top - 1.5}]
cut_stack 6 7 [expr {$in_x - 4.5}] [expr {$top - 4.7}] [expr {$in_x + 4.5}] [expr {$top - 1.5}]
pin in m7 [expr {$in_x - 5.0}] [expr {$top - 5.0}] [expr {$in_x + 5.0}] $top

# R1 lies under the vdd rail; its far head carries g1 up to the C1 bottom plates
rotated r1 rppd $decap_x0 [expr {$rail_y1 + 1.48}] w 0.5 l 38 bar 0 guard 0
set r1_y  [expr {$rail_y1 + 1.93}]
set r1_g1 [expr {$decap_x0 + 0.37 + 38.48}]
cut_stack 2 5 [expr {$r1_g1 - 0.1}] [expr {$r1_y - 0.1}] [expr {$r1_g1 + 0.1}] [expr {$r1_y + 0.1}]
rect m5 [expr {$r1_g1 - 0.85}] [expr {$r1_y - 0.2}] [expr {$r1_g1 + 0.85}] [expr {$block_y0 + 1.0}]
pin vbias m2 0.0 [expr {$r1_y - 0.3}] [expr {$decap_x0 + 0.55}] [expr {$r1_y + 0.3}]

# -----------------------------------------------------------------------------
# M1 and M2 side by side
# -----------------------------------------------------------------------------

device m1 sg13_lv_nmos $xa [expr {$yc - 2.37}] w 4.0 l 0.13 nf $m1_fingers \
    guard 0 conn_gates 1 viagate 0
device m2 sg13_lv_nmos $xb [expr {$yc - 2.37}] w 4.0 l 0.13 nf $m2_fingers \
    guard 0 conn_gates 1 viagate 0

# gate rails above and below the fingers, joined at the outer ends
foreach {y1 y2} [list [expr {$yc - 2.9}] [expr {$yc - 2.14}] [expr {$yc + 2.14}] [expr {$yc + 2.9}]] {
    rect m1 [expr {$xa - 1.2}] $y1 [expr {$m1_end - 0.15}] $y2
    rect m1 [expr {$xb + 0.15}] $y1 [expr {$m2_end + 1.2}] $y2
}
rect m1 [expr {$xa - 1.2}] [expr {$yc - 2.9}] [expr {$xa - 0.25}] [expr {$yc + 2.9}]
rect m1 [expr {$m2_end + 0.25}] [expr {$yc - 2.9}] [expr {$m2_end + 1.2}] [expr {$yc + 2.9}]
cut_stack 1 3 [expr {$xa - 1.1}] [expr {$yc - 1.0}] [expr {$xa - 0.35}] [expr {$yc + 1.0}]
cut_stack 1 3 [expr {$m2_end + 0.35}] [expr {$yc - 1.0}] [expr {$m2_end + 1.1}] [expr {$yc + 1.0}]

# M1 sources and M2 drains go up, the shared d1 goes down
comb $xa $m1_fingers 1
comb $xb $m2_fingers 0

rect "m2 m3 m4" [expr {$xa + 0.4}] [expr {$yc + 3.4}] [expr {$m1_end - 0.4}] [expr {$yc + 7.4}]
rect "m2 m3 m4" $xb [expr {$yc + 3.4}] $m2_end [expr {$yc + 7.4}]
rect "m2 m3" $xa [expr {$yc - 7.4}] $m2_end [expr {$yc - 3.4}]
rect "via2 via3" [expr {$xa + 0.5}] [expr {$yc + 3.5}] [expr {$m1_end - 0.5}] [expr {$yc + 7.3}]
rect "via2 via3" [expr {$xb + 0.1}] [expr {$yc + 3.5}] [expr {$m2_end - 0.1}] [expr {$yc + 7.3}]
rect via2 [expr {$xa + 0.1}] [expr {$yc - 7.3}] [expr {$m2_end - 0.1}] [expr {$yc - 3.5}]

# -----------------------------------------------------------------------------
# Substrate ties around M1 and M2
# -----------------------------------------------------------------------------

set ring_x1  [expr {$xa - 3.0}]
set ring_x2  [expr {$m2_end + 3.5}]
set ring_y1  [expr {$yc - 10.0}]
set ring_y2  [expr {$yc + 10.0}]
set ring_mid [expr {($m1_end + $xb) / 2.0}]
foreach y [list $ring_y1 $ring_y2] {
    painted_tie [expr {$ring_x1 - 0.18}] [expr {$y - 0.18}] [expr {$ring_x2 + 0.18}] [expr {$y + 0.18}]
}
foreach x [list $ring_x1 $ring_mid $ring_x2] {
    painted_tie [expr {$x - 0.18}] [expr {$ring_y1 + 0.5}] [expr {$x + 0.18}] [expr {$ring_y2 - 0.5}]
}

# ring down to the vss plates of the decoupling
rect m1 [expr {$xa + 1.0}] [expr {$ring_y1 - 1.0}] [expr {$xa + 9.0}] [expr {$ring_y1 + 1.0}]
cut_stack 1 5 [expr {$xa + 1.1}] [expr {$ring_y1 - 0.9}] [expr {$xa + 8.9}] [expr {$ring_y1 + 0.9}]
rect m5 [expr {$xa + 1.0}] [expr {$decap_top - 1.0}] [expr {$xa + 9.0}] [expr {$ring_y1 + 0.9}]

# vss pin beside src
rect m1 [expr {$xa + 31.0}] [expr {$ring_y2 - 1.0}] [expr {$xa + 41.0}] [expr {$ring_y2 + 1.5}]
cut_stack 1 7 [expr {$xa + 31.1}] [expr {$ring_y2 - 0.9}] [expr {$xa + 40.9}] [expr {$ring_y2 + 1.4}]
rect m7 [expr {$xa + 31.0}] [expr {$ring_y2 - 1.0}] [expr {$xa + 41.0}] $top
pin vss m7 [expr {$xa + 31.0}] [expr {$top - 4.0}] [expr {$xa + 41.0}] $top

# -----------------------------------------------------------------------------
# g1: C1 bottom plates and M1 gates
# -----------------------------------------------------------------------------

rect m5 [expr {$c1_right - 0.8}] [expr {$yc - 1.0}] [expr {$xa - 4.0}] [expr {$yc + 1.0}]
cut_stack 3 5 [expr {$xa - 5.8}] [expr {$yc - 0.9}] [expr {$xa - 4.1}] [expr {$yc + 0.9}]
rect m3 [expr {$xa - 5.9}] [expr {$yc - 1.0}] [expr {$xa - 0.3}] [expr {$yc + 1.0}]


# -----------------------------------------------------------------------------
# src: bus up to the pin
# -----------------------------------------------------------------------------

cut_stack 4 5 [expr {$xa + 0.5}] [expr {$yc + 3.5}] [expr {$xa + 13.0}] [expr {$yc + 7.3}]
cut_stack 4 7 [expr {$xa + 13.0}] [expr {$yc + 3.5}] [expr {$xa + 27.0}] [expr {$yc + 7.3}]
rect m7 [expr {$xa + 13.0}] [expr {$yc + 3.5}] [expr {$xa + 27.0}] $top
pin src m7 [expr {$xa + 13.0}] [expr {$top - 5.0}] [expr {$xa + 27.0}] $top

# -----------------------------------------------------------------------------
# out: bus up to the pin, trim capacitor C4 and de-Q resistor R3
# -----------------------------------------------------------------------------

set out_x [expr {$xb + 11.2}]
cut_stack 4 7 $out_x [expr {$yc + 3.5}] [expr {$out_x + 14.0}] [expr {$yc + 7.3}]
rect m7 $out_x [expr {$yc + 3.5}] [expr {$out_x + 14.0}] $top
pin out m7 $out_x [expr {$top - 5.0}] [expr {$out_x + 14.0}] $top

set c4_x [expr {$ring_x2 + 3.2}]
device c4 cap_cmim $c4_x [expr {$yc - 2.0}] w 10 l 10 guard 0
rect m6 [expr {$out_x + 14.0}] [expr {$yc + 3.5}] [expr {$c4_x + 1.0}] [expr {$yc + 7.3}]

# C4 bottom plate to the ring
rect m1 [expr {$ring_x2 - 0.5}] [expr {$yc + 2.5}] [expr {$ring_x2 + 0.9}] [expr {$yc + 8.5}]
cut_stack 1 5 [expr {$ring_x2 - 0.4}] [expr {$yc + 2.6}] [expr {$ring_x2 + 0.8}] [expr {$yc + 8.4}]
rect m5 [expr {$ring_x2 - 0.4}] [expr {$yc + 2.6}] [expr {$c4_x + 0.5}] [expr {$yc + 8.4}]

set r3_x   [expr {$c4_x + 15.2 + 3.3}]
set r3_out [expr {$r3_x + 0.37}]
set r3_vdd [expr {$r3_x + 2.85}]
rotated r3 rppd $r3_x [expr {$yc - 0.7}] w 4 l 2.0 bar 0 guard 0
cut_stack 2 5 [expr {$r3_out - 0.1}] [expr {$yc - 0.3}] [expr {$r3_out + 0.1}] [expr {$yc + 3.3}]
rect m5 [expr {$r3_out - 2.47}] [expr {$yc - 0.3}] [expr {$r3_out + 0.1}] [expr {$yc + 3.3}]
cut_stack 5 6 [expr {$r3_out - 2.37}] [expr {$yc - 0.2}] [expr {$r3_out - 0.97}] [expr {$yc + 3.2}]
rect m6 [expr {$c4_x + 9.0}] [expr {$yc - 0.52}] [expr {$r3_out - 0.65}] [expr {$yc + 3.52}]
cut_stack 2 5 [expr {$r3_vdd - 0.1}] [expr {$yc - 0.3}] [expr {$r3_vdd + 0.1}] [expr {$yc + 3.3}]
rect m5 [expr {$r3_vdd - 0.1}] [expr {$yc - 0.5}] [expr {$r3_vdd + 5.5}] [expr {$yc + 3.5}]
cut_stack 5 7 [expr {$r3_vdd + 3.0}] [expr {$yc - 0.5}] [expr {$r3_vdd + 5.5}] [expr {$yc + 3.5}]

# -----------------------------------------------------------------------------
# vdd: strap from the pin down to the rail
# -----------------------------------------------------------------------------

set vdd_x [expr {$r3_vdd + 3.0}]
rect m7 $vdd_x $rail_y1 [expr {$vdd_x + 12.0}] $top
cut_stack 6 7 [expr {$vdd_x + 0.3}] [expr {$rail_y1 + 0.3}] [expr {$vdd_x + 11.7}] [expr {$rail_y2 - 0.3}]
pin vdd m7 $vdd_x [expr {$top - 5.0}] [expr {$vdd_x + 12.0}] $top

# -----------------------------------------------------------------------------
# g2: cascode gate filter C3 and feed R2
# -----------------------------------------------------------------------------

set c3      18.22
set c3_step [expr {$c3 + 1.8}]
set c3_x    [expr {$xb + 1.2}]
set c3_y    [expr {$block_y0 + 5.5}]
set c3_top  [expr {$c3_y + 0.3 + $c3_step + $c3 + 1.2}]
set g2_x    [expr {$c3_x + $c3_step + ($c3 + 1.2) / 2.0}]
set g2_y    [expr {$c3_top + 3.0}]
device c3 cap_cmim $c3_x $c3_y w $c3 l $c3 nx 2 ny 2 guard 0
join_columns $c3_x $c3_y $c3 2 2

# C3 bottom plates to the ring
rect m1 [expr {$c3_x + 5.0}] [expr {$ring_y1 - 1.0}] [expr {$c3_x + 15.0}] [expr {$ring_y1 + 1.0}]
cut_stack 1 5 [expr {$c3_x + 5.1}] [expr {$ring_y1 - 0.9}] [expr {$c3_x + 14.9}] [expr {$ring_y1 + 0.9}]
rect m5 [expr {$c3_x + 5.0}] [expr {$c3_top - 1.0}] [expr {$c3_x + 15.0}] [expr {$ring_y1 + 0.9}]

# gate rail, down beside the ring, over to C3 and R2
rect m3 [expr {$m2_end + 0.3}] [expr {$yc - 1.0}] [expr {$ring_x2 + 2.2}] [expr {$yc + 1.0}]
rect m3 [expr {$ring_x2 + 0.7}] [expr {$g2_y - 1.0}] [expr {$ring_x2 + 2.2}] [expr {$yc + 1.0}]
rect m3 [expr {$g2_x - 2.0}] [expr {$g2_y - 1.0}] [expr {$vdd_x + 6.5}] [expr {$g2_y + 1.0}]
rect m6 [expr {$g2_x - 2.0}] [expr {$c3_top - 1.05}] [expr {$g2_x + 2.0}] [expr {$g2_y + 1.2}]
cut_stack 3 6 [expr {$g2_x - 1.5}] [expr {$g2_y - 0.9}] [expr {$g2_x + 1.5}] [expr {$g2_y + 0.9}]

set r2_x   [expr {$vdd_x + 6.0}]
set r2_top [expr {$g2_y - 1.6}]
set r2_g2  [expr {$r2_top - 0.37}]
set r2_vdd [expr {$r2_top - 10.25}]
device r2 rppd [expr {$r2_x - 0.45}] [expr {$r2_top - 10.62}] w 0.5 l 9.4 bar 0 guard 0
cut_stack 2 3 [expr {$r2_x - 0.1}] [expr {$r2_g2 - 0.1}] [expr {$r2_x + 0.1}] [expr {$r2_g2 + 0.1}]
rect m3 [expr {$r2_x - 0.16}] [expr {$r2_g2 - 0.16}] [expr {$r2_x + 0.5}] $g2_y
cut_stack 2 5 [expr {$r2_x - 0.1}] [expr {$r2_vdd - 0.1}] [expr {$r2_x + 0.1}] [expr {$r2_vdd + 0.1}]
rect m5 [expr {$r2_x - 1.05}] [expr {$r2_vdd - 2.6}] [expr {$r2_x + 1.05}] [expr {$r2_vdd + 0.16}]
cut_stack 5 7 [expr {$r2_x - 1.05}] [expr {$r2_vdd - 2.6}] [expr {$r2_x + 1.05}] [expr {$r2_vdd - 0.6}]

gds write lna.gds
quit -noprompt
