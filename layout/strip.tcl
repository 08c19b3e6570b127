# column strip shared by every leaf cell
# Every leaf is exactly strip(width) wide with its lower left corner at the origin. The rails run
# the whole height at both edges, so neighbouring columns share them and stacked leaves join them.
array set strip {
    width     20.0
    rail      1.0
    keep_out  1.3
    edge_gap  0.7
}

# rails: avss on metal1 and avdd on metal2, each over x 0 to 1 and 19 to 20
set strip_rails {avss metal1 avdd metal2}

# Vertical lines where two stacked leaves meet, as name and x centre.
# Plate lines, vin and the sampling gates cross on metal2, 0.3 um wide.
set strip_plate_width 0.3
set strip_plate_tracks {
    b7 2.0  b6 2.6  b5 3.2  b4 3.8  b3 4.4  b2 5.0  b1 5.6  b0 6.2  bd 6.8
    vin 7.4  sg 8.0  sg_b 8.6
}

# The branch gate pairs and the comparator lines pass the bank in one channel on metal1,
# 0.23 um wide at a 0.46 um pitch, under the bank's driven bottom plates.
# azi's edge is the sampling instant, so it runs between azs and latch, which are still then. Beside
# rcb_b it kicked the serving branch's rc gate and through it vn.
set strip_channel_width 0.23
set strip_channel_tracks {}
set strip_channel_nets {
    rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b
    azs azi latch dout
}
for {set index 0} {$index < [llength $strip_channel_nets]} {incr index} {
    lappend strip_channel_tracks [lindex $strip_channel_nets $index] [expr {9.6 + 0.46 * $index}]
}

# vp leaves the bank upward on metal4, centred on the strip's axis
set strip_vp {metal4 10.0 1.0}

# the reference taps cross sar_drv horizontally on metal3, from edge to edge
set strip_global_width 0.8
set strip_global_nets {vr0 vr1 vr2 vr3 vr4}

proc strip_track_x {tracks name} {
    return [dict get $tracks $name]
}

# Drawing on the kit's 5 nm grid, shared by the leaves' scripts.
proc strip_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc strip_rect {layer x1 y1 x2 y2} {
    box values [strip_snap $x1] [strip_snap $y1] [strip_snap $x2] [strip_snap $y2]
    paint $layer
}

proc strip_centred {layer x y half_x half_y} {
    strip_rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Contacts at Magic's drawn size as half widths, the metal grown on the side Magic asks for.
proc strip_via {kind x y} {
    set shapes [dict get {
        mcon {mcon 0.085 0.085}
        via1 {metal1 0.13 0.16  metal2 0.16 0.13  via1 0.13 0.13}
        via2 {metal2 0.14 0.185  metal3 0.165 0.165  via2 0.14 0.14}
        via3 {metal3 0.19 0.16  metal4 0.165 0.165  via3 0.16 0.16}
        via4 {metal5 0.71 0.71  via4 0.59 0.59}
    } $kind]
    foreach {layer half_x half_y} $shapes {
        strip_centred $layer $x $y $half_x $half_y
    }
}

# A port label, numbered by the name's place in the cell's port list.
proc strip_pin {ports name layer x1 y1 x2 y2} {
    box values [strip_snap $x1] [strip_snap $y1] [strip_snap $x2] [strip_snap $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}
