set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir sar_comp.tcl]
source [file join $layout_dir sar_rstbr.tcl]

drc off
units microns

set track_pitch 1.0
set track_width 0.5
set stub_width 0.5

# rc copies on vp, the same devices as the branch's rc pair, one pair held on and one held off
# Both ends of every copy lie on vp. The off pair copies only the idle rc switch's junctions and
# gate overlap, and with its far end on vcm it leaked vp toward vcm during a full-scale trial.
#   name   model          w  l     nf  gate
set core_vp_devices {
    monn   nfet_01v8_lvt  4  0.35  2   avdd
    monp   pfet_01v8_lvt  8  0.35  4   avss
    moffn  nfet_01v8_lvt  4  0.35  2   avss
    moffp  pfet_01v8_lvt  8  0.35  4   avdd
}

proc via {layer x y} {
    sar_rstbr_rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [sar_rstbr_snap $x1]um [sar_rstbr_snap $y1]um [sar_rstbr_snap $x2]um [sar_rstbr_snap $y2]um
    label $name c $layer
    port make
}

proc cell_size {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    return [list [lindex $bbox 2] [lindex $bbox 3]]
}

# a pin of a placed instance in the core's coordinates; a mirrored instance flips about its own bbox
proc pin {cell x0 y0 width mirrored name} {
    lassign $::pin($cell,$name) layer x1 y1 x2 y2
    if {$mirrored} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    return [list $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}

proc middle_x {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}

# blocks
sar_comp_draw
sar_rstbr_draw
lassign [cell_size sar_comp] comp_width comp_height
lassign [cell_size sar_rstbr] branch_width branch_height

# floorplan
# vn of the comparator lies on x = 0 and branch B is branch A mirrored about that axis. The branches
# sit above the comparator, clear of its vp entry, with the branch control tracks between them.
set tracks_top {vin vr4 vcm rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b}
set tracks_bottom {azi azs latch dout ibias}
set comp_x [sar_rstbr_snap [expr {-[middle_x $::pin(sar_comp,vn)]}]]
set vp_x [expr {$comp_x + [middle_x $::pin(sar_comp,vp)]}]
set vcm_x [expr {$comp_x + [middle_x $::pin(sar_comp,vcm)]}]
set half [sar_rstbr_snap [expr {-$vp_x + 2.85}]]
set a_x [expr {-$half - $branch_width}]
set b_x $half
set channel_y [expr {$comp_height + 1.5}]
set branch_y [sar_rstbr_snap [expr {$channel_y + [llength $tracks_top] * $track_pitch + 1.0}]]
set left [expr {$a_x - 1.0}]
set right [expr {$b_x + $branch_width + 1.0}]

load sar_core
drc off
box ${comp_x}um 0um ${comp_x}um 0um
getcell sar_comp
identify xcomp
box ${a_x}um ${branch_y}um ${a_x}um ${branch_y}um
getcell sar_rstbr
identify xbra
box ${b_x}um ${branch_y}um ${b_x}um ${branch_y}um
getcell sar_rstbr
identify xbrb
sideways
select clear

proc comp_pin {name} {
    return [pin sar_comp $::comp_x 0 $::comp_width 0 $name]
}
proc a_pin {name} {
    return [pin sar_rstbr $::a_x $::branch_y $::branch_width 0 $name]
}
proc b_pin {name} {
    return [pin sar_rstbr $::b_x $::branch_y $::branch_width 1 $name]
}

# switch row between the branches, on the branches' own rails
set avss_rail [a_pin avss]
set avdd_rail [a_pin avdd]
set outer_y [expr {([lindex [a_pin vn] 2] + [lindex [a_pin vn] 4]) / 2.0}]
set plate_y [expr {$outer_y + 0.7}]
set diff_top [expr {$outer_y - 0.45}]
sar_rstbr_rail -$half $half [lindex $avss_rail 2] [lindex $avss_rail 4] psubdiff psubdiffcont
sar_rstbr_rect nwell [expr {-$half - 0.3}] [expr {[lindex $avdd_rail 2] - 0.3}] [expr {$half + 0.3}] \
    [expr {[lindex $avdd_rail 4] + 0.3}]
sar_rstbr_rail -$half $half [lindex $avdd_rail 2] [lindex $avdd_rail 4] nsubdiff nsubdiffcont
port_label avss metal1 -2.0 [lindex $avss_rail 2] 2.0 [lindex $avss_rail 4]
port_label avdd metal1 -2.0 [lindex $avdd_rail 2] 2.0 [lindex $avdd_rail 4]

# rc copies on vp, placed against the vp entry
set x [expr {$vp_x + 1.5}]
foreach {name model w l nf gate} $core_vp_devices {
    set generated [sar_rstbr_generate $name $model $w $l $nf sar_core]
    lassign [sar_rstbr_switch $generated $name $x $diff_top $w $l $nf $outer_y $plate_y \
        [expr {[lindex $avdd_rail 2] + 0.3}]] x1 x2 strips gate_x pad_y1 pad_y2
    set device($name) [list $x1 $x2 $strips]
    set x [expr {$x2 + 1.6}]

    # gate to its rail, up to avdd on met3 over the bars
    if {$gate eq "avss"} {
        sar_rstbr_rect metal1 [expr {$gate_x - 0.16}] [lindex $avss_rail 4] [expr {$gate_x + 0.16}] $pad_y2
    } else {
        set rail_y [expr {([lindex $avdd_rail 2] + [lindex $avdd_rail 4]) / 2.0}]
        set via_y [expr {$pad_y1 - 0.07}]
        sar_rstbr_rect metal1 [expr {$gate_x - 0.16}] [expr {$via_y - 0.16}] [expr {$gate_x + 0.16}] $pad_y2
        sar_rstbr_via1 $gate_x $via_y
        sar_rstbr_via2 $gate_x $via_y
        sar_rstbr_rect metal3 [expr {$gate_x - 0.165}] $via_y [expr {$gate_x + 0.165}] $rail_y
        sar_rstbr_via2 $gate_x $rail_y
        sar_rstbr_via1 $gate_x $rail_y
    }
}
set vp_bar_x2 [expr {[lindex [lindex $device(moffp) 2] end] + 0.2}]
sar_rstbr_rect metal2 $vp_x [expr {$plate_y - 0.15}] $vp_bar_x2 [expr {$plate_y + 0.15}]
foreach {nfet pfet} {monn monp moffn moffp} {
    lassign $device($nfet) n1 n2 nstrips
    lassign $device($pfet) p1 p2 pstrips
    sar_rstbr_rect metal2 [expr {[lindex $nstrips 1] - 0.2}] [expr {$outer_y - 0.15}] \
        [expr {[lindex $pstrips end-1] + 0.2}] [expr {$outer_y + 0.15}]
    sar_rstbr_rect metal2 [expr {$n2 + 0.35}] [expr {$outer_y - 0.15}] [expr {$n2 + 0.65}] [expr {$plate_y + 0.15}]
}
if {$x > -1.5} {
    error "sar_core: the rc copies reach the vn axis"
}

# vp and vn entries, met2 from the comparator to the same height
set entry_top [expr {$plate_y + 0.35}]
sar_rstbr_rect m2 [expr {$vp_x - 0.25}] $comp_height [expr {$vp_x + 0.25}] $entry_top
sar_rstbr_rect m2 -0.25 $comp_height 0.25 $entry_top
port_label vp m2 [expr {$vp_x - 0.25}] [expr {$entry_top - 0.5}] [expr {$vp_x + 0.25}] $entry_top
port_label vn m2 -0.25 [expr {$entry_top - 0.5}] 0.25 $entry_top

# vn across to both branches on met4, a via stack outside each branch's edge
proc vn_stack {x y} {
    via via2 $x $y
    via via3 $x $y
    sar_rstbr_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set stack_a [expr {[lindex [a_pin vn] 3] + 0.6}]
set stack_b [expr {[lindex [b_pin vn] 1] - 0.6}]
sar_rstbr_rect m2 [lindex [a_pin vn] 3] [expr {$outer_y - 0.15}] [expr {$stack_a + 0.25}] [expr {$outer_y + 0.15}]
sar_rstbr_rect m2 [expr {$stack_b - 0.25}] [expr {$outer_y - 0.15}] [lindex [b_pin vn] 1] [expr {$outer_y + 0.15}]
vn_stack $stack_a $outer_y
vn_stack $stack_b $outer_y
vn_stack 0 $outer_y
sar_rstbr_rect m4 [expr {$stack_a - 0.3}] [expr {$outer_y - 0.3}] [expr {$stack_b + 0.3}] [expr {$outer_y + 0.3}]

# comparator supplies, out past its right edge and up to the switch row rails
set strap_x [expr {$comp_x + $comp_width + 2.0}]
foreach net {avss avdd} offset {0.0 3.0} {
    lassign [comp_pin $net] layer x1 y1 x2 y2
    set x [expr {$strap_x + $offset}]
    set rail [a_pin $net]
    sar_rstbr_rect m1 $x2 $y1 [expr {$x + 0.75}] $y2
    sar_rstbr_rect m1 [expr {$x - 0.75}] [lindex $rail 2] [expr {$x + 0.75}] [lindex $rail 4]
    sar_rstbr_rect m2 [expr {$x - 0.75}] $y1 [expr {$x + 0.75}] [lindex $rail 4]
    for {set y [expr {$y1 + 0.3}]} {$y + 0.3 <= $y2} {set y [expr {$y + 0.6}]} {
        via via1 $x $y
    }
    for {set y [expr {[lindex $rail 2] + 0.3}]} {$y + 0.3 <= [lindex $rail 4]} {set y [expr {$y + 0.6}]} {
        via via1 $x $y
    }
}
if {$strap_x + 3.75 > $b_x - 1.0} {
    error "sar_core: the supply straps reach branch B"
}

# control tracks, met3, with met2 stubs from the pins
proc tracks {names y0 step x1 x2} {
    set index 0
    foreach net $names {
        set y [expr {$y0 + $index * $step}]
        dict set ::track_y $net $y
        sar_rstbr_rect m3 $x1 [expr {$y - $::track_width / 2}] $x2 [expr {$y + $::track_width / 2}]
        port_label $net m3 $x1 [expr {$y - $::track_width / 2}] [expr {$x1 + 1.0}] [expr {$y + $::track_width / 2}]
        incr index
    }
}
tracks $tracks_top $channel_y $track_pitch $left $right
tracks $tracks_bottom -1.5 -$track_pitch $left [expr {$comp_x + $comp_width + 1.0}]

proc drop {x y_pin net} {
    set y [dict get $::track_y $net]
    sar_rstbr_rect m2 [expr {$x - $::stub_width / 2}] [expr {min($y, $y_pin) - 0.25}] \
        [expr {$x + $::stub_width / 2}] [expr {max($y, $y_pin) + 0.25}]
    via via2 $x $y
}
foreach net {vin vr4 vcm} {
    drop [middle_x [a_pin $net]] $branch_y $net
    drop [middle_x [b_pin $net]] $branch_y $net
}
foreach switch {rs rh rz rc} {
    foreach suffix {"" _b} {
        drop [middle_x [a_pin $switch$suffix]] $branch_y ${switch}a$suffix
        drop [middle_x [b_pin $switch$suffix]] $branch_y ${switch}b$suffix
    }
}
foreach net $tracks_bottom {
    drop [middle_x [comp_pin $net]] 0 $net
}
drop $vcm_x $comp_height vcm

save sar_core
writeall force
gds write [file join $layout_dir .. build gds sar_core.gds]
puts "sar_core: [expr {$right - $left}] um wide, comparator $comp_width x $comp_height um, branch $branch_width x $branch_height um"
quit -noprompt
