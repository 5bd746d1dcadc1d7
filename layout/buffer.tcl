# =============================================================================
# buffer.tcl            output source follower and its current sink
# =============================================================================

cellname rename (UNNAMED) buffer
load buffer
units microns
snap internal

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------

# Stripe positions follow the generator's finger pitch, l + 2 x 0.19 um, with
# the first source/drain stripe 0.49 um in from the gate ring's west edge.
set finger_pitch  0.51
set stripe_first  0.49
set stripe_half   0.10
set stripe_low    0.40
set stripe_high   4.34
set device_half   2.37
set ring_width    0.16

set block_east   23.00
set device_x      3.00
set tap_x         2.00

set tie_west      1.00
set tie_east     21.50
set tie_width     0.36
set tie_bottom    0.50
set tie_top      15.40

set vss_bottom    0.00
set vss_top       2.00
set sink_y        2.60
set out_bottom    7.90
set out_top       9.90
set follower_y   10.50
set vdd_bottom   15.80
set vdd_top      17.80

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias cover only the outer fifth of each stripe, drains at the top and
# sources at the bottom, so that metal2 never runs beside the other terminal.
# Full-length metal2 stripes doubled the wiring capacitance on out.
proc place_nmos {name fingers x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name w 4 l 0.13 nf $fingers \
        guard 0 gate_ring 1 conn_gates 1 viagate 0 doports 0 \
        viadrn -20 viasrc +20
}

# even stripes are drains, odd ones sources
proc strap_stripes {device_y fingers first y_bus} {
    global device_x finger_pitch stripe_first stripe_half stripe_low stripe_high
    for {set stripe $first} {$stripe <= $fingers} {incr stripe 2} {
        set x [expr {$device_x + $stripe_first + $stripe * $finger_pitch}]
        if {$y_bus > $device_y} {
            set y1 [expr {$device_y + $stripe_high - 0.10}]
            set y2 [expr {$y_bus + 0.10}]
        } else {
            set y1 [expr {$y_bus - 0.10}]
            set y2 [expr {$device_y + $stripe_low + 0.10}]
        }
        rect metal2 [expr {$x - $stripe_half}] $y1 [expr {$x + $stripe_half}] $y2
    }
}

# The tap stays under 1 um tall. A taller one makes the gate ring a wide
# line, which then needs 0.22 um to the first stripe (M1.e) and has 0.18.
proc gate_feed {device_y} {
    global device_x device_half ring_width tap_x
    set y [expr {$device_y + $device_half}]
    rect metal1 $tap_x [expr {$y - 0.45}] [expr {$device_x + $ring_width}] [expr {$y + 0.45}]
    rect via1   [expr {$tap_x + 0.10}] [expr {$y - 0.35}] [expr {$tap_x + 0.70}] [expr {$y + 0.35}]
    rect metal2 0.00 [expr {$y - 0.45}] [expr {$tap_x + 0.80}] [expr {$y + 0.45}]
    return $y
}

proc generated_tie {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc port_label {name x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal2
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

place_nmos sink     32 $device_x $sink_y
place_nmos follower 24 $device_x $follower_y

# -----------------------------------------------------------------------------
# Substrate ties
# -----------------------------------------------------------------------------

generated_tie $tie_west $tie_bottom [expr {$tie_east + $tie_width}] 0.86
generated_tie $tie_west $tie_bottom [expr {$tie_west + $tie_width}] $tie_top
generated_tie $tie_east $tie_bottom [expr {$tie_east + $tie_width}] $tie_top

# -----------------------------------------------------------------------------
# Supply and output buses
# -----------------------------------------------------------------------------

rect metal2 0.00 $vss_bottom $block_east $vss_top
rect metal1 0.00 0.20 $block_east 1.80
rect via1   0.20 1.10 [expr {$block_east - 0.20}] 1.60

rect metal2 0.00 $vdd_bottom $block_east $vdd_top
rect metal2 $device_x $out_bottom $block_east $out_top

# -----------------------------------------------------------------------------
# Sources and drains
# -----------------------------------------------------------------------------

strap_stripes $sink_y     32 1 $vss_top
strap_stripes $sink_y     32 0 $out_bottom
strap_stripes $follower_y 24 1 $out_top
strap_stripes $follower_y 24 0 $vdd_bottom

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

set in_y [gate_feed $follower_y]
set vb_y [gate_feed $sink_y]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

port_label in   0.00 [expr {$in_y - 0.45}] 0.50 [expr {$in_y + 0.45}]
port_label vb   0.00 [expr {$vb_y - 0.45}] 0.50 [expr {$vb_y + 0.45}]
port_label out  [expr {$block_east - 1.00}] $out_bottom $block_east $out_top
port_label vdd  0.00 $vdd_bottom 1.00 $vdd_top
port_label vss  0.00 $vss_bottom 1.00 $vss_top

# -----------------------------------------------------------------------------
# Magic's own rule count, then the GDS
# -----------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "magic drc errors: [drc list count total]"

gds write buffer.gds
quit -noprompt
