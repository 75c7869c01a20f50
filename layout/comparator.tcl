# Comparator, SR latch and clock gate, drawn with the kit's device generators

# Device sizes (um)
set wpair 4.0;   set lpair 0.35;  # four units a side, 16 um
set wtsw 4.0;    set ltsw 0.15;   # four units, 16 um
set wtail 4.0;   set ltail 0.35;  # four units, 16 um
set wlatp 4.0;   set llatp 0.35;  # eight units a side, 32 um
set wlatn 3.0;   set llatn 0.3;   # two units a side, 6 um
set wrst 0.5;  set lrst 0.15
set wclkn 1.0;   set wclkp 2.0
set wbuf1n 0.5; set wbuf1p 1.0
set wbuf2n 1.0;   set wbuf2p 1.0
set wcap 6.0
set wdonep 0.6;  set wdonen 0.42;  # tail stop NAND
set wsrn 0.5;  set wsrp 2.0
set wqn 0.5;   set wqp 1.0
set wenn 0.5;  set wenp 1.0
set wgaten 0.5;  set wgatep 2.0

# Placement grid (um)
set pitch 1.4
set xlp 8.4;   set xdp 9.2;   set xin 10.0;  # verticals of LP, DIP, INP (mirrored for N)
set xring 7.4
set xrst 5.2;   set xrvss 4.18;  # reset switches, their VSS drop
set xcap 16.6

# Drawing helpers
proc um {v} {format %.3fum $v}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc vwire {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc via {n x y {dir h}} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    if {$dir != "h"} {
        # stretched along a narrow strip, upright (v) or turned (t)
        set a 0.13;  set b 0.18
        if {$dir == "t"} {set a 0.18;  set b 0.13}
        rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        rect m1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
        rect m2 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
        return
    }
    box [um [expr {$x-$h}]] [um [expr {$y-$h}]] [um [expr {$x+$h}]] [um [expr {$y+$h}]]
    sky130::via${n}_draw
}
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
    if {$from <= 2 && $to >= 3} {rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]}
}
proc place {cell x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}
proc device {type w l} {magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 0}
proc pin {name index layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
proc sgn {x} {expr {$x < 0 ? -1 : 1}}

# MOS unit, gate pads widened to the m1 minimum area
proc mos {cell x y gp {orient 0}} {
    place $cell $x $y $orient
    foreach s {-1 1} {
        if {$orient == 90} {
            rect m1 [expr {$x+$s*$gp-0.115}] [expr {$y-0.185}] [expr {$x+$s*$gp+0.115}] [expr {$y+0.185}]
        } else {
            rect m1 [expr {$x-0.185}] [expr {$y+$s*$gp-0.115}] [expr {$x+0.185}] [expr {$y+$s*$gp+0.115}]
        }
    }
}

# Tap strip with li, m1 and m2 along it
proc rail {type y x1 x2} {
    rect li $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    rect ${type}sd [expr {$x1+0.18}] [expr {$y-0.085}] [expr {$x2-0.18}] [expr {$y+0.085}]
    rect ${type}sc [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    sky130::mcon_draw
    hwire m1 $y $x1 $x2 0.4
    box [um [expr {$x1+0.3}]] [um [expr {$y-0.13}]] [um [expr {$x2-0.3}]] [um [expr {$y+0.13}]]
    sky130::via1_draw
    hwire m2 $y $x1 $x2 0.4
}

# One row of an interleaved pair
# Units alternate first and second from the left. Sources take the outer strip and
# drains the inner one, and gates reach their track from the pad on side s. The lower
# row is the upper one flipped with the two nets swapped, which gives each pair of
# nets the same wiring.
proc pairrow {cell y s xs sd gp first second offsets exits} {
    set spans {}
    set k 0
    foreach x $xs {
        set nets [lindex [list $first $second] [expr {$k % 2}]]
        set offs [lindex $offsets [expr {$k % 2}]]
        mos $cell $x $y $gp
        foreach {role strip} [list S [expr {$x + [sgn $x]*$sd}] D [expr {$x - [sgn $x]*$sd}] G $x] {
            set net [dict get $nets $role]
            set ty [expr {$y + $s*[dict get $offs $role]}]
            if {$role == "G" && abs([dict get $offs G] - $gp) > 0.01} {
                vwire m1 $x [expr {$y + $s*$gp}] [expr {$ty + $s*0.13}] 0.23
            }
            via 1 $strip $ty [expr {$role == "G" ? "h" : "v"}]
            dict lappend spans "$net $ty" $strip
        }
        incr k
    }
    foreach key [dict keys $spans] {
        lassign $key net ty
        set xs [dict get $spans $key]
        if {[dict exists $exits $net]} {lappend xs {*}[dict get $exits $net]}
        hwire m2 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
    }
}

# Dummy, strips and outer gate pad joined
proc dummy {cell x y s w sd gp} {
    mos $cell $x $y $gp
    rect m1 [expr {$x-$sd-0.115}] [expr {$y+$s*($w/2-0.6)}] [expr {$x+$sd+0.115}] [expr {$y+$s*($gp+0.115)}]
}

# Inverter column, rotated NMOS over rotated PMOS
proc column {ncell pcell x side yn yp wn wp ysn ysp {nsrc 1} {psrc 1} {drain 1}} {
    mos $ncell $x $yn [expr {$wn/2 + 0.275}] 90
    mos $pcell $x $yp [expr {$wp/2 + 0.32}] 90
    if {$nsrc} {rect m1 [expr {$x-0.2}] [expr {$yn+0.22}] [expr {$x+0.2}] $ysn}
    if {$psrc} {rect m1 [expr {$x-0.2}] [expr {$yp-0.22}] [expr {$x+0.2}] $ysp}
    if {$drain} {vwire m1 $x [expr {$yn-0.22}] [expr {$yp+0.22}]}
    set xg [expr {$x + $side*($wp/2 + 0.32)}]
    vwire m1 $xg $yp $yn 0.23
    hwire m1 $yn $xg [expr {$x + $side*($wn/2 + 0.275)}] 0.37
    return $xg
}

# Device cells
set upair [device pfet_01v8_lvt $wpair $lpair]
set utsw [device pfet_01v8 $wtsw $ltsw]
set utail [device pfet_01v8_lvt $wtail $ltail]
set ulatp [device pfet_01v8_lvt $wlatp $llatp]
set ulatn [device nfet_01v8 $wlatn $llatn]
set urst [device nfet_01v8 $wrst $lrst]
set uclkn [device nfet_01v8 $wclkn 0.15]
set uclkp [device pfet_01v8 $wclkp 0.15]
set ubuf1n [device nfet_01v8 $wbuf1n 0.15]
set ubuf1p [device pfet_01v8 $wbuf1p 0.15]
set ubuf2n [device nfet_01v8 $wbuf2n 0.15]
set ubuf2p [device pfet_01v8 $wbuf2p 0.15]
set usrn [device nfet_01v8 $wsrn 0.15]
set usrp [device pfet_01v8 $wsrp 0.15]
set uqn [device nfet_01v8 $wqn 0.15]
set uqp [device pfet_01v8 $wqp 0.15]
set uenn [device nfet_01v8 $wenn 0.15]
set uenp [device pfet_01v8_hvt $wenp 0.15]
set ugaten [device nfet_01v8 $wgaten 0.15]
set ugatep [device pfet_01v8_hvt $wgatep 0.15]
set ucap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $wcap l $wcap]
set udonep [device pfet_01v8 $wdonep 0.15]
set udonen [device nfet_01v8 $wdonen 0.15]

load comparator
snap internal

# Rows, from the top (um)
set gstub 0.68
set gpsw [expr {$wtsw/2 + 0.32}]
set sdt [expr {$ltail/2 + 0.145}];  set gpt [expr {$wtail/2 + 0.32}]
set sdp [expr {$lpair/2 + 0.145}];  set gpp [expr {$wpair/2 + 0.32}]
set rowp [expr {$gpp + 0.38}];  set blockp [expr {$rowp + $gpp + $gstub}]
set sdl [expr {$llatp/2 + 0.145}];  set gpl [expr {$wlatp/2 + 0.32}]
set rowl [expr {$gpl + 0.38}];  set blockl [expr {$rowl + $gpl + $gstub}]
set ysw [expr {-($gpsw + 0.9)}]
set yt [expr {$ysw - $gpsw - $gpt - 0.76}]
set yp [expr {$yt - $gpt - 1.0 - $rowp - $gpp - $gstub}]
set yl [expr {$yp - $blockp - $blockl - 1.8}]
set ynb [expr {$yl - $blockl - 0.7}]
set yv1 [expr {$ynb - 1.0}]
set sdn [expr {$llatn/2 + 0.145}]
set gpn [expr {$wlatn/2 + 0.275}]
set rown [expr {$gpn + 0.425}]
set blockn [expr {$rown + $gpn + $gstub}]
set yn [expr {$yv1 - 0.85 - $blockn}]
set ycb [expr {$yn - $blockn - 3.85}];  # room for the latch equalizer above the CLKB line
set yv2 [expr {$ycb - 1.4}]
set yin [expr {$yv2 - 1.0}]
set yip [expr {$yin - 1.35}]
set yd2 [expr {$yip - 1.05}]
set yc [expr {($yp + $yl)/2}]
set ystopp 1.05;  set ystopn 2.7;  set ystopv 3.7;  # tail stop row above the core

# N-well and taps of the PMOS core
box [um -$xring] [um $ynb] [um $xring] [um 0]
sky130::nwell_draw
foreach y [list 0 $ynb] {
    box [um [expr {-$xring+0.3}]] [um [expr {$y-0.085}]] [um [expr {$xring-0.3}]] [um [expr {$y+0.085}]]
    sky130::mcon_draw
    hwire m1 $y -$xring $xring 0.4
    box [um [expr {-$xring+0.3}]] [um [expr {$y-0.13}]] [um [expr {$xring-0.3}]] [um [expr {$y+0.13}]]
    sky130::via1_draw
    hwire m2 $y -$xring $xring 0.4
}
foreach x [list -$xring $xring] {
    box [um [expr {$x-0.085}]] [um [expr {$ynb+0.1}]] [um [expr {$x+0.085}]] [um -0.1]
    sky130::mcon_draw
}

# Tail switch over the tail, both with their gates outward
set xs {}
for {set i 0} {$i < 4} {incr i} {lappend xs [expr {($i - 1.5)*$pitch}]}
set xtop [expr {2.5*$pitch - 0.5}]
set nets {S VDD D TAILTOP G CLKB}
set offs [list S [expr {$wtsw/4}] D [expr {-$wtsw/4}] G $gpsw]
pairrow $utsw $ysw 1 $xs [expr {$ltsw/2 + 0.145}] $gpsw $nets $nets [list $offs $offs] \
    [list VDD [list -$xring $xring] TAILTOP [list -$xtop $xtop]]
foreach x [list -$xring $xring] {via 1 $x [expr {$ysw + $wtsw/4}]}
set nets {S TAILTOP D TAIL G CLKB}
set offs [list S [expr {-$wtail/4}] D [expr {$wtail/4}] G $gpt]
pairrow $utail $yt -1 $xs $sdt $gpt $nets $nets [list $offs $offs] [list TAILTOP [list -$xtop $xtop]]
foreach x [list -$xtop $xtop] {
    vwire m3 $x [expr {$yt + $wtail/4}] [expr {$ysw - $wtsw/4}]
    via 2 $x [expr {$yt + $wtail/4}]
    via 2 $x [expr {$ysw - $wtsw/4}]
}

# Input pair, common centroid
set xs {}
for {set i 0} {$i < 4} {incr i} {lappend xs [expr {($i - 1.5)*$pitch}]}
set pa {S TAIL D DIP G INP}
set pb {S TAIL D DIN G INN}
set offs [list [list S 0 D [expr {0.3*$wpair}] G $gpp] [list S 0 D [expr {-0.3*$wpair}] G [expr {$gpp+$gstub}]]]
set exits [list DIP -$xdp DIN $xdp INP -$xin INN $xin]
pairrow $upair [expr {$yp+$rowp}] 1 $xs $sdp $gpp $pa $pb $offs $exits
pairrow $upair [expr {$yp-$rowp}] -1 $xs $sdp $gpp $pb $pa $offs $exits
foreach s {1 -1} {
    foreach x [list [expr {-2.5*$pitch}] [expr {2.5*$pitch}]] {
        dummy $upair $x [expr {$yp+$s*$rowp}] $s $wpair $sdp $gpp
        set ytie [expr {$yp + $s*($rowp + $wpair/2 + 0.1)}]
        hwire m1 $ytie $x [expr {[sgn $x]*$xring}] 0.23
    }
}

# Tail to pair
# The verticals run past the lower DIN track to load DIP and DIN alike.
foreach x [list -$pitch $pitch] {
    vwire m3 $x [expr {$yt - $wtail/4}] [expr {$yp - $rowp - 0.3*$wpair - 0.6}]
    foreach y [list [expr {$yt - $wtail/4}] [expr {$yp+$rowp}] [expr {$yp-$rowp}]] {via 2 $x $y}
}

# Latch PMOS, interleaved
set xs {}
for {set i 0} {$i < 8} {incr i} {lappend xs [expr {($i - 3.5)*$pitch}]}
set la {S DIN D LP G LN}
set lb {S DIP D LN G LP}
set offs [list [list S [expr {$wlatp/8}] D [expr {3*$wlatp/8}] G $gpl] \
              [list S [expr {-$wlatp/8}] D [expr {-3*$wlatp/8}] G [expr {$gpl+$gstub}]]]
set exits [list DIP -$xdp DIN $xdp LP -$xlp LN $xlp]
pairrow $ulatp [expr {$yl+$rowl}] 1 $xs $sdl $gpl $la $lb $offs $exits
pairrow $ulatp [expr {$yl-$rowl}] -1 $xs $sdl $gpl $lb $la $offs $exits
foreach s {1 -1} {
    foreach x [list [expr {-4.5*$pitch}] [expr {4.5*$pitch}]] {
        dummy $ulatp $x [expr {$yl+$s*$rowl}] $s $wlatp $sdl $gpl
        set ytie [expr {$yl + $s*($rowl + $wlatp/2 + 0.1)}]
        hwire m1 $ytie $x [expr {[sgn $x]*$xring}] 0.23
    }
}

# Supply shields
# Each latch block has a supply line beyond both outer gate tracks, which keeps LP
# and LN loaded alike and CLKB away from them.
set yshield [expr {$yn-$blockn-0.85}]
foreach {y x} [list [expr {$yl+$blockl+0.7}] $xring $yshield $xlp] {
    hwire m2 $y -$x $x 0.4
}
foreach x [list -$xring $xring] {via 1 $x [expr {$yl+$blockl+0.7}]}

# Substrate taps under the core
rail p $yv1 -13.0 13.0
rail p $yv2 -13.0 13.0

# Latch NMOS, interleaved
set xs [list [expr {-$pitch/2}] [expr {$pitch/2}]]
set na {S VSS D LP G LN}
set nb {S VSS D LN G LP}
set offs [list [list S [expr {$wlatn/3}] D 0 G $gpn] [list S [expr {$wlatn/3}] D [expr {-$wlatn/3}] G [expr {$gpn+$gstub}]]]
set exits [list LP -$xlp LN $xlp VSS [list -$xrvss $xrvss]]
pairrow $ulatn [expr {$yn+$rown}] 1 $xs $sdn $gpn $na $nb $offs $exits
pairrow $ulatn [expr {$yn-$rown}] -1 $xs $sdn $gpn $nb $na $offs $exits
foreach s {1 -1} {
    foreach x [list [expr {-1.5*$pitch}] [expr {1.5*$pitch}]] {
        dummy $ulatn $x [expr {$yn+$s*$rown}] $s $wlatn $sdn $gpn
        foreach xx [list [expr {$x-$sdn}] [expr {$x+$sdn}]] {via 1 $xx [expr {$yn + $s*($rown + $wlatn/3)}] v}
    }
}
set xvss [expr {$pitch*6/7}]
foreach x [list -$xvss $xvss] {
    vwire m3 $x $yv2 $yv1
    foreach y [list $yv1 $yv2 [expr {$yn+$rown+$wlatn/3}] [expr {$yn-$rown-$wlatn/3}] [expr {$yn-$blockn-0.85}]] {via 2 $x $y}
}

# Reset switches, turned, signal on the upper strip and VSS on the lower one
# Magic calls the right-hand diffusion of an upright device its drain, so upright mirror
# images put DIP and LP on the source and DIN and LN on the drain. The kit's models are not
# symmetric in source and drain at Vds = 0, so we turn the switches, which gives both sides
# the signal as drain.
set yrst1 [expr {$yn+$rown+$wlatn/3}]
set yrst2 [expr {$yn-$rown-$wlatn/3}]
set sd [expr {$lrst/2 + 0.145}]
set gr [expr {$wrst/2 + 0.275}]
set xgr [expr {$xrst - $gr}]
foreach s {-1 1} {
    set x [expr {$s*$xrst}]
    set xv [expr {$s*$xrvss}]
    foreach {y xsig ylow} [list $yrst1 $xlp $yn $yrst2 $xdp $yshield] {
        mos $urst $x [expr {$y - $sd}] $gr 90
        via 1 $x $y t
        hwire m2 $y $x [expr {$s*$xsig}] 0.38

        # VSS from the latch source track, round below the switch
        # The loop turns at the middle of the latch block or under the shield, so it
        # crosses one LP track on the left and one LN track on the right.
        via 1 $xv $y v
        vwire m1 $xv $ylow $y 0.23
        hwire m1 $ylow [expr {$xv - $s*0.115}] [expr {$x + $s*0.115}] 0.23
        vwire m1 $x $ylow [expr {$y - 2*$sd}] 0.23

        # gate via level with the signal strip, which evens CLKB to LP and LN
        via 1 [expr {$s*$xgr}] $y v
        via 2 [expr {$s*$xgr}] $y
    }
}
# Both gate lines start above the upper switches to give LP and LN the same CLKB wiring.
foreach x [list -$xgr $xgr] {
    vwire m3 $x $ycb [expr {$yrst1 + $gr}]
    via 2 $x $ycb
}
hwire m2 $ycb -$xgr $xgr

# Latch equalizer, upright on the axis, LP on the left strip and LN on the right one
# Its gate drops to the CLKB line on the axis, so LP and LN see CLKB alike.
set yeq [expr {$yshield - 1.25}]
set geq [expr {$wrst/2 + 0.275}]
mos $urst 0 $yeq $geq
foreach s {-1 1} {
    via 1 [expr {$s*$sd}] $yeq v
    hwire m2 $yeq [expr {$s*$sd}] [expr {$s*$xlp}] 0.26
    via 2 [expr {$s*$xlp}] $yeq
}
vwire m1 0 $ycb [expr {$yeq - $geq}] 0.23
via 1 0 $ycb v

# Core verticals, drawn alike on both sides
set ypr1 [expr {$yp+$rowp}];  set ypr2 [expr {$yp-$rowp}]
set ylr1 [expr {$yl+$rowl}];  set ylr2 [expr {$yl-$rowl}]
set ynr1 [expr {$yn+$rown}];  set ynr2 [expr {$yn-$rown}]
set dp [expr {0.3*$wpair}]
set sl [expr {$wlatp/8}];  set dl [expr {3*$wlatp/8}]
set dn [expr {$wlatn/3}]
set vias [dict create]
dict set vias INP [list [expr {$ypr1+$gpp}] [expr {$ypr2-$gpp-$gstub}]]
dict set vias INN [list [expr {$ypr1+$gpp+$gstub}] [expr {$ypr2-$gpp}]]
dict set vias DIP [list [expr {$ypr1+$dp}] [expr {$ypr2+$dp}] [expr {$ylr1-$sl}] [expr {$ylr2-$sl}] $yrst2]
dict set vias DIN [list [expr {$ypr1-$dp}] [expr {$ypr2-$dp}] [expr {$ylr1+$sl}] [expr {$ylr2+$sl}] $yrst2]
dict set vias LP [list [expr {$ylr1+$dl}] [expr {$ylr1+$gpl+$gstub}] [expr {$ylr2+$dl}] [expr {$ylr2-$gpl}] \
                      $ynr1 [expr {$ynr1+$gpn+$gstub}] [expr {$ynr2+$dn}] [expr {$ynr2-$gpn}] $yrst1 [expr {$yin-0.5}]]
dict set vias LN [list [expr {$ylr1-$dl}] [expr {$ylr1+$gpl}] [expr {$ylr2-$dl}] [expr {$ylr2-$gpl-$gstub}] \
                      [expr {$ynr1-$dn}] [expr {$ynr1+$gpn}] $ynr2 [expr {$ynr2-$gpn-$gstub}] $yrst1 [expr {$yin-0.5}]]
foreach {p n x} [list INP INN $xin DIP DIN $xdp LP LN $xlp] {
    set ys [concat [dict get $vias $p] [dict get $vias $n]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach s {-1 1} net [list $p $n] {
        vwire m3 [expr {$s*$x}] $y1 $y2
        foreach y [dict get $vias $net] {via 2 [expr {$s*$x}] $y}
    }
}

# Integrating capacitors, top plate to DIP and DIN, bottom plate to VSS
foreach {s orient} {-1 h 1 0} {
    place $ucap [expr {$s*$xcap}] $yc $orient
    set h [expr {$wcap/2}]
    rect m4 [expr {$s*($xcap-$h-0.1)}] [expr {$yc-0.5}] [expr {$s*($xdp-0.2)}] [expr {$yc+0.5}]
    via 3 [expr {$s*$xdp}] $yc
    rect m3 [expr {$s*($xcap-$h-0.4)}] [expr {$yc-$h-0.2}] [expr {$s*($xcap-$h+0.6)}] [expr {$yv1-0.3}]
    rect m3 [expr {$s*12.4}] [expr {$yv1-0.3}] [expr {$s*($xcap-$h-0.4)}] [expr {$yv1+0.3}]
    via 2 [expr {$s*12.7}] $yv1

    # VSS on to the stop row's tap rail
    rect m3 [expr {$s*($xcap-$h-0.4)}] [expr {$yc+$h+0.2}] [expr {$s*($xcap-$h+0.6)}] [expr {$ystopv+0.3}]
    rect m3 [expr {$s*12.4}] [expr {$ystopv-0.3}] [expr {$s*($xcap-$h-0.4)}] [expr {$ystopv+0.3}]
    via 2 [expr {$s*12.7}] $ystopv
}

# Clock inverter and CLKB spine
box [um -13.4] [um [expr {$yd2-0.5}]] [um 13.4] [um [expr {$yin-0.75}]]
paint nwell
rail n $yd2 -13.0 13.0
set xg [column $uclkn $uclkp 0 -1 $yin $yip $wclkn $wclkp $yv2 $yd2]
pin CLK 3 m1 $xg [expr {($yin+$yip)/2}]
stack 1 3 0 [expr {$yin-0.68}]
vwire m3 0 [expr {$yin-0.68}] $ycb
stack 2 4 0 $ycb
vwire m4 0 $ycb [expr {$ysw+$gpsw}]
stack 2 4 0 [expr {$ysw+$gpsw}]

# Output buffers
foreach {s out index} {-1 OUTP 6 1 OUTN 7} {
    set xg1 [column $ubuf1n $ubuf1p [expr {$s*6.0}] $s $yin $yip $wbuf1n $wbuf1p $yv2 $yd2]
    set xg2 [column $ubuf2n $ubuf2p [expr {$s*11.0}] $s $yin $yip $wbuf2n $wbuf2p $yv2 $yd2]
    hwire m2 [expr {$yin-0.5}] [expr {$s*$xlp}] $xg1
    via 1 $xg1 [expr {$yin-0.5}]
    hwire m2 [expr {$yin-1.0}] [expr {$s*6.0}] $xg2
    via 1 [expr {$s*6.0}] [expr {$yin-1.0}]
    via 1 $xg2 [expr {$yin-1.0}]
    pin $out $index m1 [expr {$s*11.0}] [expr {$yin-0.68}]
}

# Tail stop, above the core: DONE = NAND(BP, BN) on the lvt tail's gates
# The PMOS share the core's well and top VDD rail, the NMOS take a tap rail of their own.
box [um -8.6] [um 0] [um 8.6] [um [expr {$ystopn-0.75}]]
paint nwell
rail p $ystopv -13.0 13.0
set xstop 3.0;  set xdone 7.0
set xgp [column $udonen $udonep -$xstop -1 $ystopn $ystopp $wdonen $wdonep $ystopv 0 0 1 1]
set xgn [column $udonen $udonep $xstop 1 $ystopn $ystopp $wdonen $wdonep $ystopv 0 1 1 0]

# series NMOS midpoint
via 1 -$xstop [expr {$ystopn+0.22}]
hwire m2 [expr {$ystopn+0.22}] -$xstop $xstop
vwire m2 $xstop [expr {$ystopn-0.22}] [expr {$ystopn+0.22}]
via 1 $xstop [expr {$ystopn-0.22}]

# DONE, from both PMOS drains over to the right and down on m3 past the VDD rail and the tail
# switch to the tail's gates
set ydone [expr {($ystopp+$ystopn)/2}]
via 1 $xstop [expr {$ystopp+0.22}]
vwire m2 $xstop [expr {$ystopp+0.22}] $ydone
via 1 -$xstop $ydone
hwire m2 $ydone -$xstop $xdone
via 2 $xdone $ydone
vwire m3 $xdone [expr {$yt-$gpt}] $ydone
via 2 $xdone [expr {$yt-$gpt}]
hwire m2 [expr {$yt-$gpt}] [expr {1.5*$pitch}] $xdone 0.38

# BP and BN up the sides on m3, from the first buffers' output lines
foreach {s xg ytop} [list -1 $xgp $ydone 1 $xgn [expr {$ystopv-0.6}]] {
    via 2 [expr {$s*11.0}] [expr {$yin-1.0}]
    vwire m3 [expr {$s*11.0}] [expr {$yin-1.0}] $ytop
    via 2 [expr {$s*11.0}] $ytop
    hwire m2 $ytop [expr {$s*11.0}] $xg
}
via 1 $xgp $ydone
vwire m2 $xgn $ystopn [expr {$ystopv-0.6}]
via 1 $xgn $ystopn

# Supply between the core well and the lower rail
foreach x {-7.2 7.2} {
    vwire m3 $x $yd2 $ynb
    via 2 $x $ynb
    via 2 $x $yd2
}

# Ports
pin VDD 1 m2 0 0
pin VSS 2 m2 0 $yv1
pin INP 4 m3 -$xin $ypr2
pin INN 5 m3 $xin $ypr2
save comparator

# SR latch, one row of columns
load sr_latch
snap internal
set ysn 1.0;  set yn 0;  set yp -3.0;  set ysp -4.0
set cp 3.4
set x0 [expr {-$cp}];  set x1 0;  set x2 $cp
set x3 [expr {2*$cp}];  set x4 [expr {3*$cp}];  set x5 [expr {4*$cp}]
box [um [expr {$x0-2.0}]] [um -4.5] [um [expr {$x5+2.0}]] [um -2.2]
paint nwell
rail p $ysn [expr {$x0-1.6}] [expr {$x5+1.6}]
rail n $ysp [expr {$x0-1.6}] [expr {$x5+1.6}]
set xq   [column $uqn $uqp $x0 -1 $yn $yp $wqn $wqp $ysn $ysp]
set xs   [column $usrn $usrp $x1 -1 $yn $yp $wsrn $wsrp $ysn $ysp 1 1 0]
set xqi  [column $usrn $usrp $x2 -1 $yn $yp $wsrn $wsrp $ysn $ysp 1 0 1]
set xqbi [column $usrn $usrp $x3 1 $yn $yp $wsrn $wsrp $ysn $ysp 1 0 1]
set xr   [column $usrn $usrp $x4 1 $yn $yp $wsrn $wsrp $ysn $ysp 1 1 0]
set xqb  [column $uqn $uqp $x5 1 $yn $yp $wqn $wqp $ysn $ysp]

# QBI and QI
foreach {x ytrack} [list $x1 -0.9 $x4 -1.6] {vwire m1 $x [expr {$ytrack-0.13}] -0.22 0.23}
hwire m2 -0.9 $xq $xqbi
foreach x [list $xq $x1 $x2 $xqbi] {via 1 $x -0.9}
hwire m2 -1.6 $xqi $xqb
foreach x [list $xqi $x3 $x4 $xqb] {via 1 $x -1.6}

# Series PMOS midpoints
foreach {xa xb} [list [expr {$x1+0.6}] [expr {$x2-0.6}] [expr {$x4-0.6}] [expr {$x3+0.6}]] {
    via 1 $xa -2.78
    hwire m2 -2.78 $xa $xb
    vwire m2 $xb -3.22 -2.78
    via 1 $xb -3.22
}

pin VDD 1 m2 [expr {($x0+$x5)/2}] $ysp
pin VSS 2 m2 [expr {($x0+$x5)/2}] $ysn
pin S 3 m1 $xs -1.5
pin R 4 m1 $xr -1.5
pin Q 5 m1 $x0 -2.0
pin QB 6 m1 $x5 -2.0
save sr_latch

# Clock gate, the SR latch's columns with the enable inverter in front
load clock_gate
snap internal
set x0 [expr {-$cp}];  set x1 0;  set x2 $cp
box [um [expr {$x0-2.0}]] [um -4.5] [um [expr {$x2+2.0}]] [um -2.2]
paint nwell
rail p $ysn [expr {$x0-1.6}] [expr {$x2+1.6}]
rail n $ysp [expr {$x0-1.6}] [expr {$x2+1.6}]
set xen  [column $uenn $uenp $x0 -1 $yn $yp $wenn $wenp $ysn $ysp]
set xenb [column $ugaten $ugatep $x1 -1 $yn $yp $wgaten $wgatep $ysn $ysp 1 1 0]
set xclk [column $ugaten $ugatep $x2 -1 $yn $yp $wgaten $wgatep $ysn $ysp 1 0 1]

# ENB and OUT
hwire m2 -0.9 $x0 $xenb
foreach x [list $x0 $xenb] {via 1 $x -0.9}
vwire m1 $x1 -1.73 -0.22 0.23
hwire m2 -1.6 $x1 $x2
foreach x [list $x1 $x2] {via 1 $x -1.6}

# Series PMOS midpoint
via 1 [expr {$x1+0.6}] -2.78
hwire m2 -2.78 [expr {$x1+0.6}] [expr {$x2-0.6}]
vwire m2 [expr {$x2-0.6}] -3.22 -2.78
via 1 [expr {$x2-0.6}] -3.22

pin VDD 1 m2 $x1 $ysp
pin VSS 2 m2 $x1 $ysn
pin CLK 3 m1 $xclk -1.5
pin EN 4 m1 $xen -1.5
pin OUT 5 m1 $x2 -2.0
save clock_gate
writeall force

# GDS for the picture only, as sign-off reads the .mag files
load comparator
gds write comparator.gds
quit -noprompt
