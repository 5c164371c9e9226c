# BASIC DRAWING
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    set a [q [expr {min($x1,$x2)}]]; set b [q [expr {min($y1,$y2)}]]
    set c [q [expr {max($x1,$x2)}]]; set d [q [expr {max($y1,$y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# vias with their pads
proc via1 {x y} { r m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
                  r m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
                  r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }

proc via2 {x y} { r m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
                  r m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
                  r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }

proc via3 {x y {p 0.2}} { r m3 [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
                  r m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                  r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }

proc via4 {x y} { r m4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
                  r m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
                  r via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}] }

proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via23 {x y} { via2 $x $y; via3 $x $y }
# wires centred on a line
proc hw {layer x1 x2 y w} { r $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vw {layer x y1 y2 w} { r $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc lbl {name layer x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# horizontal tap strip
proc tap {kind x1 x2 y {metal 1}} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    r $d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    r li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
    if {$metal} { r m1 $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}] }
    for {set x [expr {$x1+0.12}]} {$x + 0.17 <= $x2 - 0.12 + 1e-6} {set x [expr {$x+0.36}]} {
        r $c $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}]
        if {$metal} { r mcon $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}] }
    }
}

# DEVICES
# Strip and gate-contact positions are read back from the saved generator cell, so that wiring can follow
# them whatever the kit draws.
array set ::devgeo {}

proc devgeo {def} {
    if {[info exists ::devgeo($def)]} { return $::devgeo($def) }
    set parent [cellname list self]
    load $def
    save $::here/devices/$def
    load $parent
    set f [open $::here/devices/$def.mag]; set text [read $f]; close $f
    set layer ""; set vl {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend vl [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    set sd {}; set gs {}
    foreach v $vl {
        lassign $v a b c d
        if {$d - $b > 0.25} { lappend sd [list [expr {($a+$c)/2.0}] $b $d] } else { lappend gs [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]] }
    }
    set sd [lsort -real -index 0 $sd]
    set lo [lindex $sd 0 1]; set hi [lindex $sd 0 2]
    set gt {}; set gb {}
    foreach g $gs { if {[lindex $g 1] > $hi} { lappend gt $g } else { lappend gb $g } }
    set ::devgeo($def) [list $sd [lsort -real -index 0 $gt] [lsort -real -index 0 $gb] [expr {$lo-0.06}] [expr {$hi+0.06}]]
    return $::devgeo($def)
}

proc dev {inst type params ox oy} {
    box values 0 0 0 0
    magic::gencell sky130::$type $inst {*}$params guard 0
    set def [instance list celldef $inst]
    select cell $inst
    delete
    getcell $def child 0 0 parent [q $ox]um [q $oy]um
    identify $inst
    select clear
    lassign [devgeo $def] sd gt gb lo hi
    set d [dict create]
    set l {}
    foreach s $sd { lappend l [list [expr {[lindex $s 0]+$ox}] [expr {[lindex $s 1]+$oy}] [expr {[lindex $s 2]+$oy}]] }
    dict set d sd $l
    set l {}; foreach g $gt { lappend l [list [expr {[lindex $g 0]+$ox}] [expr {[lindex $g 1]+$oy}]] }; dict set d gt $l
    set l {}; foreach g $gb { lappend l [list [expr {[lindex $g 0]+$ox}] [expr {[lindex $g 1]+$oy}]] }; dict set d gb $l
    dict set d bot [expr {$lo+$oy}]
    dict set d top [expr {$hi+$oy}]
    dict set d l [expr {[lindex $sd 0 0]+$ox-0.115}]
    dict set d rt [expr {[lindex $sd end 0]+$ox+0.115}]
    return $d
}

# placement by diffusion edge
proc devdef {inst type params} {
    box values 0 0 0 0
    magic::gencell sky130::$type tmp_$inst {*}$params guard 0
    set def [instance list celldef tmp_$inst]
    select cell tmp_$inst
    delete
    select clear
    return [devgeo $def]
}

proc place_top {inst type params ox ytop} {
    set g [devdef $inst $type $params]
    return [dev $inst $type $params $ox [expr {$ytop - [lindex $g 4]}]]
}

proc place_bot {inst type params ox ybot} {
    set g [devdef $inst $type $params]
    return [dev $inst $type $params $ox [expr {$ybot - [lindex $g 3]}]]
}

# gate contact bar
proc gatebar {d which} {
    set gs [dict get $d $which]
    set x1 [expr {[lindex $gs 0 0]-0.145}]; set x2 [expr {[lindex $gs end 0]+0.145}]
    set y [lindex $gs 0 1]
    hw m1 $x1 $x2 $y 0.23
    return $y
}

# metal2 bar over chosen strips
proc sdbar {d idx y {x1 ""} {x2 ""}} {
    set sd [dict get $d sd]
    set xs {}
    foreach i $idx { set x [lindex $sd $i 0]; lappend xs $x; via1 $x $y }
    if {$x1 eq ""} { set x1 [expr {[lindex $xs 0]-0.16}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $xs end]+0.16}] }
    hw m2 $x1 $x2 $y 0.37
}

proc sdx {d i} { return [lindex [dict get $d sd] $i 0] }
proc sdext {d i y} {
    set s [lindex [dict get $d sd] $i]
    vw m1 [lindex $s 0] [lindex $s 1] $y 0.23
}
