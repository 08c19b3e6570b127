proc sar_comp_devices {} {
    # name   model          w     l     drain   gate     source
    # (a cap gives its top plate as drain and its bottom plate as source)
    return {
        azi1n   nfet_01v8      1     0.15  azi_b   azi      avss
        azi1p   pfet_01v8      2     0.15  azi_b   azi      avdd
        azi2n   nfet_01v8      1     0.15  azi_t   azi_b    avss
        azi2p   pfet_01v8      2     0.15  azi_t   azi_b    avdd
        azi3n   nfet_01v8      0.5   0.15  azi_d   azi_t    avss
        azi3p   pfet_01v8      1     0.15  azi_d   azi_t    avdd
        azs1n   nfet_01v8      0.5   0.15  azs_b   azs      avss
        azs1p   pfet_01v8      1     0.15  azs_b   azs      avdd
        azs2n   nfet_01v8      0.5   0.15  azs_t   azs_b    avss
        azs2p   pfet_01v8      1     0.15  azs_t   azs_b    avdd
        lat1n   nfet_01v8      0.5   0.15  latch_b latch    avss
        lat1p   pfet_01v8      1     0.15  latch_b latch    avdd
        lat2n   nfet_01v8      1     0.15  latch_t latch_b  avss
        lat2p   pfet_01v8      2     0.15  latch_t latch_b  avdd
        lat3n   nfet_01v8      2     0.15  clk_b   latch_t  avss
        lat3p   pfet_01v8      4     0.15  clk_b   latch_t  avdd

        aipn    nfet_01v8_lvt  12    0.15  vp      azi_t    vcm
        aipp    pfet_01v8_lvt  12    0.35  vp      azi_b    vcm
        aipdn   nfet_01v8_lvt  5.75  0.15  vp      azi_d    vp
        aipdp   pfet_01v8_lvt  6     0.35  vp      azi_t    vp
        ainn    nfet_01v8_lvt  12    0.15  vn      azi_t    vcm
        ainp    pfet_01v8_lvt  12    0.35  vn      azi_b    vcm
        aindn   nfet_01v8_lvt  10    0.15  vn      azi_d    vn
        aindp   pfet_01v8_lvt  6     0.35  vn      azi_t    vn

        bias    nfet_01v8      2     1     ibias   ibias    avss
        t1a     nfet_01v8      2     1     tail1   ibias    avss
        t1b     nfet_01v8      2     1     tail1   ibias    avss
        t1c     nfet_01v8      2     1     tail1   ibias    avss
        t1d     nfet_01v8      2     1     tail1   ibias    avss
        t1e     nfet_01v8      2     1     tail1   ibias    avss
        t1f     nfet_01v8      2     1     tail1   ibias    avss
        t2a     nfet_01v8      2     1     tail2   ibias    avss
        t2b     nfet_01v8      2     1     tail2   ibias    avss
        t2c     nfet_01v8      2     1     tail2   ibias    avss

        p1a     nfet_01v8_lvt  6     0.3   o1n     vp       tail1
        p1b     nfet_01v8_lvt  6     0.3   o1p     vn       tail1
        l1a     pfet_01v8_lvt  1     0.5   o1n     o1n      avdd
        l1b     pfet_01v8_lvt  1     0.5   o1p     o1p      avdd
        dca     nfet_01v8      0.5   0.5   o1p     o1p      o1n
        dcb     nfet_01v8      0.5   0.5   o1n     o1n      o1p
        cbw1    cap_mim_m3_1   7     7     o1p     -        o1n

        csp     cap_mim_m3_1   10    10    i2p     -        o1p
        csn     cap_mim_m3_1   10    10    i2n     -        o1n
        kpn     nfet_01v8_lvt  1     0.15  i2p     azs_t    vcm
        kpp     pfet_01v8_lvt  2     0.35  i2p     azs_b    vcm
        knn     nfet_01v8_lvt  1     0.15  i2n     azs_t    vcm
        knp     pfet_01v8_lvt  2     0.35  i2n     azs_b    vcm

        p2a     nfet_01v8_lvt  3     0.3   o2n     i2p      tail2
        p2b     nfet_01v8_lvt  3     0.3   o2p     i2n      tail2
        l2a     pfet_01v8_lvt  1     1     o2n     o2n      avdd
        l2b     pfet_01v8_lvt  1     1     o2p     o2p      avdd
        cbw     cap_mim_m3_1   5     5     o2p     -        o2n

        sat     pfet_01v8      4     0.15  ts      clk_b    avdd
        sia     pfet_01v8_lvt  4     0.35  da      o2p      ts
        sib     pfet_01v8_lvt  4     0.35  db      o2n      ts
        spa     pfet_01v8      2     0.15  outa    outb     da
        spb     pfet_01v8      2     0.15  outb    outa     db
        sna     nfet_01v8      1     0.15  outa    outb     avss
        snb     nfet_01v8      1     0.15  outb    outa     avss
        sra     nfet_01v8      0.5   0.15  outa    clk_b    avss
        srb     nfet_01v8      0.5   0.15  outb    clk_b    avss
        src     nfet_01v8      0.5   0.15  da      clk_b    avss
        srd     nfet_01v8      0.5   0.15  db      clk_b    avss

        iana    nfet_01v8      0.5   0.15  ia      outa     avss
        iapa    pfet_01v8      1     0.15  ia      outa     avdd
        ianb    nfet_01v8      0.5   0.15  ib      outb     avss
        iapb    pfet_01v8      1     0.15  ib      outb     avdd

        qna     nfet_01v8      1     0.15  q       ib       qm
        qnb     nfet_01v8      1     0.15  qm      qb       avss
        qpa     pfet_01v8      0.5   0.15  q       ib       avdd
        qpb     pfet_01v8      0.5   0.15  q       qb       avdd
        bna     nfet_01v8      1.5   0.15  qb      ia       bm1
        bnb     nfet_01v8      1.5   0.15  bm1     q        bm2
        bnc     nfet_01v8      1.5   0.15  bm2     azi_b    avss
        bpa     pfet_01v8      0.5   0.15  qb      ia       avdd
        bpb     pfet_01v8      0.5   0.15  qb      q        avdd
        bpc     pfet_01v8      0.5   0.15  qb      azi_b    avdd

        don     nfet_01v8      1     0.15  dout    qb       avss
        dop     pfet_01v8      2     0.15  dout    qb       avdd
    }
}

# left-half device and its mirror image
proc sar_comp_mirror {} {
    return {
        aipp ainp  aipdp aindp  knp kpp  l1a l1b
        aipn ainn  aipdn aindn  knn kpn  p1a p1b  dcb dca
        t1a t1d  t1b t1e  t1c t1f  csn csp
        p2b p2a  t2a t2c  l2b l2a
        sia sib  spa spb  iapa iapb
        sna snb  sra srb  src srd  iana ianb
    }
}

# Stack from the top edge down. A row gives its centre devices from left to right and
# its left half from the axis outwards, each with the side its gates leave on. A channel
# gives the tracks for connections from above, then those for connections from below.
# Two nets on one track lie left and right of the axis, and a mirrored pair listed again
# in the opposite order changes tracks at the axis.
proc sar_comp_floorplan {} {
    return {
        rail    avdd
        channel c0 {} {azi_b azi_t azs_b}
        row     a  pfet {} {knp up l1a up aipdp up aipp up}
        channel c1 {{vp vn} vcm {i2n i2p} {o1n o1p}} {{vp vn} vcm {i2n i2p}}
        row     b  nfet {} {p1a up dcb up knn down aipdn down aipn down}
        channel c2 {azi_t azi_d azs_t {o1n o1p} {o1p o1n} tail1} {}
        row     t  nfet {bias up} {t1a down t1b down t1c down}
        channel c3 {ibias} {}
        band
        channel c4 {} {{i2n i2p} ibias}
        row     p2 nfet {t2b up} {p2b up t2a up}
        channel c5 {tail2 {o2p o2n}} {{outa outb} {outb outa} clk_b}
        row     l1 pfet {sat up} {sia up spa up l2b down iapa up}
        channel c6 {ts {da db} {outa outb} {ia ib}} {{outa outb} {ia ib}}
        row     l2 nfet {} {sna down sra down src down iana down}
        channel c7 {{outa outb} {outb outa} clk_b} {clk_b {azi_b azs_b} {azi_t azs_t} {azi_d dout} {q latch_b} {qb latch_t}}
        row     d1 pfet {azi1p down azi2p down azi3p down bpa down bpb down bpc down qpb down
                         qpa down dop down lat1p down lat2p down lat3p down azs1p down azs2p down} {}
        channel c8 {} {{azi azs} {azi_t latch} {azi_b latch_b} latch_t {q azs_b} qb {ia ib}}
        row     d2 nfet {azi1n up azi2n up azi3n up bna up bnb up bnc up qnb up
                         qna up don up lat1n up lat2n up lat3n up azs1n up azs2n up} {}
        channel c9 {{azi_b azs_b} {azi_t azs_t} {azi_d ibias} {bm1 q} {bm2 latch_b} {qm latch_t}
                    {dout clk_b} qb} {}
        rail    avss
    }
}

# band caps, with the channels of their top and bottom plates
proc sar_comp_band {} {
    return {
        cbw1 {c2}     {c2}
        cbw  {c5}     {c5}
        csn  {c1 c4}  {c2}
        csp  {c1 c4}  {c2}
    }
}

# met4 trunks, outside the core or beside a device
proc sar_comp_trunks {} {
    return {
        azi_b left   azs_b right  azi_t left   azs_t right  azi_d left   ibias right
        o1n {west l1a 0.5}  o1p {east l1b 0.5}
        outa {west iapa 1.6}  ia {west iapa 2.4}
        outb {east iapb 1.6}  ib {east iapb 2.4}
        q {east qnb 0.5}  qb {east bnc 0.5}  dout {east don 0.5}
        latch_b {east lat1n 0.5}  latch_t {east lat2n 0.5}  clk_b {east lat3n 0.5}
    }
}

# Trunks of single nets that pass the mirrored pairs get a twin on the other side of the
# axis, so that both halves of a pair see the same met4.
proc sar_comp_twinned {} {
    return {azi_b azs_b azi_t azs_t azi_d ibias clk_b}
}

# pins in port order
proc sar_comp_pins {} {
    return {
        vp    top    {west {aipp aipn} 0.7}  c1
        vn    top    {east {ainp ainn} 0.7}  c1
        vcm   top    axis                    c1
        azi   bottom {west azi1n 0.5}        c8
        azs   bottom {west azs1n 0.5}        c8
        latch bottom {west lat1n 0.5}        c8
        dout  bottom {west don 0.5}          c9
        ibias bottom {east azs2n 0.7}        c9
        avdd  rail   {}                      {}
        avss  rail   {}                      {}
    }
}

proc sar_comp_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# The cell is laid out about its axis and below its top edge, and every box is shifted
# by the offset that puts its bounding box at the origin.
proc sar_comp_box {x0 y0 x1 y1} {
    global sar_comp
    set left [sar_comp_grid [expr {min($x0, $x1) + $sar_comp(dx)}]]
    set bottom [sar_comp_grid [expr {min($y0, $y1) + $sar_comp(dy)}]]
    set right [sar_comp_grid [expr {max($x0, $x1) + $sar_comp(dx)}]]
    set top [sar_comp_grid [expr {max($y0, $y1) + $sar_comp(dy)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    return [list $left $bottom $right $top]
}

proc sar_comp_paint {layer x0 y0 x1 y1} {
    sar_comp_box $x0 $y0 $x1 $y1
    paint $layer
}

proc sar_comp_move {dx dy} {
    global sar_comp
    set dx [sar_comp_grid [expr {$dx + $sar_comp(dx)}]]
    set dy [sar_comp_grid [expr {$dy + $sar_comp(dy)}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# metals before the cut
proc sar_comp_via {kind x y} {
    set shapes [dict get {
        via1 {m1 0.13 0.16  m2 0.13 0.16  via1 0.13 0.13}
        via2 {m2 0.14 0.185  m3 0.165 0.165  via2 0.14 0.14}
        via3 {m3 0.19 0.16  m4 0.165 0.165  via3 0.16 0.16}
    } $kind]
    foreach {layer half_x half_y} $shapes {
        sar_comp_paint $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# Fingers are at most 3 um wide, and half a finger must fall on the 5 nm grid.
# The azi pfets and their dummies take 6 um fingers. A low-Vt pfet finger under about 4 um lies
# in the kit's narrow bin, which leaks four times as much per um at ff and 85 C, and the off azi
# pfet on vp must not discharge it during a full-scale trial.
proc sar_comp_finger_limit {name} {
    return [expr {$name in {aipp ainp aipdp aindp} ? 6.0 : 3.0}]
}

proc sar_comp_fingers {name} {
    global sar_comp
    set width [lindex $sar_comp(device,$name) 1]
    set count [expr {int(ceil($width / [sar_comp_finger_limit $name] - 1e-9))}]
    while {abs($width * 100.0 / $count - round($width * 100.0 / $count)) > 1e-6} {
        incr count
    }
    return $count
}

# MIM painted as the generator draws it, because the generator raises w and l to 2 um
proc sar_comp_mim {width length} {
    set cell [format "sar_comp_mim_%gx%g" $width $length]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set inset [expr {min(0.4, ($width - 0.6) / 2.0, ($length - 0.6) / 2.0)}]
    load $cell
    foreach {layer x0 y0 x1 y1} [list \
            m3 0 0 [expr {$width + 1.86}] [expr {$length + 0.4}] \
            capm 0.2 0.2 [expr {$width + 0.2}] [expr {$length + 0.2}] \
            m4 0.395 0.395 [expr {$width + 0.005}] [expr {$length + 0.005}] \
            mimcc [expr {0.2 + $inset}] [expr {0.2 + $inset}] \
                [expr {$width + 0.2 - $inset}] [expr {$length + 0.2 - $inset}] \
            m4 [expr {$width + 1.36}] 0.06 [expr {$width + 1.84}] [expr {$length + 0.34}] \
            via3 [expr {$width + 1.36}] 0.06 [expr {$width + 1.84}] [expr {$length + 0.34}]] {
        box values $x0 $y0 $x1 $y1
        paint $layer
    }
    select top cell
    select clear
    load sar_comp
    return $cell
}

# kit device at the origin, returning its size
proc sar_comp_generate {name} {
    global sar_comp
    lassign $sar_comp(device,$name) model width length
    select clear
    box 0um 0um 0um 0um
    if {$model eq "cap_mim_m3_1"} {
        set cell [sar_comp_mim $width $length]
        box 0um 0um 0um 0um
        getcell $cell
        identify $name
    } else {
        set fingers [sar_comp_fingers $name]
        magic::gencell sky130::sky130_fd_pr__$model $name \
            w [expr {double($width) / $fingers}] l $length nf $fingers guard 0
    }
    lassign [select bbox] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# beside the outermost of some devices
proc sar_comp_beside {where} {
    global sar_comp
    lassign $where direction names offset
    set edges {}
    foreach name $names {
        lassign $sar_comp(column,$name) x0 x1
        lappend edges [expr {$direction eq "west" ? $x0 - $offset : $x1 + $offset}]
    }
    set edges [lsort -real $edges]
    return [sar_comp_grid [lindex $edges [expr {$direction eq "west" ? 0 : "end"}]]]
}

# Every vertical met2 and met4 run is kept, so that runs of different nets that come
# too close stop the script instead of shorting.
proc sar_comp_run {layer net x y0 y1 half} {
    global sar_comp
    sar_comp_paint $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    set margin [expr {$layer eq "m2" ? 0.2 : 0.17}]
    set half [expr {max($half, $layer eq "m2" ? 0.14 : 0.165)}]
    lappend sar_comp(runs,$layer) [list $x [expr {min($y0, $y1) - $margin}] \
        [expr {max($y0, $y1) + $margin}] $net $half]
}

proc sar_comp_check {} {
    global sar_comp
    set clashes {}
    foreach layer {m2 m4} space {0.14 0.3} {
        set runs [lsort -real -index 0 $sar_comp(runs,$layer)]
        for {set i 0} {$i < [llength $runs]} {incr i} {
            lassign [lindex $runs $i] x low high net half
            for {set j [expr {$i + 1}]} {$j < [llength $runs]} {incr j} {
                lassign [lindex $runs $j] other_x other_low other_high other_net other_half
                if {$other_x - $x >= 2.0} break
                if {$other_x - $x < $half + $other_half + $space - 0.001 && $net ne $other_net &&
                    $other_low < $high + $space && $low < $other_high + $space} {
                    lappend clashes "$layer $net/$other_net at x $x $other_x"
                }
            }
        }
    }
    if {$clashes ne ""} {
        error "sar_comp: runs too close: [join [lrange $clashes 0 11] {; }]"
    }
}

# level of a track at x, which differs between the halves where a pair changes tracks
proc sar_comp_level {channel net side x} {
    global sar_comp
    lassign $sar_comp(track,$channel,$net,$side) left right
    return [expr {$x < 0 ? $left : $right}]
}

# a connection takes the track on its own side of the channel where there is one
proc sar_comp_track {channel net side x} {
    global sar_comp
    foreach key [list $side [expr {$side eq "above" ? "below" : "above"}]] {
        if {[info exists sar_comp(track,$channel,$net,$key)]} {
            return [list $key [sar_comp_level $channel $net $key $x]]
        }
    }
    error "sar_comp: no track for $net in $channel"
}

# MOS device and its vias
proc sar_comp_mos {name x y sign gate_side row} {
    global sar_comp
    lassign $sar_comp(device,$name) model width length drain gate source
    set fingers [sar_comp_fingers $name]
    set half [expr {double($width) / $fingers / 2.0}]
    set up [expr {$gate_side eq "up" ? 1 : -1}]
    set gate_channel $sar_comp(row,$row,[expr {$up > 0 ? "above" : "below"}])
    set stripe_channel $sar_comp(row,$row,[expr {$up > 0 ? "below" : "above"}])
    set strip $sar_comp(strip,$row,[expr {$up > 0 ? "bottom" : "top"}])

    # The generator stretches the finger pitch of short gates and alternates their
    # contacts between top and bottom.
    set interleaved [expr {$fingers > 1 && $length < 0.26}]
    set effective [expr {($fingers > 1 && $length < 0.185) ? 0.0925 : $length / 2.0}]
    set pitch [expr {2.0 * (ceil($effective * 200.0 - 1e-6) / 200.0 + 0.145)}]

    lassign [sar_comp_generate $name] size_x size_y
    sar_comp_move [expr {$x - $size_x / 2.0}] [expr {$y - $size_y / 2.0}]
    if {$sign < 0} {sideways}

    # The generator's gate pads are under the met1 minimum area, so every pad is
    # lengthened away from the channel.
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        set offset [expr {($k - ($fingers - 1) / 2.0) * $pitch}]
        foreach side {1 -1} {
            if {$interleaved && ($k % 2 == 1) != ($side > 0)} continue
            if {$side == $up} {lappend gates $offset}
            set pad [expr {$x + $sign * $offset}]
            sar_comp_paint m1 [expr {$pad - 0.145}] [expr {$y + $side * ($half + 0.16)}] \
                [expr {$pad + 0.145}] [expr {$y + $side * ($half + 0.48)}]
        }
    }

    # poly bar across the fingers
    if {$fingers > 1} {
        set reach [expr {($fingers - 1) / 2.0 * $pitch + 0.165}]
        sar_comp_paint poly [expr {$x - $reach}] [expr {$y + $up * ($half + 0.11)}] \
            [expr {$x + $reach}] [expr {$y + $up * ($half + 0.44)}]
    }

    # diode strap from the drain stripe to the gate pad
    if {$drain eq $gate} {
        set stripe [expr {$x - $sign * $pitch / 2.0}]
        sar_comp_paint m1 [expr {$stripe - 0.115}] [expr {$y + $up * ($half - 0.1)}] \
            [expr {$stripe + 0.115}] [expr {$y + $up * ($half + 0.39)}]
        sar_comp_paint m1 $stripe [expr {$y + $up * ($half + 0.16)}] \
            $x [expr {$y + $up * ($half + 0.39)}]
    } else {
        foreach offset $gates {
            set pad [expr {$x + $sign * $offset}]
            set level [expr {$y + $up * ($half + 0.32)}]
            sar_comp_via via1 $pad $level
            lappend sar_comp(stubs) [list $gate_channel $gate $pad $level]
        }
    }

    # stripes, drain first
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        set stripe [expr {$x + $sign * ($k - $fingers / 2.0) * $pitch}]
        set level [expr {$y - $up * ($half - 0.16)}]
        sar_comp_via via1 $stripe $level
        if {$net eq "avdd" || $net eq "avss"} {
            sar_comp_run m2 $net $stripe $level $strip 0.13
            sar_comp_via via1 $stripe $strip
        } else {
            lappend sar_comp(stubs) [list $stripe_channel $net $stripe $level]
        }
    }
}

# tap strip out to a spine
proc sar_comp_strip {type y x0 x1 reaches} {
    set tap [expr {$type eq "nfet" ? "psd" : "nsd"}]
    set contact [expr {$type eq "nfet" ? "psc" : "nsc"}]
    sar_comp_paint $tap [expr {$x0 - 0.2}] [expr {$y - 0.085}] [expr {$x1 + 0.2}] [expr {$y + 0.085}]
    sar_comp_paint $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    sar_comp_paint li [expr {$x0 - 0.1}] [expr {$y - 0.085}] [expr {$x1 + 0.1}] [expr {$y + 0.085}]
    sar_comp_paint m1 [expr {min($x0, [tcl::mathfunc::min {*}$reaches]) - 0.2}] [expr {$y - 0.25}] \
        [expr {max($x1, [tcl::mathfunc::max {*}$reaches]) + 0.2}] [expr {$y + 0.25}]
    sar_comp_paint mcon [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
}

# a vertical run's landings on the tracks of its net above and below a channel
proc sar_comp_land {channel net x via} {
    global sar_comp
    set levels {}
    foreach side {above below} {
        if {[info exists sar_comp(track,$channel,$net,$side)]} {
            set level [sar_comp_level $channel $net $side $x]
            lappend levels $level
            sar_comp_via $via $x $level
            lappend sar_comp(span,$channel,$net,$side) $x
        }
    }
    return $levels
}

proc sar_comp_draw {} {
    global sar_comp pin
    array unset sar_comp
    set sar_comp(dx) 0.0
    set sar_comp(dy) 0.0
    units microns
    set pitch 0.7
    set crossing 0.45

    # The bandwidth caps stand further apart than their rule needs, because the bottom plate
    # of one faces both plates of the other.
    set stack 2.8

    foreach {name model width length drain gate source} [sar_comp_devices] {
        set sar_comp(device,$name) [list $model $width $length $drain $gate $source]
    }
    foreach {left right} [sar_comp_mirror] {
        set sar_comp(partner,$left) $right
    }

    # net pairs, from the mirrored devices
    foreach {left right} [sar_comp_mirror] {
        foreach left_net [lrange $sar_comp(device,$left) 3 5] right_net [lrange $sar_comp(device,$right) 3 5] {
            if {$left_net eq $right_net} continue
            foreach {net other} [list $left_net $right_net $right_net $left_net] {
                if {[info exists sar_comp(pair,$net)] && $sar_comp(pair,$net) ne $other} {
                    error "sar_comp: $net mirrors both $sar_comp(pair,$net) and $other"
                }
                set sar_comp(pair,$net) $other
            }
        }
    }

    # fresh cell, ignoring any on disk
    if {[cellname list exists sar_comp] ne "0"} {
        load sar_comp_scratch
        cellname delete sar_comp -noprompt
    }
    cellname create sar_comp
    load sar_comp
    if {[cellname list exists sar_comp_scratch] ne "0"} {
        cellname delete sar_comp_scratch -noprompt
    }

    # device sizes
    foreach key [array names sar_comp device,*] {
        set name [string range $key 7 end]
        set sar_comp(size,$name) [sar_comp_generate $name]
        delete
    }

    # vertical stack
    set plan [sar_comp_floorplan]
    set y 0.0
    set previous {}
    set index 0
    while {$index < [llength $plan]} {
        switch [lindex $plan $index] {
            rail {
                set sar_comp(rail,[lindex $plan [expr {$index + 1}]]) [list [expr {$y - 1.0}] $y]
                set y [expr {$y - 1.4}]
                incr index 2
            }
            channel {
                lassign [lrange $plan [expr {$index + 1}] [expr {$index + 3}]] channel upper lower
                set count 0
                foreach side {above below} tracks [list $upper $lower] {
                    foreach track $tracks {
                        set level [expr {$y - 0.8 - $count * $pitch}]
                        foreach net $track half {0 1} {
                            if {$net eq ""} break
                            set key track,$channel,$net,$side
                            if {[llength $track] == 1 || ![info exists sar_comp($key)]} {
                                set sar_comp($key) [list $level $level]
                            } else {
                                lset sar_comp($key) $half $level
                            }
                        }
                        if {[llength $track] == 1} {
                            set sar_comp(lone,$channel,$track,$side) 1
                        }
                        lappend sar_comp(tracks,$channel) [list $side $track $level]
                        incr count
                    }
                }
                lappend sar_comp(channels) $channel
                set sar_comp(top,$channel) $y
                if {$previous ne ""} {set sar_comp(row,$previous,below) $channel}
                set previous $channel
                set y [expr {$y - 1.6 - ($count - 1) * $pitch}]
                incr index 4
            }
            row {
                lassign [lrange $plan [expr {$index + 1}] [expr {$index + 4}]] row type center side
                set sar_comp(row,$row,above) $previous
                set previous $row
                set widest 0.0
                foreach {name gate_side} [concat $center $side] {
                    set width [lindex $sar_comp(device,$name) 1]
                    set widest [expr {max($widest, double($width) / [sar_comp_fingers $name])}]
                }
                set height [expr {$widest + 2.4}]
                set sar_comp(row,$row,y) [expr {$y - $height / 2.0}]
                set sar_comp(strip,$row,top) [expr {$y - 0.25}]
                set sar_comp(strip,$row,bottom) [expr {$y - $height + 0.25}]
                lappend sar_comp(rows) [list $row $type $center $side]
                set y [expr {$y - $height}]
                incr index 5
            }
            band {
                set sar_comp(band,top) $y
                set column [expr {[lindex $sar_comp(size,cbw1) 1] + $stack + [lindex $sar_comp(size,cbw) 1]}]
                set y [expr {$y - max($column, [lindex $sar_comp(size,csn) 1]) - 2.8}]
                set sar_comp(band,bottom) $y
                set previous {}
                incr index 1
            }
        }
    }
    set bottom_edge [lindex $sar_comp(rail,avss) 0]

    # row packing, d1 and d2 in shared columns
    set core 0.0
    foreach item $sar_comp(rows) {
        lassign $item row type center side
        set paired [expr {$row eq "d1" || $row eq "d2"}]
        set gap [expr {$paired ? 1.0 : 0.8}]
        set widths {}
        foreach {name gate_side} $center {
            lappend widths [lindex $sar_comp(size,$name) 0]
        }
        if {$paired} {
            set mate [lindex [lsearch -inline -index 0 $sar_comp(rows) [expr {$row eq "d1" ? "d2" : "d1"}]] 2]
            set index 0
            foreach {name gate_side} $mate {
                lset widths $index [expr {max([lindex $widths $index], [lindex $sar_comp(size,$name) 0])}]
                incr index
            }
        }
        set total [expr {([llength $widths] - 1) * $gap}]
        foreach width $widths {set total [expr {$total + $width}]}
        set cursor [expr {-$total / 2.0}]
        set places {}
        foreach {name gate_side} $center width $widths {
            lappend places $name [sar_comp_grid [expr {$cursor + $width / 2.0}]] 1 $gate_side
            set sar_comp(column,$name) [list $cursor [expr {$cursor + $width}]]
            set cursor [expr {$cursor + $width + $gap}]
        }
        set cursor [expr {$center eq "" ? $gap / 2.0 + 0.35 : $total / 2.0 + $gap}]
        foreach {name gate_side} $side {
            set width [lindex $sar_comp(size,$name) 0]
            set x [sar_comp_grid [expr {$cursor + $width / 2.0}]]
            lappend places $name -$x 1 $gate_side $sar_comp(partner,$name) $x -1 $gate_side
            set sar_comp(column,$name) [list [expr {-$cursor - $width}] [expr {-$cursor}]]
            set sar_comp(column,$sar_comp(partner,$name)) [list $cursor [expr {$cursor + $width}]]
            set cursor [expr {$cursor + $width + $gap}]
        }
        set core [expr {max($core, $side eq "" ? $total / 2.0 : $cursor - $gap)}]
        foreach {name x sign gate_side} $places {
            set sar_comp(place,$name) [list $x $sar_comp(row,$row,y) $sign $gate_side]
        }
    }

    # cap band
    lassign $sar_comp(size,cbw1) width1 height1
    lassign $sar_comp(size,cbw) width2 height2
    lassign $sar_comp(size,csn) width3 height3
    set top [expr {$sar_comp(band,top) - 1.4}]
    set middle [expr {($sar_comp(band,top) + $sar_comp(band,bottom) - $height3) / 2.0}]

    # The middle caps sit 0.22 um left of the axis, so that a top plate stub 0.7 um inside
    # the plate lands opposite the strip.
    set inner [expr {(max($width1, $width2) + 0.44) / 2.0 + 1.4}]
    set sar_comp(cap,cbw1) [list [expr {-($width1 + 0.44) / 2.0}] [expr {$top - $height1}] 1]
    set sar_comp(cap,cbw) [list [expr {-($width2 + 0.44) / 2.0}] [expr {$top - $height1 - $stack - $height2}] 1]
    set sar_comp(cap,csn) [list [expr {-$inner - $width3}] $middle 1]
    set sar_comp(cap,csp) [list $inner $middle -1]
    set core [expr {max($core, $inner + $width3)}]

    # trunk columns and offset
    set columns 0
    foreach {net where} [sar_comp_trunks] {
        if {$where eq "left" || $where eq "right"} {
            set sign [expr {$where eq "left" ? -1 : 1}]
            set sar_comp(trunk,$net) [sar_comp_grid [expr {$sign * ($core + 1.0 + $columns * $pitch)}]]
            incr columns
        } else {
            set sar_comp(trunk,$net) [sar_comp_beside $where]
        }
    }
    set edge [sar_comp_grid [expr {$core + 2.6 + $columns * $pitch}]]
    set sar_comp(dx) $edge
    set sar_comp(dy) [expr {-$bottom_edge}]

    # devices, taps and wells
    foreach item $sar_comp(rows) {
        lassign $item row type center side
        set names {}
        foreach {name gate_side} $center {lappend names $name}
        foreach {name gate_side} $side {lappend names $name $sar_comp(partner,$name)}
        set x0 0.0
        set x1 0.0
        foreach name $names {
            lassign $sar_comp(place,$name) x y sign gate_side
            sar_comp_mos $name $x $y $sign $gate_side $row
            set x0 [expr {min($x0, $x - [lindex $sar_comp(size,$name) 0] / 2.0)}]
            set x1 [expr {max($x1, $x + [lindex $sar_comp(size,$name) 0] / 2.0)}]
        }

        # Each strip runs to its spine and as far out on the other side, short of the other
        # spine, so that runs beside the rows cross it on both halves.
        set reach [expr {$type eq "nfet" ? -$edge + 0.5 : $edge - 0.5}]
        set reaches [list $reach [expr {$reach < 0 ? $edge - 1.5 : -$edge + 1.5}]]
        foreach strip {top bottom} {
            sar_comp_strip $type $sar_comp(strip,$row,$strip) [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $reaches
        }
        if {$type eq "pfet"} {
            sar_comp_paint nwell [expr {$x0 - 0.8}] [expr {$sar_comp(strip,$row,bottom) - 0.5}] \
                [expr {$x1 + 0.8}] [expr {$sar_comp(strip,$row,top) + 0.5}]
            lappend sar_comp(pstrips) $sar_comp(strip,$row,bottom)
        } else {
            lappend sar_comp(nstrips) $sar_comp(strip,$row,top)
        }
    }

    # caps and plate stubs
    foreach {name top_channels bottom_channels} [sar_comp_band] {
        lassign $sar_comp(cap,$name) x0 y0 sign
        lassign $sar_comp(device,$name) model width length top unused bottom
        lassign [sar_comp_generate $name] size_x size_y
        sar_comp_move $x0 $y0
        if {$sign < 0} {sideways}
        set plate [expr {$x0 + 0.2 + $width / 2.0}]
        set strip [expr {$x0 + $size_x - 0.26}]
        if {$sign < 0} {
            set plate [expr {2 * $x0 + $size_x - $plate}]
            set strip [expr {2 * $x0 + $size_x - $strip}]
        }
        if {$x0 < 0 && $x0 + $size_x > 0} {
            set plate [expr {-$strip}]
        }
        foreach {net x channels inside_top inside_bottom} [list \
                $top $plate $top_channels [expr {$y0 + $length - 0.6}] [expr {$y0 + 1.0}] \
                $bottom $strip $bottom_channels [expr {$y0 + $size_y - 0.6}] [expr {$y0 + 0.6}]] {
            foreach channel $channels {
                set levels [sar_comp_land $channel $net $x via3]
                lappend levels [expr {[lindex $levels 0] > $y0 ? $inside_top : $inside_bottom}]
                set levels [lsort -real $levels]
                sar_comp_run m4 $net $x [expr {[lindex $levels 0] - 0.2}] [expr {[lindex $levels end] + 0.2}] 0.3
                set sar_comp(joined,$channel,$net) 1
            }
        }
    }

    # pin stubs
    foreach {net edge_side where channel} [sar_comp_pins] {
        if {$edge_side eq "rail"} continue
        set x [expr {$where eq "axis" ? 0.0 : [sar_comp_beside $where]}]
        set levels [lsort -real [sar_comp_land $channel $net $x via2]]
        if {$edge_side eq "top"} {
            sar_comp_run m2 $net $x 0.0 [lindex $levels 0] 0.15
            set sar_comp(pin,$net) [list met2 [expr {$x - 0.15}] -0.6 [expr {$x + 0.15}] 0.0]
        } else {
            sar_comp_run m2 $net $x $bottom_edge [lindex $levels end] 0.15
            set sar_comp(pin,$net) [list met2 [expr {$x - 0.15}] $bottom_edge \
                [expr {$x + 0.15}] [expr {$bottom_edge + 0.6}]]
        }
        set sar_comp(joined,$channel,$net) 1
    }

    # stubs from terminals to tracks
    foreach stub $sar_comp(stubs) {
        lassign $stub channel net x y
        set from [expr {$y > $sar_comp(top,$channel) ? "above" : "below"}]
        lassign [sar_comp_track $channel $net $from $x] side level
        sar_comp_run m2 $net $x $y $level 0.13
        sar_comp_via via2 $x $level
        lappend sar_comp(span,$channel,$net,$side) $x
    }

    # trunks, and twins that join the tracks a net has to itself
    foreach {net where} [sar_comp_trunks] {
        set x $sar_comp(trunk,$net)
        set twin [expr {$net in [sar_comp_twinned]}]
        set levels {}
        set joints 0
        foreach channel $sar_comp(channels) {
            foreach side {above below} {
                if {![info exists sar_comp(track,$channel,$net,$side)]} continue
                set level [sar_comp_level $channel $net $side $x]
                lappend levels $level
                sar_comp_via via3 $x $level
                lappend sar_comp(span,$channel,$net,$side) $x
                set sar_comp(joined,$channel,$net) 1
                if {$twin && [info exists sar_comp(lone,$channel,$net,$side)]} {
                    sar_comp_via via3 [expr {-$x}] $level
                    lappend sar_comp(span,$channel,$net,$side) [expr {-$x}]
                    incr joints
                }
            }
        }
        if {$twin && $joints == 0} {
            error "sar_comp: the twin of $net joins no track"
        }
        set levels [lsort -real $levels]
        foreach position [expr {$twin ? [list $x [expr {-$x}]] : [list $x]}] {
            sar_comp_run m4 $net $position [expr {[lindex $levels 0] - 0.2}] [expr {[lindex $levels end] + 0.2}] 0.2
        }
    }

    # jumpers between track pairs
    foreach channel $sar_comp(channels) {
        foreach key [array names sar_comp track,$channel,*,above] {
            set net [lindex [split $key ,] 2]
            if {![info exists sar_comp(track,$channel,$net,below)]} continue
            if {[info exists sar_comp(joined,$channel,$net)]} continue
            set xs [lsort -real [concat $sar_comp(span,$channel,$net,above) $sar_comp(span,$channel,$net,below)]]
            set x [expr {[lindex $xs 0] + [lindex $xs end] < 0 ? [lindex $xs 0] - 0.6 : [lindex $xs end] + 0.6}]
            set above [sar_comp_level $channel $net above $x]
            set below [sar_comp_level $channel $net below $x]
            sar_comp_run m2 $net $x $above $below 0.14
            foreach side {above below} level [list $above $below] {
                sar_comp_via via2 $x $level
                lappend sar_comp(span,$channel,$net,$side) $x
            }
        }
    }

    # Pairs that change tracks cross at the axis, the net that steps down on a met2 plate
    # and its partner on a met4 plate over it, so that their met3 stays mirrored.
    foreach key [array names sar_comp track,*] {
        lassign [split $key ,] unused channel net side
        lassign $sar_comp($key) left right
        if {$left == $right} continue
        if {$left > $right} {
            sar_comp_via via2 -$crossing $left
            sar_comp_via via2 $crossing $right
            sar_comp_run m2 $net 0.0 $right $left [expr {$crossing + 0.14}]
        } else {
            sar_comp_via via3 -$crossing $left
            sar_comp_via via3 $crossing $right
            sar_comp_run m4 $net 0.0 $left $right [expr {$crossing + 0.2}]
        }
    }
    sar_comp_check

    # tracks, each the mirror image of its pair's, or of its own where it is alone
    foreach channel $sar_comp(channels) {
        foreach entry $sar_comp(tracks,$channel) {
            lassign $entry side track level
            set segments {}
            foreach net $track {
                if {![info exists sar_comp(span,$channel,$net,$side)]} {
                    error "sar_comp: track $net in $channel ($side) is unused"
                }
                set xs $sar_comp(span,$channel,$net,$side)
                set image {}
                if {[llength $track] == 1} {
                    set image $xs
                } elseif {[info exists sar_comp(pair,$net)] &&
                          [info exists sar_comp(span,$channel,$sar_comp(pair,$net),$side)]} {
                    set image $sar_comp(span,$channel,$sar_comp(pair,$net),$side)
                }
                foreach x $image {
                    lappend xs [expr {-$x}]
                }
                lassign $sar_comp(track,$channel,$net,$side) left right
                set ends {}
                if {$left != $right} {
                    set half [expr {$level == $left ? -1 : 1}]
                    set inner [expr {$half * $crossing}]
                    set ends [list [expr {$inner - 0.25}] [expr {$inner + 0.25}]]
                    set kept {}
                    foreach x $xs {
                        if {$x * $half > 0} {lappend kept $x}
                    }
                    set xs $kept
                }
                foreach x $xs {
                    lappend ends [expr {$x - 0.3}] [expr {$x + 0.3}]
                }
                set ends [lsort -real $ends]
                set x0 [lindex $ends 0]
                set x1 [expr {max([lindex $ends end], $x0 + 0.7)}]
                foreach {other start end} $segments {
                    if {$x0 < $end + 0.3 && $x1 > $start - 0.3} {
                        error "sar_comp: $net and $other overlap on a track of $channel"
                    }
                }
                lappend segments $net $x0 $x1
                sar_comp_paint m3 $x0 [expr {$level - 0.2}] $x1 [expr {$level + 0.2}]
            }
        }
    }

    # rails and spines
    lassign $sar_comp(rail,avdd) avdd_low avdd_high
    lassign $sar_comp(rail,avss) avss_low avss_high
    set sar_comp(pin,avdd) [list met1 -$edge $avdd_low $edge $avdd_high]
    set sar_comp(pin,avss) [list met1 -$edge $avss_low $edge $avss_high]
    sar_comp_paint m1 -$edge $avdd_low $edge $avdd_high
    sar_comp_paint m1 -$edge $avss_low $edge $avss_high
    set highest [lindex [lsort -real $sar_comp(nstrips)] end]
    set lowest [lindex [lsort -real $sar_comp(pstrips)] 0]
    sar_comp_paint m1 -$edge $avss_low [expr {-$edge + 1.0}] [expr {$highest + 0.25}]
    sar_comp_paint m1 [expr {$edge - 1.0}] [expr {$lowest - 0.25}] $edge $avdd_high

    # labels and ports
    foreach {net edge_side where channel} [sar_comp_pins] {
        lassign $sar_comp(pin,$net) layer x0 y0 x1 y1
        set pin(sar_comp,$net) [concat $layer [sar_comp_box $x0 $y0 $x1 $y1]]
        label $net c $layer
        port make
    }

    select top cell
    set sar_comp(bbox) [select bbox]
    select clear
    if {[sar_comp_grid [lindex $sar_comp(bbox) 0]] != 0 || [sar_comp_grid [lindex $sar_comp(bbox) 1]] != 0} {
        error "sar_comp: bounding box $sar_comp(bbox) does not start at the origin"
    }
}
