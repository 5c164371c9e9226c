drc off
snap internal
set ::here [pwd]
file mkdir devices

source [file join [file dirname [info script]] basics.tcl]

set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8

# PLAN
# Rows from the bottom: the input pair as a cross quad in its guard ring, row A (latch nMOS, tail, set
# and reset nMOS), channel L, row B (latch, reset and set pMOS), the vdd rail, the logic pMOS, the logic
# channel, the logic nMOS and the top vss rail. Apart from the crossings and the clock columns, the right
# half is the mirror image of the left one with every p net exchanged for its n net, so that both sides
# carry the same wiring.
set xc 5.65
set pitch 1.3                  ;# logic columns
set ring_dx 4.4
set strap_dx 5.45
set y_ring_bot 0.35; set y_inp 0.95; set y_inn 1.65; set y_pad_low 2.2
set y_gap_n 4.975; set y_gap_p 5.675; set y_dummy 5.325
set y_pad_high 8.45; set y_tail_stub 9.15; set y_ring_top 9.5
set y_row_a 10.1
set y_ts_low 11.85; set y_tp 12.55; set y_tn 13.25; set y_ts_high 13.95
set y_row_b 14.9; set y_vdd 16.55
set y_logic_p 19.2
set y_ta 20.15; set y_tb 20.85; set y_tc 21.55; set y_td 22.25
set y_logic_n 23.075; set y_vss 24.68

proc X {dx} { return [expr {$::xc + $dx}] }

# vertical tap strip with metal1
proc vtap {x y1 y2} {
    r psd [expr {$x-0.205}] $y1 [expr {$x+0.205}] $y2
    r li [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2
    r m1 [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2
    # contacts clear of the horizontal strips at the ends
    for {set y [expr {$y1+0.5}]} {$y + 0.17 <= $y2 - 0.5 + 1e-6} {set y [expr {$y+0.36}]} {
        r psc [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$y+0.17}]
        r mcon [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$y+0.17}]
    }
}

proc stack13 {x y} { via1 $x $y; via2 $x $y }
# metal3 pads of 0.25 um2 where no track passes
proc stack14 {x y} { via1 $x $y; via2 $x $y; via3 $x $y 0.25 }

# gate via onto a channel track, jogged to the free side of the gate line
proc gate_via {gx y side} {
    set x [expr {$gx + $side * 0.3}]
    hw m1 [expr {min($gx, $x - 0.13)}] [expr {max($gx, $x + 0.13)}] $y 0.32
    stack13 $x $y
    return $x
}

# metal3 track between via points
proc track {y x1 x2} { hw m3 [expr {min($x1,$x2) - 0.17}] [expr {max($x1,$x2) + 0.17}] $y 0.34 }

# m1 link across the facing strips of two neighbouring devices
proc strip_link {a ia b ib y} { hw m1 [expr {[sdx $a $ia] - 0.115}] [expr {[sdx $b $ib] + 0.115}] $y 0.23 }

# gate line from a device's gate contact to a height
proc gate_line {d which y} {
    set g [lindex [dict get $d $which] 0]
    vw m1 [lindex $g 0] [lindex $g 1] $y 0.29
    return [lindex $g 0]
}

# LOGIC COLUMN
# pMOS under nMOS with one gate line
proc column {k pname pw nname nw} {
    set x [X [expr {($k - 3.5) * $::pitch}]]
    set p [place_top $pname $::P [list w $pw l 0.15 nf 1 topc 1 botc 0] $x $::y_logic_p]
    set n [place_bot $nname $::N [list w $nw l 0.15 nf 1 topc 0 botc 1] $x $::y_logic_n]
    vw m1 $x [lindex [dict get $p gt] 0 1] [lindex [dict get $n gb] 0 1] 0.29
    return [list $x $p $n]
}

# side is the strip of the drain (-1 left, +1 right)
proc inverter {k pname pw nname nw side} {
    lassign [column $k $pname $pw $nname $nw] x p n
    set d [expr {$side > 0 ? 1 : 0}]; set s [expr {1 - $d}]
    set dx [sdx $p $d]
    via1 $dx [expr {$::y_logic_p - 0.2}]
    via1 $dx [expr {$::y_logic_n + 0.2}]
    vw m2 $dx [expr {$::y_logic_p - 0.2}] [expr {$::y_logic_n + 0.2}] 0.26
    sdext $p $s $::y_vdd
    sdext $n $s $::y_vss
    return [list $x $dx]
}

proc build_comparator {} {
    load comparator -silent

    # INPUT PAIR
    # Each input device is split in two W 2 halves in a cross quad: m5a over m6b on the left, m6a over
    # m5b on the right, a dummy at each end of both rows. Drains sit on the outer strips, tails on the
    # inner ones.
    foreach {inst dx} {dummy_tl -3 m5a -1 m6a 1 dummy_tr 3} {
        set dev($inst) [place_top $inst $::NL {w 2 l 1 nf 1 topc 1 botc 0} [X $dx] [expr {$::y_pad_high - 0.275}]]
    }
    foreach {inst dx} {dummy_bl -3 m6b -1 m5b 1 dummy_br 3} {
        set dev($inst) [place_bot $inst $::NL {w 2 l 1 nf 1 topc 0 botc 1} [X $dx] [expr {$::y_pad_low + 0.275}]]
    }
    set y_strip_low [expr {[dict get $dev(m5b) bot] + 0.4}]
    set y_strip_high [expr {[dict get $dev(m5a) bot] + 0.4}]
    set y_tail_low [expr {[dict get $dev(m5b) top] - 0.4}]
    set y_tail_high [expr {[dict get $dev(m5a) top] - 0.4}]

    # dummies tied to vss: gates out to the ring, strips into the gap and across to the ring
    foreach inst {dummy_tl dummy_tr} { gate_line $dev($inst) gt $::y_ring_top }
    foreach inst {dummy_bl dummy_br} { gate_line $dev($inst) gb $::y_ring_bot }
    foreach inst {dummy_tl dummy_tr dummy_bl dummy_br} { sdext $dev($inst) 0 $::y_dummy; sdext $dev($inst) 1 $::y_dummy }
    hw m1 [X -$::ring_dx] [sdx $dev(dummy_tl) 1] $::y_dummy 0.23
    hw m1 [sdx $dev(dummy_tr) 0] [X $::ring_dx] $::y_dummy 0.23

    # tail: an H on the inner strips, and a stub towards m7 above
    set xtl [sdx $dev(m5a) 1]; set xtr [sdx $dev(m6a) 0]
    foreach x [list $xtl $xtr] {
        via1 $x $y_tail_low; via1 $x $y_tail_high
        vw m2 $x $y_tail_low $y_tail_high 0.26
    }
    hw m2 $xtl $xtr $::y_dummy 0.26
    vw m2 $xtr $y_tail_high $::y_tail_stub 0.26

    # Drains cross in the gap, drain_p on metal3 above drain_n. Both rise to the upper row on metal4, which
    # takes drain_n past drain_p's metal2.
    set xl [sdx $dev(m6b) 0]; set xr [sdx $dev(m5b) 1]
    via1 $xr $y_strip_low; vw m2 $xr $y_strip_low $::y_gap_p 0.26; via2 $xr $::y_gap_p
    track $::y_gap_p $xr $xl
    via2 $xl $::y_gap_p; via3 $xl $::y_gap_p
    vw m4 $xl $::y_gap_p $y_strip_high 0.4
    via3 $xl $y_strip_high 0.25; via2 $xl $y_strip_high; via1 $xl $y_strip_high
    via1 $xl $y_strip_low; vw m2 $xl $y_strip_low $::y_gap_n 0.26; via2 $xl $::y_gap_n
    track $::y_gap_n $xl $xr
    via3 $xr $::y_gap_n
    vw m4 $xr $::y_gap_n $y_strip_high 0.4
    via3 $xr $y_strip_high 0.25; via2 $xr $y_strip_high; via1 $xr $y_strip_high

    # inputs round the outside on metal3: inp down the left, inn down the right
    foreach {top bottom side ybar} [list m5a m5b -1 $::y_inp m6a m6b 1 $::y_inn] {
        set xt [lindex [dict get $dev($top) gt] 0 0]; set xb [lindex [dict get $dev($bottom) gb] 0 0]
        set xo [X [expr {$side * 2.45}]]
        stack13 $xt $::y_pad_high
        track $::y_pad_high $xt $xo
        vw m3 $xo $ybar $::y_pad_high 0.34
        track $ybar $xo $xb
        stack13 $xb $ybar
        vw m1 $xb $ybar $::y_pad_low 0.29
    }

    # GUARD RING
    set rl [X -$::ring_dx]; set rr [X $::ring_dx]
    set sl [X -$::strap_dx]; set sr [X $::strap_dx]
    tap p [expr {$sl - 0.205}] [expr {$sr + 0.205}] $::y_ring_bot
    tap p [expr {$sl - 0.205}] [expr {$sr + 0.205}] $::y_ring_top
    vtap $rl $::y_ring_bot $::y_ring_top
    vtap $rr $::y_ring_bot $::y_ring_top

    # ROW A
    set xa [expr {[X 0] - $xl + 0.22}]
    set m8 [place_bot m8 $::N {w 1 l 0.15 nf 1 topc 1 botc 0} [X -$xa] $::y_row_a]
    set m9 [place_bot m9 $::N {w 1 l 0.15 nf 1 topc 1 botc 0} [X $xa] $::y_row_a]
    set m7 [place_bot m7 $::N {w 1.5 l 1 nf 1 topc 1 botc 0} [X 0] $::y_row_a]   ;# sized for this wiring
    set m17 [place_bot m17 $::N {w 1 l 0.15 nf 1 topc 1 botc 0} [X [expr {-$xa - 2.6}]] $::y_row_a]
    set m21 [place_bot m21 $::N {w 1 l 0.15 nf 1 topc 1 botc 0} [X [expr {$xa + 2.6}]] $::y_row_a]
    set y_a_low [expr {$::y_row_a + 0.25}]; set y_a_high [expr {$::y_row_a + 0.8}]

    # tail from m7 down to the stub, m7's source to the ring
    sdext $m7 0 $::y_ring_top
    set x [sdx $m7 1]
    stack13 $x [expr {$::y_row_a + 0.21}]
    vw m3 $x $::y_tail_stub [expr {$::y_row_a + 0.21}] 0.34
    via2 $x $::y_tail_stub
    hw m2 $xtr [expr {$x + 0.185}] $::y_tail_stub 0.26

    # ROW B
    set m10 [place_bot m10 $::P {w 1 l 0.15 nf 1 topc 0 botc 1} [X -$xa] $::y_row_b]
    set m11 [place_bot m11 $::P {w 1 l 0.15 nf 1 topc 0 botc 1} [X $xa] $::y_row_b]
    set m14 [place_bot m14 $::P {w 0.5 l 0.15 nf 1 topc 0 botc 1} [X -0.7] $::y_row_b]
    set m15 [place_bot m15 $::P {w 0.5 l 0.15 nf 1 topc 0 botc 1} [X 0.7] $::y_row_b]
    set m12 [place_bot m12 $::P {w 0.5 l 0.15 nf 1 topc 0 botc 1} [X [expr {-$xa - 1.3}]] $::y_row_b]
    set m13 [place_bot m13 $::P {w 0.5 l 0.15 nf 1 topc 0 botc 1} [X [expr {$xa + 1.3}]] $::y_row_b]
    set m16 [place_bot m16 $::P {w 0.42 l 0.15 nf 1 topc 0 botc 1} [X [expr {-$xa - 2.6}]] $::y_row_b]
    set m20 [place_bot m20 $::P {w 0.42 l 0.15 nf 1 topc 0 botc 1} [X [expr {$xa + 2.6}]] $::y_row_b]
    set y_b_strip [expr {$::y_row_b + 0.21}]

    # Each side as seen from the axis: o is the outer strip, i the inner one.
    foreach {s o i na pa pr pd ns ps} [list -1 0 1 $m8 $m10 $m12 $m14 $m17 $m16 1 1 0 $m9 $m11 $m13 $m15 $m21 $m20] {
        # drain node from the pair into the latch nMOS source, across row A to the reset pMOS
        set xd [sdx $na $i]
        vw m2 $xd $y_strip_high $y_a_high 0.26
        via1 $xd $y_a_high
        set xreset [sdx $pd [expr {$s < 0 ? 1 : 0}]]
        hw m2 $xd $xreset $y_a_high 0.26
        vw m2 $xreset $y_a_high $y_b_strip 0.26
        via1 $xreset $y_b_strip
        sdext $pd [expr {$s < 0 ? 0 : 1}] $::y_vdd

        # latch node: outer strips of the latch pair, the reset pMOS beside them
        set xlatch [sdx $na $o]
        via1 $xlatch $y_a_low; via1 $xlatch $y_b_strip
        vw m2 $xlatch $y_a_low $y_b_strip 0.26
        set latch_x($s) $xlatch
        sdext $pa $i $::y_vdd
        if {$s < 0} { strip_link $pr 1 $pa 0 $y_b_strip } else { strip_link $pa 1 $pr 0 $y_b_strip }
        sdext $pr $o $::y_vdd
        set gate_x($s) [gate_line $na gt [lindex [dict get $pa gb] 0 1]]

        # set or reset inverter: drain on the outer strips, out to the logic on metal4
        set xo [sdx $ns $o]
        via1 $xo $y_a_high; vw m2 $xo $y_a_high $y_b_strip 0.26
        stack14 $xo $y_b_strip
        set out_x($s) $xo
        sdext $ns $i $::y_ring_top
        sdext $ps $i $::y_vdd
        set inv_x($s) [gate_line $ns gt [lindex [dict get $ps gb] 0 1]]
    }

    # CHANNEL L
    # latch_p runs on the lower track from the set gate to the right latch gates, latch_n on the upper
    # one from the reset gate to the left latch gates.
    foreach {s y} [list -1 $::y_tp 1 $::y_tn] {
        via2 $latch_x($s) $y
        set g1 [gate_via $gate_x([expr {-$s}]) $y $s]
        set g2 [gate_via $inv_x($s) $y [expr {-$s}]]
        track $y $g1 $g2
    }

    # Strobe runs on two tracks of one length, the reset gates on the upper one and the tail on the lower
    # one. Each latch track then has strobe on one side and crosses no strobe gate line. A single track
    # between them coupled 0.1 fF more strobe into latch_n and put 1.2 mV of offset on the cell.
    set sx {}
    foreach {d side} [list $m12 0 $m14 -1 $m15 1 $m13 0] {
        set gx [gate_line $d gb $::y_ts_high]
        if {$side == 0} { stack13 $gx $::y_ts_high; lappend sx $gx } else { lappend sx [gate_via $gx $::y_ts_high $side] }
    }
    set gx [gate_line $m7 gt $::y_ts_low]
    stack13 $gx $::y_ts_low; via3 $gx $::y_ts_low; via3 $gx $::y_ts_high
    foreach y [list $::y_ts_low $::y_ts_high] { track $y [lindex $sx 0] [lindex $sx end] }

    # LOGIC
    lassign [inverter 0 m18 0.84 m19 0.42 1] x0 d0
    lassign [inverter 3 m1 0.84 m2 0.42 1] x3 d3
    lassign [inverter 4 m3 2 m4 1 1] x4 d4
    lassign [inverter 7 m22 0.84 m23 0.42 -1] x7 d7

    # NAND gates of the SR latch; outp and outn on the outer strips of the outer columns
    lassign [column 1 m24 1 m26 1] x1 p1 n1
    lassign [column 2 m25 1 m27 1] x2 p2 n2
    lassign [column 5 m29 1 m31 1] x5 p5 n5
    lassign [column 6 m28 1 m30 1] x6 p6 n6
    set y_p_via [expr {$::y_logic_p - 0.2}]; set y_n_via [expr {$::y_logic_n + 0.2}]
    set y_link [expr {$::y_logic_n + 0.8}]
    foreach {pa na pb nb side} [list $p1 $n1 $p2 $n2 1 $p6 $n6 $p5 $n5 -1] {
        set o [expr {$side > 0 ? 0 : 1}]; set i [expr {1 - $o}]
        set dx [sdx $pa $o]
        via1 $dx $y_p_via; via1 $dx $y_n_via
        vw m2 $dx $y_p_via $y_n_via 0.26
        sdext $pa $i $::y_vdd
        sdext $pb $o $::y_vdd
        sdext $nb $i $::y_vss
        if {$side > 0} { strip_link $na 1 $nb 0 $y_link } else { strip_link $nb 1 $na 0 $y_link }
        set nand_x($side) $dx
        set stub_x($side) [sdx $pb $i]
        via1 $stub_x($side) $y_p_via
    }
    vw m2 $stub_x(1) $y_p_via $::y_tc 0.26
    vw m2 $stub_x(-1) $y_p_via $::y_td 0.26

    # set and reset up from row B
    foreach {s k side} [list -1 $x0 -1 1 $x7 1] {
        vw m4 $out_x($s) $y_b_strip $::y_ta 0.4
        via3 $out_x($s) $::y_ta
        set g [gate_via $k $::y_ta $side]
        # lengthened inwards to the least metal3 area
        track $::y_ta [expr {$out_x($s) - $s * 0.3}] $g
    }

    # set_n and reset_n
    foreach {dx xg side} [list $d0 $x1 1 $d7 $x6 -1] {
        via2 $dx $::y_tb
        set g [gate_via $xg $::y_tb $side]
        track $::y_tb $dx $g
    }

    # outp and outn cross over the clock columns
    set g [gate_via $x5 $::y_tc 1]
    via2 $nand_x(1) $::y_tc; via2 $stub_x(1) $::y_tc
    track $::y_tc $nand_x(1) $g
    set g [gate_via $x2 $::y_td -1]
    via2 $nand_x(-1) $::y_td; via2 $stub_x(-1) $::y_td
    track $::y_td $g $nand_x(-1)

    # clk_b, and strobe down to channel L on the axis
    via2 $d3 $::y_ta
    set g [gate_via $x4 $::y_ta -1]
    track $::y_ta $d3 $g
    via2 $d4 $::y_tb
    track $::y_tb [X 0] $d4
    via3 [X 0] $::y_tb
    vw m4 [X 0] $::y_ts_low $::y_tb 0.4

    # RAILS AND WELLS
    tap n [expr {$sl - 0.05}] [expr {$sr + 0.05}] $::y_vdd
    tap p [expr {$sl - 0.205}] [expr {$sr + 0.205}] $::y_vss
    r nwell [expr {$sl - 0.25}] [expr {$::y_row_b - 0.55}] [expr {$sr + 0.25}] [expr {$::y_logic_p + 0.55}]
    # The top vss rail joins the guard ring on metal2 at both edges.
    foreach x [list $sl $sr] {
        via1 $x $::y_ring_bot
        via1 $x $::y_vss
        vw m2 $x $::y_ring_bot $::y_vss 0.4
    }

    # PORTS
    lbl inp m3 [X 0] $::y_inp
    lbl inn m3 [X 0] $::y_inn
    lbl clk m1 $x3 $::y_tc
    lbl outp m3 [X 0] $::y_tc
    lbl outn m3 [X 0] $::y_td
    lbl vdd m1 [X 0] $::y_vdd
    lbl vss m2 $sl [expr {($::y_ring_top + $::y_row_b) / 2.0}]
}

build_comparator
load comparator
select top cell
puts "comparator size: [box width] x [box height]"
save comparator
writeall force
gds write comparator.gds
puts "comparator written"
