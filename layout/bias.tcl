# =============================================================================
# bias.tcl              bias cell layout, drawn from the kit's generators
# =============================================================================

load bias
units microns
snap internal
drc off

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc microns {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [microns [expr {min($x1, $x2)}]] [microns [expr {min($y1, $y2)}]] \
        [microns [expr {max($x1, $x2)}]] [microns [expr {max($y1, $y2)}]]
    paint $layer
}

proc horizontal_wire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical_wire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# single cut where two crossing wires enclose it
proc cut {layer x y} {
    square $layer $x $y 0.2
}

# via stack with landing pads
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        square metal$level $x $y 0.38
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $y 0.2
    }
}

# kit device centred at (x, y)
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [microns [expr {$x - $width / 2.0}]] [microns [expr {$y - $height / 2.0}]]
    select clear
}

# The generator's gate via lands 0.1 um from the end of the drain's M2, so
# gates are contacted in metal1 only, at both ends.
proc mos {name type x y w l fingers args} {
    device $name $type $x $y w $w l $l nf $fingers viagate 0 doports 0 {*}$args
}

# x of diffusion contact i of a device centred at x
proc contact {x l fingers i} {
    return [expr {$x + ($i - $fingers / 2.0) * ($l + 0.38)}]
}

# The generator's gate pads on short devices are under the 0.09 um2 metal1
# minimum, so unused ones are lengthened away from the channel.
proc widen_pad {x y half direction} {
    if {$direction > 0} {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + 0.28}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.28}] [expr {$x + $half}] [expr {$y + 0.08}]
    }
}

proc bottom_pads {x y w l fingers} {
    set half [expr {$l < 0.3 ? 0.13 : $l / 2.0 - 0.02}]
    for {set k 0} {$k < $fingers} {incr k} {
        widen_pad [contact $x $l $fingers [expr {$k + 0.5}]] [expr {$y - $w / 2.0 - 0.22}] $half -1
    }
}

# gate pad to a track
proc gate_to_track {x gate track} {
    rect metal1 [expr {$x - 0.15}] $gate [expr {$x + 0.15}] $track
    stack $x $track 1 2
    cut via2 $x $track
}

# gate pad to a track, with the landing moved aside by offset so that it
# clears a drain strip running past the device centre to another track
proc gate_aside_to_track {x gate track offset} {
    rect metal1 [expr {$x - 0.15}] $gate [expr {$x + 0.15}] $track
    horizontal_wire metal1 $track [expr {min($x, $x + $offset)}] [expr {max($x, $x + $offset)}] 0.3
    stack [expr {$x + $offset}] $track 1 2
    cut via2 [expr {$x + $offset}] $track
}

# contact strip to a track beyond its end
proc strip_to_track {x from track} {
    if {$track > $from} {
        vertical_wire metal2 $x $from [expr {$track + 0.15}]
    } else {
        vertical_wire metal2 $x [expr {$track - 0.15}] $from
    }
    cut via2 $x $track
}

# top gate pads joined to contact strips of the same net
proc short_strips {y w strips pads} {
    set top [expr {$y + $w / 2.0 + 0.30}]
    set x1 1e9
    set x2 -1e9
    foreach x $strips {
        rect metal1 [expr {$x - 0.15}] [expr {$y + $w / 2.0 - 0.07}] [expr {$x + 0.15}] $top
        set x1 [expr {min($x1, $x - 0.15)}]
        set x2 [expr {max($x2, $x + 0.15)}]
    }
    foreach x $pads {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    rect metal1 $x1 [expr {$y + $w / 2.0 + 0.14}] $x2 $top
}

# substrate or well tie row
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact   psc
    } else {
        set diffusion nsd
        set contact   nsc
    }
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $contact   $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1     [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

proc track {y x1 x2} {
    horizontal_wire metal3 $y [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}]
}

proc trunk {x y1 y2 {width 0.2}} {
    vertical_wire metal4 $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] $width
}

# Interdigitated PMOS mirror of 16 fingers, two a unit, with a dummy on each
# side: sources on the even contacts to the vdd track, unit drains to their
# tracks, the gate strip to the diode's drains at the contacts in strips.
proc pmos_mirror {name xc l drains strips pads} {
    global y_pmos pmos_track
    mos $name          sg13_lv_pmos $xc $y_pmos 4 $l 16 conn_gates 1
    mos ${name}_left   sg13_lv_pmos [contact $xc $l 16 -0.5] $y_pmos 4 $l 1
    mos ${name}_right  sg13_lv_pmos [contact $xc $l 16 16.5] $y_pmos 4 $l 1

    for {set i 0} {$i <= 16} {incr i 2} {
        cut via2 [contact $xc $l 16 $i] $pmos_track(vdd)
    }
    for {set unit 0} {$unit < 8} {incr unit} {
        set net [lindex $drains $unit]
        cut via2 [contact $xc $l 16 [expr {2 * $unit + 1}]] $pmos_track($net)
    }

    # gate strip to the diode's drains
    foreach i $strips {
        set xd [contact $xc $l 16 $i]
        rect metal1 [expr {$xd - 0.15}] [expr {$y_pmos + 2.115}] [expr {$xd + 0.15}] [expr {$y_pmos + 2.325}]
        vertical_wire metal2 $xd [expr {$y_pmos + 1.9}] [expr {$y_pmos + 2.37}]
        cut via1 $xd [expr {$y_pmos + 2.22}]
    }

    # dummies on vdd
    foreach {i finger} {-1 -0.5 17 16.5} {
        set outer [contact $xc $l 16 $i]
        short_strips $y_pmos 4 $outer [contact $xc $l 16 $finger]
        if {$pads} {
            bottom_pads [contact $xc $l 16 $finger] $y_pmos 4 $l 1
        }
        cut via2 $outer $pmos_track(vdd)
    }
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# row centres
set y_nmos      7.0
set y_pmos      19.0
set y_startup   18.0
set y_r2        12.8

# tie rows
set ptap_low    1.0
set ptap_high   13.3
set ntap_low    15.3
set ntap_high   22.3

# M3 tracks over the NMOS row
array set nmos_track [list \
    na      [expr {$y_nmos + 2.8}] \
    pa      [expr {$y_nmos + 1.5}] \
    nr      [expr {$y_nmos + 1.0}] \
    vbias   [expr {$y_nmos + 0.5}] \
    vbuf    [expr {$y_nmos + 0.0}] \
    vss     [expr {$y_nmos - 1.5}] \
    st      [expr {$y_nmos - 2.8}] \
    enb     [expr {$y_nmos - 2.2}] \
    en      [expr {$y_nmos - 3.5}] \
    nx      [expr {$y_nmos + 4.8}] \
    pb      [expr {$y_nmos + 2.0}] \
    st2     [expr {$y_nmos + 1.0}] \
    vdet    [expr {$y_nmos + 0.0}] \
    nb      [expr {$y_nmos - 4.8}]]

# M3 tracks over the PMOS row
array set pmos_track [list \
    na      [expr {$y_pmos + 1.5}] \
    pa      [expr {$y_pmos + 1.0}] \
    vbias   [expr {$y_pmos + 0.5}] \
    vbuf    [expr {$y_pmos + 0.0}] \
    st      [expr {$y_pmos - 0.5}] \
    vss     [expr {$y_pmos - 1.0}] \
    vdd     [expr {$y_pmos - 1.5}] \
    nb      [expr {$y_pmos + 1.5}] \
    pb      [expr {$y_pmos + 1.0}] \
    vdet    [expr {$y_pmos + 0.5}] \
    st2     [expr {$y_pmos - 0.5}] \
    enb     [expr {$y_pmos + 2.0}] \
    en      [expr {$y_pmos + 2.6}]]

# M4 trunks: constant-gm side, detector side, capacitor feeds
array set trunk_x {
    vss         1.0
    vdd         2.0
    vbias       2.8
    vbuf        3.4
    na          4.0
    pa          4.6
    st          5.2
    vss_right   40.0
    vdd_right   41.0
    vdet        41.8
    nb          42.4
    pb          43.0
    st2         43.6
    vbuf_cap    47.0
    vdet_cap    91.5
    enb         37.8
    en          38.4
}

# device centres
array set x {
    diodes          8.0
    m3              13.6
    m6              18.6
    m7              20.2
    r1              23.5
    gm_mirror       15.5
    m5              31.0
    m20             52.0
    m17             61.0
    m14             64.0
    m15             67.0
    m18             70.0
    r2              96.0
    detector_mirror 58.0
    m16             79.0
    m22             28.5
    m24             30.5
    m25             32.5
    m26             34.5
    m27             36.5
    m23             37.4
    m21             38.8
    m28             72.2
    m29             74.0
    m30             76.0
    m31             78.0
}
set x(m4_left)  [expr {$x(m3) - 2.2}]
set x(m4_right) [expr {$x(m3) + 2.2}]

# capacitor feed height and bottom plate edge
set y_feed      23.3
set y_plate     24.5

# -----------------------------------------------------------------------------
# Constant-gm PMOS mirror: M1, M2, M8, M10
# -----------------------------------------------------------------------------

# Drains M1 M2 M8 M10 M10 M8 M2 M1, two fingers each, sources on even contacts
# (the short L = 0.5 um dummies need widened bottom gate pads)
pmos_mirror gm_mirror $x(gm_mirror) 0.5 {na pa vbias vbuf vbuf vbias pa na} {3 13} 1

# -----------------------------------------------------------------------------
# Detector PMOS mirror: M12, M13, M19
# -----------------------------------------------------------------------------

# Drains M19 M12 M13 M19 M19 M13 M12 M19, two fingers each
pmos_mirror detector_mirror $x(detector_mirror) 1 {vdet nb pb vdet vdet pb nb vdet} {5 11} 0

# -----------------------------------------------------------------------------
# Start-up loads: M5, M16
# -----------------------------------------------------------------------------

# The generator runs the gate contact along the whole 10 um gate, which
# comes within 0.15 um of the contact pads on a 0.15 um wide device.
# polycov 60 keeps it to the middle of the gate.
foreach {name drain} {m5 st m16 st2} {
    set xc $x($name)
    mos $name sg13_lv_pmos $xc $y_startup 0.15 10 1 polycov 60

    # contact pads up to the metal1 minimum area
    foreach side {-1 1} {
        set xs [expr {$xc + $side * 5.22}]
        rect metal1 [expr {$xs - 0.15}] [expr {$y_startup - 0.2}] [expr {$xs + 0.15}] [expr {$y_startup + 0.2}]
    }

    # source to vdd, drain to its start-up node
    set xs [expr {$xc - 5.22}]
    vertical_wire metal2 $xs [expr {$pmos_track(vdd) - 0.15}] [expr {$y_startup + 0.2}] 0.3
    cut via2 $xs $pmos_track(vdd)
    set xs [expr {$xc + 5.22}]
    vertical_wire metal2 $xs [expr {$y_startup - 0.2}] [expr {$pmos_track($drain) + 0.15}] 0.3
    cut via2 $xs $pmos_track($drain)

    # gate to enb, so the pull-up is off while en is low
    rect metal1 [expr {$xc - 0.15}] [expr {$y_startup + 0.225}] [expr {$xc + 0.15}] [expr {$y_startup + 0.745}]
    cut via1 $xc [expr {$y_startup + 0.6}]
    vertical_wire metal2 $xc [expr {$y_startup + 0.45}] [expr {$pmos_track(enb) + 0.15}] 0.3
    cut via2 $xc $pmos_track(enb)
}

# -----------------------------------------------------------------------------
# Amplifier and buffer diodes: M9, M11
# -----------------------------------------------------------------------------

set xc $x(diodes)
mos diodes       sg13_lv_nmos $xc $y_nmos 4 0.13 2
mos diodes_left  sg13_lv_nmos [contact $xc 0.13 2 -0.5] $y_nmos 4 0.13 1
mos diodes_right sg13_lv_nmos [contact $xc 0.13 2 2.5] $y_nmos 4 0.13 1
bottom_pads $xc $y_nmos 4 0.13 4

# gate to drain, with the dummy beside it on the same net
foreach {drain outer gate dummy net} {0 -1 0.5 -0.5 vbias 2 3 1.5 2.5 vbuf} {
    set xd [contact $xc 0.13 2 $drain]
    set xo [contact $xc 0.13 2 $outer]
    short_strips $y_nmos 4 [list $xd $xo] [list [contact $xc 0.13 2 $gate] [contact $xc 0.13 2 $dummy]]
    cut via2 $xd $nmos_track($net)
    cut via2 $xo $nmos_track($net)
}
cut via2 $xc $nmos_track(vss)

# -----------------------------------------------------------------------------
# Constant-gm NMOS pair: M3, M4
# -----------------------------------------------------------------------------

# M4 is split in two halves either side of M3, common centroid.  M3 and M4
# share no net, so each sits in its own diffusion ending in dummies.
mos m4_left        sg13_lv_nmos $x(m4_left) $y_nmos 4 0.13 2
mos m4_right       sg13_lv_nmos $x(m4_right) $y_nmos 4 0.13 2
mos m4_left_dummy  sg13_lv_nmos [contact $x(m4_left) 0.13 2 -0.5] $y_nmos 4 0.13 1
mos m4_right_dummy sg13_lv_nmos [contact $x(m4_right) 0.13 2 2.5] $y_nmos 4 0.13 1
mos m3             sg13_lv_nmos $x(m3) $y_nmos 4 0.13 1
mos m3_left        sg13_lv_nmos [contact $x(m3) 0.13 1 -0.5] $y_nmos 4 0.13 1
mos m3_right       sg13_lv_nmos [contact $x(m3) 0.13 1 1.5] $y_nmos 4 0.13 1
bottom_pads [expr {$x(m4_left) - 0.255}] $y_nmos 4 0.13 3
bottom_pads [expr {$x(m4_right) + 0.255}] $y_nmos 4 0.13 3
bottom_pads $x(m3) $y_nmos 4 0.13 3

# M4 gates to na, drains to pa, sources to nr
foreach xc [list $x(m4_left) $x(m4_right)] {
    rect metal1 [expr {$xc - 0.385}] [expr {$y_nmos + 2.14}] [expr {$xc + 0.385}] [expr {$y_nmos + 2.30}]
    gate_to_track $xc [expr {$y_nmos + 2.14}] $nmos_track(na)
    cut via2 $xc $nmos_track(pa)
    cut via2 [contact $xc 0.13 2 0] $nmos_track(nr)
    cut via2 [contact $xc 0.13 2 2] $nmos_track(nr)
}

# M4 dummies on nr
foreach {outer pad} [list \
        [contact $x(m4_left) 0.13 2 -1] [contact $x(m4_left) 0.13 2 -0.5] \
        [contact $x(m4_right) 0.13 2 3] [contact $x(m4_right) 0.13 2 2.5]] {
    short_strips $y_nmos 4 $outer $pad
    cut via2 $outer $nmos_track(nr)
}

# M3 diode, right dummy on na, left dummy on vss
set xc $x(m3)
short_strips $y_nmos 4 [list [contact $xc 0.13 1 1] [contact $xc 0.13 1 2]] \
    [list $xc [contact $xc 0.13 1 1.5]]
short_strips $y_nmos 4 [contact $xc 0.13 1 -1] [contact $xc 0.13 1 -0.5]
gate_to_track $xc [expr {$y_nmos + 2.14}] $nmos_track(na)
cut via2 [contact $xc 0.13 1 0] $nmos_track(vss)
cut via2 [contact $xc 0.13 1 -1] $nmos_track(vss)

# -----------------------------------------------------------------------------
# Start-up switches: M6, M7
# -----------------------------------------------------------------------------

set xc $x(m6)
mos m6 sg13_lv_nmos $xc $y_nmos 4 0.13 1
bottom_pads $xc $y_nmos 4 0.13 1
gate_to_track $xc [expr {$y_nmos + 2.14}] $nmos_track(na)
cut via2 [contact $xc 0.13 1 0] $nmos_track(vss)
strip_to_track [contact $xc 0.13 1 1] [expr {$y_nmos - 1.9}] $nmos_track(st)

set xc $x(m7)
mos m7 sg13_lv_nmos $xc $y_nmos 1 0.13 1
widen_pad $xc [expr {$y_nmos + 0.72}] 0.13 1
gate_to_track $xc [expr {$y_nmos - 0.64}] $nmos_track(st)
strip_to_track [contact $xc 0.13 1 0] [expr {$y_nmos + 0.4}] $nmos_track(na)
strip_to_track [contact $xc 0.13 1 1] [expr {$y_nmos + 0.4}] $nmos_track(pa)

# -----------------------------------------------------------------------------
# R1 with a dummy strip either side
# -----------------------------------------------------------------------------

set xc $x(r1)
set r1_end [expr {3.5 + 0.24}]
device r1 rppd $xc $y_nmos w 1 l 7 nx 3 bar 0 guard 0 doports 0

# top of the middle strip to nr
strip_to_track $xc [expr {$y_nmos + $r1_end}] $nmos_track(nr)

# bottom ends to the substrate tie
foreach offset {-1.48 0 1.48} {
    vertical_wire metal1 [expr {$xc + $offset}] $ptap_low [expr {$y_nmos - $r1_end}] 0.3
}
horizontal_wire metal1 [expr {$y_nmos - $r1_end}] [expr {$xc - 1.96}] [expr {$xc + 1.96}] 0.29

# dummy tops down to their bottoms
foreach offset {-1.48 1.48} {
    vertical_wire metal2 [expr {$xc + $offset}] [expr {$y_nmos - $r1_end}] [expr {$y_nmos + $r1_end}] 0.36
}

# -----------------------------------------------------------------------------
# Detector diode M20 with dummies
# -----------------------------------------------------------------------------

set xc $x(m20)
mos m20       sg13_lv_nmos $xc $y_nmos 4 4 1
mos m20_left  sg13_lv_nmos [contact $xc 4 1 -0.5] $y_nmos 4 4 1
mos m20_right sg13_lv_nmos [contact $xc 4 1 1.5] $y_nmos 4 4 1

# gate to drain and left dummy on vdet, right dummy on vss
set xd [contact $xc 4 1 0]
short_strips $y_nmos 4 [list $xd [contact $xc 4 1 -1]] [list $xc [contact $xc 4 1 -0.5]]
short_strips $y_nmos 4 [contact $xc 4 1 2] [contact $xc 4 1 1.5]
cut via2 $xd $nmos_track(vdet)
cut via2 [contact $xc 4 1 -1] $nmos_track(vdet)
cut via2 [contact $xc 4 1 1] $nmos_track(vss)
cut via2 [contact $xc 4 1 2] $nmos_track(vss)

# -----------------------------------------------------------------------------
# Detector loop: M14, M15, M17, M18
# -----------------------------------------------------------------------------

set xc $x(m17)
mos m17 sg13_lv_nmos $xc $y_nmos 4 1 1
gate_to_track $xc [expr {$y_nmos + 2.14}] $nmos_track(nx)
cut via2 [contact $xc 1 1 0] $nmos_track(vss)
cut via2 [contact $xc 1 1 1] $nmos_track(st2)

set xc $x(m14)
mos m14 sg13_lv_nmos $xc $y_nmos 8 1 1
gate_to_track $xc [expr {$y_nmos + 4.14}] $nmos_track(nx)
cut via2 [contact $xc 1 1 0] $nmos_track(vss)
strip_to_track [contact $xc 1 1 1] [expr {$y_nmos - 3.9}] $nmos_track(nb)

set xc $x(m15)
mos m15 sg13_lv_nmos $xc $y_nmos 8 1 1
gate_to_track $xc [expr {$y_nmos - 4.14}] $nmos_track(nb)
strip_to_track [contact $xc 1 1 0] [expr {$y_nmos + 3.9}] $nmos_track(nx)
cut via2 [contact $xc 1 1 1] $nmos_track(pb)

set xc $x(m18)
mos m18 sg13_lv_nmos $xc $y_nmos 0.5 0.5 1
bottom_pads $xc $y_nmos 0.5 0.5 1
widen_pad $xc [expr {$y_nmos + 0.47}] 0.23 1
strip_to_track [contact $xc 0.5 1 0] [expr {$y_nmos - 0.15}] $nmos_track(nb)
strip_to_track [contact $xc 0.5 1 1] [expr {$y_nmos + 0.15}] $nmos_track(pb)

# gate via straight on the pad, between the two M2 strips
rect metal1 [expr {$xc - 0.15}] [expr {$y_nmos + 0.365}] [expr {$xc + 0.15}] [expr {$y_nmos + 0.575}]
cut via1 $xc [expr {$y_nmos + 0.47}]
strip_to_track $xc [expr {$y_nmos + 0.32}] $nmos_track(st2)

# -----------------------------------------------------------------------------
# R2: six 20 um segments in series, a dummy strip either side
# -----------------------------------------------------------------------------

# Magic extracts the generator's folded rppd as one device with both ends
# on the same net, so R2 is drawn as straight segments linked in metal1.
# Each segment adds two contact heads, 1.1% on R2 in all.
set r2_end [expr {10.0 + 0.24}]
device r2 rppd $x(r2) $y_r2 w 0.5 l 20 nx 8 bar 0 guard 0 doports 0

proc r2_strip {k} {
    return [expr {$::x(r2) + ($k - 3.5) * 0.98}]
}

# nx in at the bottom of strip 1, links alternating top and bottom
set r2_top    [expr {$y_r2 + $r2_end}]
set r2_bottom [expr {$y_r2 - $r2_end}]
for {set k 1} {$k < 6} {incr k} {
    set y [expr {$k % 2 ? $r2_top : $r2_bottom}]
    horizontal_wire metal1 $y [expr {[r2_strip $k] - 0.23}] [expr {[r2_strip [expr {$k + 1}]] + 0.23}] 0.29
}
strip_to_track [r2_strip 1] $r2_bottom $nmos_track(nx)

# strip 6 and both dummies to the substrate tie
foreach k {0 6 7} {
    vertical_wire metal1 [r2_strip $k] $ptap_low $r2_bottom 0.3
}
foreach k {0 7} {
    vertical_wire metal2 [r2_strip $k] $r2_bottom $r2_top 0.36
}

# via pads up to the metal2 minimum area
for {set k 2} {$k < 7} {incr k} {
    foreach y [list $r2_bottom $r2_top] {
        vertical_wire metal2 [r2_strip $k] [expr {$y - 0.25}] [expr {$y + 0.25}] 0.36
    }
}
vertical_wire metal2 [r2_strip 1] [expr {$r2_top - 0.25}] [expr {$r2_top + 0.25}] 0.36

# -----------------------------------------------------------------------------
# Power-down: inverter M21, M22 and switches M23 to M31
# -----------------------------------------------------------------------------

# NMOS: source to vss, drain to its net, gate from the bottom pad to enb (en
# for the inverter), landing left of the source strip
foreach {name drain gate} {m22 enb en m24 na enb m25 st enb m26 vbias enb m27 vbuf enb \
                           m29 nb enb m30 st2 enb m31 vdet enb} {
    set xc $x($name)
    mos $name sg13_lv_nmos $xc $y_nmos 1 0.13 1
    widen_pad $xc [expr {$y_nmos + 0.72}] 0.13 1
    gate_aside_to_track $xc [expr {$y_nmos - 0.64}] $nmos_track($gate) -0.7
    strip_to_track [contact $xc 0.13 1 0] [expr {$y_nmos - 0.4}] $nmos_track(vss)
    set xd [contact $xc 0.13 1 1]
    if {$nmos_track($drain) > $y_nmos + 0.4} {
        strip_to_track $xd [expr {$y_nmos + 0.4}] $nmos_track($drain)
    } elseif {$nmos_track($drain) < $y_nmos - 0.4} {
        strip_to_track $xd [expr {$y_nmos - 0.4}] $nmos_track($drain)
    } else {
        cut via2 $xd $nmos_track($drain)
    }
}

# PMOS: source to vdd, drain to its net, gate from the top pad to en
foreach {name drain} {m21 enb m23 pa m28 pb} {
    set xc $x($name)
    mos $name sg13_lv_pmos $xc $y_pmos 1 0.13 1
    widen_pad $xc [expr {$y_pmos - 0.72}] 0.13 -1
    gate_to_track $xc [expr {$y_pmos + 0.64}] $pmos_track(en)
    strip_to_track [contact $xc 0.13 1 0] [expr {$y_pmos - 0.4}] $pmos_track(vdd)
    strip_to_track [contact $xc 0.13 1 1] [expr {$y_pmos + 0.4}] $pmos_track($drain)
}

# -----------------------------------------------------------------------------
# Substrate and well ties
# -----------------------------------------------------------------------------

tap p 0.6 99.6 $ptap_low
tap p 0.6 88.8 $ptap_high
rect nwell 1.4 14.4 86.0 23.2
tap n 1.8 85.5 $ntap_low
tap n 1.8 85.5 $ntap_high

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

# NMOS row, constant-gm side
track $nmos_track(na)    $trunk_x(na)    [contact $x(m7) 0.13 1 0]
track $nmos_track(pa)    $trunk_x(pa)    [contact $x(m7) 0.13 1 1]
track $nmos_track(nr)    [contact $x(m4_left) 0.13 2 -1] $x(r1)
track $nmos_track(vbias) $trunk_x(vbias) [contact $x(diodes) 0.13 2 0]
track $nmos_track(vbuf)  $trunk_x(vbuf)  [contact $x(diodes) 0.13 2 3]
track $nmos_track(st)    $trunk_x(st)    $x(m7)

# NMOS row, detector side
track $nmos_track(nx)    $x(m17)         [r2_strip 1]
track $nmos_track(pb)    $trunk_x(pb)    [contact $x(m18) 0.5 1 1]
track $nmos_track(st2)   $trunk_x(st2)   $x(m18)
track $nmos_track(vdet)  $trunk_x(vdet)  [contact $x(m20) 4 1 0]
track $nmos_track(nb)    $trunk_x(nb)    [contact $x(m18) 0.5 1 0]

# PMOS row
track $pmos_track(na)    $trunk_x(na)    [contact $x(gm_mirror) 0.5 16 15]
track $pmos_track(pa)    $trunk_x(pa)    [contact $x(gm_mirror) 0.5 16 13]
track $pmos_track(vbias) $trunk_x(vbias) [contact $x(gm_mirror) 0.5 16 11]
track $pmos_track(vbuf)  $trunk_x(vbuf)  $trunk_x(vbuf_cap)
track $pmos_track(st)    $trunk_x(st)    [expr {$x(m5) + 5.22}]
track $pmos_track(nb)    $trunk_x(nb)    [contact $x(detector_mirror) 1 16 13]
track $pmos_track(pb)    $trunk_x(pb)    [contact $x(detector_mirror) 1 16 11]
track $pmos_track(vdet)  $trunk_x(vdet)  $trunk_x(vdet_cap)
track $pmos_track(st2)   $trunk_x(st2)   [expr {$x(m16) + 5.22}]

# power-down switches
track $nmos_track(na)    [contact $x(m7) 0.13 1 0]  [contact $x(m24) 0.13 1 1]
track $nmos_track(st)    $x(m7)                     [contact $x(m25) 0.13 1 1]
track $nmos_track(vbias) [contact $x(diodes) 0.13 2 0] [contact $x(m26) 0.13 1 1]
track $nmos_track(vbuf)  [contact $x(diodes) 0.13 2 3] [contact $x(m27) 0.13 1 1]
track $nmos_track(nb)    [contact $x(m18) 0.5 1 0]  [contact $x(m29) 0.13 1 1]
track $nmos_track(st2)   $x(m18)                    [contact $x(m30) 0.13 1 1]
track $nmos_track(vdet)  [contact $x(m20) 4 1 0]    [contact $x(m31) 0.13 1 1]
track $nmos_track(enb)   [expr {$x(m22) - 0.7}]     [expr {$x(m31) - 0.7}]
track $nmos_track(en)    [expr {$x(m22) - 0.7}]     $trunk_x(en)
track $pmos_track(pa)    [contact $x(gm_mirror) 0.5 16 13] [contact $x(m23) 0.13 1 1]
track $pmos_track(pb)    [contact $x(detector_mirror) 1 16 11] [contact $x(m28) 0.13 1 1]
track $pmos_track(enb)   $x(m5)                     $x(m16)
track $pmos_track(en)    $x(m23)                    $x(m28)

# supplies across the cell
track $nmos_track(vss)   0.7 88.8
track $pmos_track(vss)   0.7 88.8
track $pmos_track(vdd)   0.7 88.8

# -----------------------------------------------------------------------------
# Trunks
# -----------------------------------------------------------------------------

foreach net {na pa st vbuf vdet nb pb st2} {
    trunk $trunk_x($net) $nmos_track($net) $pmos_track($net)
    cut via3 $trunk_x($net) $nmos_track($net)
    cut via3 $trunk_x($net) $pmos_track($net)
}
trunk $trunk_x(vbias) $nmos_track(vbias) $y_feed
cut via3 $trunk_x(vbias) $nmos_track(vbias)
cut via3 $trunk_x(vbias) $pmos_track(vbias)
foreach {net track} {vbuf_cap vbuf vdet_cap vdet} {
    trunk $trunk_x($net) $pmos_track($track) $y_feed
    cut via3 $trunk_x($net) $pmos_track($track)
}

# en and enb between the rows
foreach net {en enb} {
    trunk $trunk_x($net) $nmos_track($net) $pmos_track($net)
    cut via3 $trunk_x($net) $nmos_track($net)
    cut via3 $trunk_x($net) $pmos_track($net)
}

# vss from both tie rows to the tracks and the bottom plates
foreach net {vss vss_right} {
    set xc $trunk_x($net)
    trunk $xc $ptap_low [expr {$y_plate + 0.3}] 0.6
    stack $xc $ptap_low 1 4
    stack $xc $ptap_high 1 4
    cut via3 $xc $nmos_track(vss)
    cut via3 $xc $pmos_track(vss)
    cut via4 $xc [expr {$y_plate + 0.3}]
}

# vdd from both well tie rows to the track
foreach net {vdd vdd_right} {
    set xc $trunk_x($net)
    trunk $xc $ntap_low $ntap_high 0.6
    stack $xc $ntap_low 1 4
    stack $xc $ntap_high 1 4
    cut via3 $xc $pmos_track(vdd)
}

# -----------------------------------------------------------------------------
# Decoupling capacitors
# -----------------------------------------------------------------------------

# The kit's generator draws at most 30 um squares, so C1 and C2 are each
# four 20 um squares.  All bottom plates are merged into one vss plate.
set y_row1 [expr {$y_plate + 10.6}]
set y_row2 [expr {$y_row1 + 21.8}]

foreach {name columns} {c1 {11.0 32.8} c2 {55.6 77.4}} {
    set index 0
    foreach y [list $y_row1 $y_row2] {
        foreach xc $columns {
            device ${name}_$index cap_cmim $xc $y w 20 l 20 guard 0 doports 0
            incr index
        }
    }

    # top plates joined in a ring
    set left  [lindex $columns 0]
    set right [lindex $columns 1]
    foreach y [list $y_row1 $y_row2] {
        rect metal6 [expr {$left + 9.7}] [expr {$y - 1.0}] [expr {$right - 9.7}] [expr {$y + 1.0}]
    }
    foreach xc $columns {
        rect metal6 [expr {$xc - 1.0}] [expr {$y_row1 + 9.7}] [expr {$xc + 1.0}] [expr {$y_row2 - 9.7}]
    }
}
device c3 cap_cmim 100.2 $y_row1 w 20 l 20 guard 0 doports 0

rect metal5 0.4 $y_plate 110.8 [expr {$y_row1 + 10.6}]
rect metal5 0.4 $y_plate 88.0  [expr {$y_row2 + 10.6}]

# feeds: M4, Via4, M5 pad, TopVia1, TopMetal1 up to the top plate
foreach net {vbias vbuf_cap vdet_cap} {
    set xc $trunk_x($net)
    cut via4 $xc $y_feed
    square via5 $xc $y_feed 0.62
    rect metal6 [expr {$xc - 0.82}] [expr {$y_feed - 0.82}] [expr {$xc + 0.82}] [expr {$y_plate + 1.0}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc pin {name x y index} {
    box [microns $x] [microns $y] [microns $x] [microns $y]
    label $name c metal4
    port make $index
}

pin vbias $trunk_x(vbias) 12.0 1
pin vbuf  $trunk_x(vbuf)  12.0 2
pin vdet  $trunk_x(vdet)  12.0 3
pin en    $trunk_x(en)    12.0 4
pin vdd   $trunk_x(vdd)   19.0 5
pin vss   $trunk_x(vss)   10.0 6

select top cell
gds write bias.gds
quit -noprompt
