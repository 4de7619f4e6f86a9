# core.tcl: meestep's drawn core, drv and rcpole, from the kit's own device generators.
# Run by `make layout` (magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/core.tcl);
# writes build/layout/{drv,rcpole}.gds and .mag. Device sizes and nets are read from
# cells/drv.sp and cells/rcpole.sp, so that a size changed there is drawn here on the next run;
# what this file holds is where each device stands and where each wire runs.
#
# Floor plan (both cells): rows of single-finger devices, each in its own generated guard ring.
# A row's far side is its supply rail (metal1 over the ring taps); a finger's supply side runs
# straight to it. Every other terminal drops on metal2 at its own column into the channel
# between a PMOS and an NMOS row, where each net has one metal3 track at a y written here.
# PMOS columns stand at x = 3.6 s (s half-integer), NMOS at x = 3.6 s (s integer), so no two
# drops of a channel share a column. x = 0 is the axis: the P half at s < 0, the N half its
# mirror image at -s, and shared arrays (output fingers, R0 units, C0) common-centroid about it.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out
foreach f [glob -nocomplain -directory $out *.mag *.gds] { file delete $f }
cd $out

# ---------------------------------------------------------------- grid and rules (um)
set PITCH 3.6     ;# device slot pitch in a row
set GOFF  0.42    ;# gate column beyond the finger's strip (clears it and the facing row's)
set TRK   0.8     ;# metal3 track pitch in a channel
set M2W   0.2     ;# metal2 drop width

# ---------------------------------------------------------------- helpers: units and boxes
proc um {v} { return [expr {round($v * 200.0)}] }    ;# um to internal units (5 nm)
proc bx {x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]]i [um [expr {min($y1,$y2)}]]i \
        [um [expr {max($x1,$x2)}]]i [um [expr {max($y1,$y2)}]]i
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# via1 and via2 as the kit's via1_draw and via2_draw paint them, centred on (x, y)
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1   [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2   [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2   [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3   [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
}
proc m2v {x y1 y2} { rect m2 [expr {$x-$::M2W/2}] $y1 [expr {$x+$::M2W/2}] $y2 }

# ---------------------------------------------------------------- the cell files
# Each X line of a subcircuit: name, terminals, model and its w, l, nf (w total, as ngspice).
proc read_cell {file cell} {
    set f [open $file]; set text [read $f]; close $f
    set in 0; set devs [dict create]
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set pars [dict create nf 1 m 1]
        set nodes {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set pars $k $v } else { lappend nodes $w }
        }
        dict set pars model [lindex $nodes end]
        dict set pars nodes [lrange $nodes 0 end-1]
        dict set devs [string range [lindex $words 0] 1 end] $pars
    }
    return $devs
}

# ---------------------------------------------------------------- generated devices
# One generated cell per (model, finger w, l, far side); its strips and gate contact are read
# back from the cell that the generator drew, not assumed.
array set GEN {}
proc gen {model wf l far} {
    global GEN out
    set key "$model/$wf/$l/$far"
    if {[info exists GEN($key)]} { return $GEN($key) }
    set pmos [string match *pfet* $model]
    # gate contact on the channel side only; the ring's far side carries metal1 for the rail
    if {$far eq "top"} { set p [list topc 0 botc 1 viagt 100 viagb 0] } \
    else               { set p [list topc 1 botc 0 viagt 0 viagb 100] }
    set c [magic::gencell_makecell sky130::$model w $wf l $l nf 1 m 1 guard 1 {*}$p]
    set bb [cellname list property $c FIXED_BBOX]
    # read the strips (diffusion contacts) and the gate contact from the cell as saved
    load $c; save $c
    set f [open $out/$c.mag]; set txt [read $f]; close $f
    set sec ""; set strips {}; set pcy {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$sec in {pdiffc ndiffc}} { lappend strips [list [expr {($x1+$x2)/400.0}] [expr {$y1/200.0-0.06}] [expr {$y2/200.0+0.06}]] }
            if {$sec eq "polycont"} { lappend pcy [expr {($y1+$y2)/400.0}] }
        }
    }
    set strips [lsort -real -index 0 $strips]
    set GEN($key) [dict create cell $c bb [lmap v $bb {expr {$v/200.0}}] strips $strips gy [lindex $pcy 0] pmos $pmos]
    return $GEN($key)
}

# ---------------------------------------------------------------- placement and drops
# DROPS(channel) collects {x y1 y2 net} for the column check; TRKY(channel,net) is each track's y.
array set DROPS {}
array set XSPAN {}
proc place {name gd x far yfar} {
    # put the generated device gd so that its far ring line lies at yfar, centre at x
    set bb [dict get $gd bb]
    set oy [expr {$far eq "top" ? $yfar - [lindex $bb 3] : $yfar - [lindex $bb 1]}]
    bx [expr {$x + [lindex $bb 0]}] [expr {$oy + [lindex $bb 1]}] [expr {$x + [lindex $bb 0]}] [expr {$oy + [lindex $bb 1]}]
    getcell [dict get $gd cell]
    identify $name
    return $oy
}

proc drop {ch x y net} {
    global TRKY DROPS XSPAN
    if {![info exists TRKY($ch,$net)]} { error "net $net has no track in channel $ch" }
    set ty $TRKY($ch,$net)
    m2v $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]
    via2 $x $ty
    lappend DROPS($ch) [list $x [expr {min($y,$ty)}] [expr {max($y,$ty)}] $net]
    lappend XSPAN($ch,$net) $x
}

# A finger: device dict, strip nets left to right, gate net, gate column side (-1 left, +1 right).
# Strips on the row's rail run to it on metal1; strips on a local net (jogs) are joined by jog;
# all others drop into the channel.
proc finger {name gd x far yfar ch rail lnet rnet gnet gside local} {
    set oy [place $name $gd $x $far $yfar]
    set strips [dict get $gd strips]
    set ends {}
    foreach s $strips net [list $lnet $rnet] {
        lassign $s sx sy1 sy2
        set sx [expr {$x + $sx}]; set y1 [expr {$oy + $sy1}]; set y2 [expr {$oy + $sy2}]
        if {$net eq $rail} {
            if {$far eq "top"} { rect m1 [expr {$sx-0.115}] [expr {$y2-0.1}] [expr {$sx+0.115}] $yfar } \
            else               { rect m1 [expr {$sx-0.115}] $yfar [expr {$sx+0.115}] [expr {$y1+0.1}] }
        } elseif {$net ni $local} {
            set yc [expr {($y1+$y2)/2.0}]
            via1 $sx $yc
            drop $ch $sx $yc $net
        }
        lappend ends [list $sx $y1 $y2]
    }
    # gate: from the contact on metal1 to its column, then down to the channel
    set gy [expr {$oy + [dict get $gd gy]}]
    set gx [expr {$x + $gside * ([lindex $strips 1 0] + $::GOFF)}]
    if {$gnet eq $rail} {
        # a dummy: gate, both strips and the rail on one piece of metal1
        lassign [lindex $ends 0] lx; lassign [lindex $ends 1] rx
        if {$far eq "top"} { set ye [lindex [lindex $ends 0] 1] } else { set ye [lindex [lindex $ends 0] 2] }
        rect m1 [expr {$lx-0.115}] [expr {$gy-0.115}] [expr {$rx+0.115}] $ye
    } else {
        rect m1 [expr {min($x-0.145,$gx-0.13)}] [expr {$gy-0.115}] [expr {max($x+0.145,$gx+0.13)}] [expr {$gy+0.115}]
        via1 $gx $gy
        drop $ch $gx $gy $gnet
    }
    return $ends
}

# Series joint: metal1 from the right strip of one finger to the left strip of the next, at the
# far end of both.
proc jog {endsA endsB far} {
    lassign [lindex $endsA 1] ax ay1 ay2
    lassign [lindex $endsB 0] bx by1 by2
    if {$far eq "top"} { set y2 [expr {min($ay2,$by2)}]; set y1 [expr {$y2-0.23}] } \
    else               { set y1 [expr {max($ay1,$by1)}]; set y2 [expr {$y1+0.23}] }
    rect m1 [expr {$ax-0.115}] $y1 [expr {$bx+0.115}] $y2
}

# After a channel's drops: each track from its first to its last column, then the column check
# (two drops of different nets closer than 0.4 um must not overlap in y).
proc tracks {ch} {
    global TRKY DROPS XSPAN
    foreach key [array names XSPAN $ch,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $XSPAN($key)]
        set y $TRKY($ch,$net)
        rect m3 [expr {[lindex $xs 0]-0.19}] [expr {$y-0.17}] [expr {[lindex $xs end]+0.19}] [expr {$y+0.17}]
    }
    set d [lsort -real -index 0 $DROPS($ch)]
    for {set i 0} {$i < [llength $d]} {incr i} {
        lassign [lindex $d $i] xa a1 a2 na
        for {set j [expr {$i+1}]} {$j < [llength $d]} {incr j} {
            lassign [lindex $d $j] xb b1 b2 nb
            if {$xb - $xa >= 0.4} break
            if {$na ne $nb && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
                error "channel $ch: drops of $na at $xa and $nb at $xb collide"
            }
        }
    }
}

proc port_label {name layer x1 y1 x2 y2 idx} {
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# Rows: {slot device finger left-strip}; a device of nf fingers (or split for symmetry) stands
# as that many entries, each finger w/n wide. DUMMY:dev is a dummy finger of dev's finger size, all on the rail.
# Mirror: the N half is the P half's image (slot -s, name ...p -> ...n, strips swapped).
proc mirror {entries} {
    set out $entries
    foreach e $entries {
        lassign $e s name i left
        if {$s >= 0} continue
        if {![regsub {p$} $name n name]} { regsub {P$} $name N name }
        lappend out [list [expr {-$s}] $name $i [expr {$left eq "d" ? "s" : "d"}]]
    }
    return [lsort -real -index 0 $out]
}

# Draw one row. far: top or bottom (its rail side); yfar: the ring line there; rails: net of the
# rail for each finger by slot range {smin smax net}; local: nets joined by jogs alone.
proc row {devs entries far yfar ch rails local} {
    global PITCH
    set prev {}
    foreach e $entries {
        lassign $e s name i left
        set x [expr {$s * $PITCH}]
        set rail ""
        foreach r $rails { lassign $r a b n; if {$s >= $a && $s <= $b} { set rail $n } }
        if {[string match DUMMY:* $name]} {
            # a dummy finger as wide as a finger of the device it flanks, all on the rail
            lassign [split $name :] - ref
            set d [dict get $devs $ref]
            set gd [gen [dict get $d model] [expr {[dict get $d w] / double([dict get $::NFING $ref])}] [dict get $d l] $far]
            set ln $rail; set rn $rail; set gn $rail; set iname "D[string map {. p - m} $s]$ch"
        } else {
            set d [dict get $devs $name]
            lassign [dict get $d nodes] dn gn sn bn
            if {$bn ne $rail} { error "$name: body $bn is not its row's rail $rail" }
            set nfing [dict get $::NFING $name]
            set gd [gen [dict get $d model] [expr {[dict get $d w] / double($nfing)}] [dict get $d l] $far]
            if {$left eq "d"} { set ln $dn; set rn $sn } else { set ln $sn; set rn $dn }
            set iname "${name}_$i"
        }
        set ends [finger $iname $gd $x $far $yfar $ch $rail $ln $rn $gn [expr {$s > 0 ? 1 : -1}] $local]
        if {$prev ne ""} {
            lassign $prev ps pends prn
            if {abs($s - $ps - 1) < 1e-6 && $prn eq $ln && $ln in $local} { jog $pends $ends $far }
        }
        set prev [list $s $ends $rn]
    }
}

# the number of fingers each device is drawn with, from the rows
proc count_fingers {args} {
    set n [dict create]
    foreach entries $args { foreach e $entries {
        set name [lindex $e 1]
        if {![string match DUMMY:* $name]} { dict incr n $name }
    } }
    return $n
}
proc row_height {devs entries far} {
    set h 0
    foreach e $entries {
        set name [lindex $e 1]
        if {[string match DUMMY:* $name]} { set name [lindex [split $name :] 1] }
        set d [dict get $devs $name]
        set gd [gen [dict get $d model] [expr {[dict get $d w] / double([dict get $::NFING $name])}] [dict get $d l] $far]
        set bb [dict get $gd bb]
        set h [expr {max($h, [lindex $bb 3] - [lindex $bb 1])}]
    }
    return $h
}
proc set_tracks {ch ytop nets} {
    set k 0
    foreach group $nets { foreach net $group { set ::TRKY($ch,$net) [expr {$ytop - 0.4 - 0.8 * $k}] }; incr k }
    return [expr {$ytop - 0.8 * $k}]
}

# ================================================================ drv
set DRV [read_cell $root/cells/drv.sp drv]
# P1: PMOS of the flip-flops (far side top, VDDA) and the shared clock buffer and clear, each of
# those split in two mirrored fingers so that ck and ckb leave the axis equally to both sides
set P1 [mirror {
    {-14.5 MPi1p 0 s} {-13.5 MPi2p 0 s} {-12.5 MPm1p 0 s} {-11.5 MPm2p 0 s}
    {-10.5 MPk1p 0 s} {-9.5 MPk2p 0 s}  {-8.5 MPs1p 0 s}  {-7.5 MPs2p 0 s}
    {-6.5 MPq1p 0 s}  {-5.5 MPq2p 0 s}  {-4.5 MPl1p 0 s}  {-3.5 MPl2p 0 s}
}]
lappend P1 {-2.5 MPclk1 0 s} {-1.5 MPclk2 0 s} {-0.5 MPrst 0 s} {0.5 MPrst 1 d} {1.5 MPclk2 1 d} {2.5 MPclk1 1 d}
set P1 [lsort -real -index 0 $P1]
set N1 [mirror {
    {-14 MNi1p 0 s} {-13 MNi2p 0 s} {-12 MNm1p 0 s} {-11 MNm2p 0 s}
    {-10 MNk1p 0 s} {-9 MNk2p 0 s}  {-8 MNs1p 0 s}  {-7 MNs2p 0 s}
    {-6 MNq1p 0 s}  {-5 MNq2p 0 s}  {-4 MNl1p 0 s}  {-3 MNl2p 0 s}
}]
lappend N1 {-2 MNclk1 0 s} {-1 MNclk2 0 s} {0 MNrst 0 s} {1 MNclk2 1 d} {2 MNclk1 1 d}
set N1 [lsort -real -index 0 $N1]
# N2 (far side top, VSSA): pre-driver NMOS, and the output NMOS common-centroid about the axis,
# MNop at +-1, +-4, +-5 and MNon at +-2, +-3, +-6, dummies at 0 and +-7
set N2 [mirror {{-11 MNap 0 s} {-10 MNbp 0 s} {-9 MNcp 0 s} {-8 MNcp 1 s}}]
set io 0; set in 0
foreach s {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7} {
    set left [expr {$s < 0 ? "d" : "s"}]
    if {abs($s) in {0 7}} { lappend N2 [list $s DUMMY:MNop 0 s] } \
    elseif {abs($s) in {1 4 5}} { lappend N2 [list $s MNop $io $left]; incr io } \
    else { lappend N2 [list $s MNon $in $left]; incr in }
}
set N2 [lsort -real -index 0 $N2]
# P2 (far side bottom): pre-driver PMOS on VDDA, and the 32 output fingers on VR in ABBA order
# (MPop at i mod 4 = 0, 3), dummies at the ends
set P2 [mirror {{-23.5 MPap 0 s} {-22.5 MPbp 0 s} {-21.5 MPbp 1 s} {-20.5 MPcp 0 s}
                {-19.5 MPcp 1 s} {-18.5 MPcp 2 s} {-17.5 MPcp 3 s}}]
lappend P2 {-16.5 DUMMY:MPop 0 s} {16.5 DUMMY:MPop 0 s}
set io 0; set in 0
for {set i 0} {$i < 32} {incr i} {
    set s [expr {$i - 15.5}]
    set left [expr {$s < 0 ? "d" : "s"}]
    if {$i % 4 in {0 3}} { lappend P2 [list $s MPop $io $left]; incr io } \
    else { lappend P2 [list $s MPon $in $left]; incr in }
}
set P2 [lsort -real -index 0 $P2]
set NFING [count_fingers $P1 $N1 $N2 $P2]
proc check_fingers {cell devs} {
    dict for {name d} $devs {
        if {![string match *fet* [dict get $d model]]} continue
        if {![dict exists $::NFING $name]} { error "$cell: $name is not placed" }
        set n [dict get $::NFING $name]
        if {$n % [dict get $d nf]} { error "$cell: $name drawn with $n fingers, nf = [dict get $d nf]" }
    }
}
check_fingers drv $DRV
set LOCAL [lsearch -all -inline -regexp [lsort -unique [concat {*}[dict values [dict map {k v} $DRV {dict get $v nodes}]]]] {^x}]

# heights first (this generates every device cell), then the floor plan from the top down
set hP1 [row_height $DRV $P1 top]; set hN1 [row_height $DRV $N1 bottom]
set hN2 [row_height $DRV $N2 top]; set hP2 [row_height $DRV $P2 bottom]
load drv
set yP1 0.0
set ch1 [expr {$yP1 - $hP1 - 1.0}]
set ch1b [set_tracks 1 $ch1 {CLK RST_N clr ckb ck {PD ND} {map man} {mbp mbn} {sap san} {qp qn}}]
set yN1 [expr {$ch1b - 1.0 - $hN1}]
set yN2 [expr {$yN1 - 1.2}]
set ch2 [expr {$yN2 - $hN2 - 1.0}]
set ch2b [set_tracks 2 $ch2 {{qp qn} {qap qan} {qbp qbn} qcp qcn P N}]
set yP2 [expr {$ch2b - 1.0 - $hP2}]

row $DRV $P1 top    $yP1 1 {{-99 99 VDDA}} $LOCAL
row $DRV $N1 bottom $yN1 1 {{-99 99 VSSA}} $LOCAL
row $DRV $N2 top    $yN2 2 {{-99 99 VSSA}} $LOCAL
row $DRV $P2 bottom $yP2 2 {{-99 -17 VDDA} {-17 17 VR} {17 99 VDDA}} $LOCAL

# qp and qn from the flip-flops' channel to the pre-drivers', past the NMOS rows
foreach {s net} {-15.5 qp 15.5 qn} {
    set x [expr {$s * $PITCH}]
    m2v $x $TRKY(2,$net) $TRKY(1,$net)
    via2 $x $TRKY(1,$net); via2 $x $TRKY(2,$net)
    lappend XSPAN(1,$net) $x; lappend XSPAN(2,$net) $x
}
tracks 1
tracks 2

# rails, wells, and the VDDA straps at both ends (metal2 from the top rail to the bottom one)
set xe [expr {24.5 * $PITCH}]
rect m1 -$xe [expr {$yP1-0.2}] $xe [expr {$yP1+0.4}]
rect m1 [expr {-15 * $PITCH}] [expr {$yN2-0.2}] [expr {15 * $PITCH}] [expr {$yN1+0.2}]
rect m1 -$xe [expr {$yP2-0.4}] [expr {-17 * $PITCH}] [expr {$yP2+0.2}]
rect m1 [expr {17 * $PITCH}] [expr {$yP2-0.4}] $xe [expr {$yP2+0.2}]
rect m1 [expr {-16.9 * $PITCH}] [expr {$yP2-0.4}] [expr {16.9 * $PITCH}] [expr {$yP2+0.2}]
foreach x [list -$xe $xe] {
    set x [expr {$x < 0 ? $x + 0.3 : $x - 0.3}]
    m2v $x [expr {$yP2-0.1}] [expr {$yP1+0.1}]
    via1 $x [expr {$yP1+0.1}]; via1 $x [expr {$yP2-0.1}]
}
rect nwell [expr {-14.5*$PITCH-1.06}] [expr {$yP1-$hP1-0.27}] [expr {14.5*$PITCH+1.06}] [expr {$yP1+0.27}]
rect nwell [expr {-23.5*$PITCH-1.06}] [expr {$yP2-0.27}] [expr {-17.5*$PITCH+1.06}] [expr {$yP2+$hP2+0.27}]
rect nwell [expr {16.5*$PITCH-1.06}] [expr {$yP2-0.27}] [expr {16.5*$PITCH+1.06}] [expr {$yP2+$hP2+0.27}]
rect nwell [expr {-16.5*$PITCH-1.06}] [expr {$yP2-0.27}] [expr {16.5*$PITCH+1.06}] [expr {$yP2+$hP2+0.27}]
rect nwell [expr {17.5*$PITCH-1.06}] [expr {$yP2-0.27}] [expr {23.5*$PITCH+1.06}] [expr {$yP2+$hP2+0.27}]

# ports, in the schematic's order
proc track_label {ch net idx} {
    set xs [lsort -real $::XSPAN($ch,$net)]; set x [lindex $xs 0]; set y $::TRKY($ch,$net)
    port_label $net m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] $idx
}
port_label VDDA m1 -1 [expr {$yP1-0.1}] 1 [expr {$yP1+0.3}] 1
port_label VSSA m1 -1 [expr {$yN2}] 1 [expr {$yN1}] 2
port_label VR   m1 -1 [expr {$yP2-0.3}] 1 [expr {$yP2+0.1}] 3
set i 4
foreach net {CLK RST_N PD ND} { track_label 1 $net $i; incr i }
foreach net {P N} { track_label 2 $net $i; incr i }
save drv
gds write drv.gds

# ================================================================ rcpole
# Bottom up: the transmission gates and the decoder (rows TN, TP around channel c2), channel c1,
# one row of the 56 resistor units with their series jumpers above and below, channel c0, and
# the two C0 arrays of stacked MIM pairs, common-centroid in columns.
set RCP [read_cell $root/cells/rcpole.sp rcpole]
set TP [mirror [concat \
    [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 end] {list [expr {-3.5-$k}] PS0P $k d}] \
    [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23} {list [expr {-15.5-$k}] PS1P $k d}]]]
lappend TP {-2.5 Pi1 0 s} {-1.5 Po1 0 s} {-0.5 Pb1 0 s} {0.5 Pb0 0 d} {1.5 Po0 0 d} {2.5 Pi0 0 d}
set TP [lsort -real -index 0 $TP]
set TN [mirror [concat \
    [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {list [expr {-4-$k}] NS0P $k d}] \
    [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23} {list [expr {-16-$k}] NS1P $k d}]]]
lappend TN {-3 Ni1 0 s} {-2 No1 0 s} {-1 Nb1 0 s} {1 Nb0 0 d} {2 No0 0 d} {3 Ni0 0 d}
set TN [lsort -real -index 0 $TN]
set NFING [count_fingers $TP $TN]
check_fingers rcpole $RCP

# resistor units: slot (pitch RP) -> chain. R0 in the middle, ABBA; F1 and F0 in pairs (p, -p)
# that hold one unit of each side, P at the signs below (centroids within 0.07 pitch)
set RP 7.9
set RUNITS {}
for {set i 0} {$i < 14} {incr i} { lappend RUNITS [list [expr {$i-6.5}] [expr {$i % 4 in {0 3} ? "R0P" : "R0N"}]] }
foreach p {7.5 8.5 9.5 10.5 11.5 12.5 13.5} sg {-1 -1 -1 1 -1 1 1} {
    lappend RUNITS [list [expr {$sg*$p}] R0F1P] [list [expr {-$sg*$p}] R0F1N]
}
for {set k 0} {$k < 14} {incr k} {
    set p [expr {14.5+$k}]; set sg [expr {$k % 4 in {0 3} ? 1 : -1}]
    lappend RUNITS [list [expr {$sg*$p}] R0F0P] [list [expr {-$sg*$p}] R0F0N]
}
# each chain's units in the order the schematic strings them: P chains from the right, N chains
# from the left, so that every chain ends on the side of its own half
set CHAINS {R0P R0N R0F1P R0F1N R0F0P R0F0N}
foreach ch $CHAINS {
    set xs [lsort -real [lmap u $RUNITS {if {[lindex $u 1] eq $ch} {lindex $u 0} else continue}]]
    if {[string index $ch end] eq "P"} { set xs [lreverse $xs] }
    set CHX($ch) $xs
    # its nets, from the schematic: unit k runs from node k to node k+1
    set n 0; set nodes {}
    while {[dict exists $RCP $ch$n]} { lappend nodes [lindex [dict get $RCP $ch$n nodes] 0]; incr n }
    lappend nodes [lindex [dict get $RCP $ch[expr {$n-1}] nodes] 1]
    if {$n != [llength $xs]} { error "rcpole: $ch has $n units in the schematic, [llength $xs] drawn" }
    set CHN($ch) $nodes
    set CHLEV($ch) [lsearch $CHAINS $ch]
}
# the unit as the generator draws it, with its heads read back
set ru [dict get $RCP R0P0]
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w [dict get $ru w] l [dict get $ru l] guard 1 viagl 100 viagr 100 viagt 0 viagb 0]
set rbb [lmap v [cellname list property $rcell FIXED_BBOX] {expr {$v/200.0}}]
load $rcell; save $rcell
set f [open $rcell.mag]; set txt [read $f]; close $f
set sec ""; set heads {}
foreach line [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $line -> sec]} continue
    if {$sec eq "xpolycontact" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
        lappend heads [expr {($y1+$y2)/400.0}]
    }
}
set heads [lsort -real $heads]
set HB [lindex $heads 0]; set HT [lindex $heads end]
# the MIM units
set ca [dict get $RCP C0Pa]; set cb [dict get $RCP C0Pb]
set mim1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [dict get $ca w] l [dict get $ca l]]
set mim2 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w [dict get $cb w] l [dict get $cb l]]
set bb1 [lmap v [cellname list property $mim1 FIXED_BBOX] {expr {$v/200.0}}]
set bb2 [lmap v [cellname list property $mim2 FIXED_BBOX] {expr {$v/200.0}}]
foreach c [list $mim1 $mim2] { load $c; save $c }

set hTN [row_height $RCP $TN bottom]; set hTP [row_height $RCP $TP top]
load rcpole
set yTN 0.0
set c2b [expr {$yTN + $hTN + 1.0}]
set c2t [expr {$c2b + 0.8 * 11 + 0.2}]
set_tracks c2 $c2t {{XP XN} {s1p s1n} {s0p s0n} f1b f0b f1 f0 f1i f0i FAST1 FAST0}
set yTP [expr {$c2t + 1.0 + $hTP}]
row $RCP $TN bottom $yTN c2 {{-99 99 VSSA}} {}
row $RCP $TP top    $yTP c2 {{-99 99 VDDA}} {}
set xt [expr {39.5 * $PITCH}]
rect m1 -290 [expr {$yTN-0.4}] 290 [expr {$yTN+0.2}]
rect m1 -$xt [expr {$yTP-0.2}] $xt [expr {$yTP+0.4}]
rect nwell [expr {-38.5*$PITCH-1.06}] [expr {$yTP-$hTP-0.27}] [expr {38.5*$PITCH+1.06}] [expr {$yTP+0.27}]

# channel c1, the resistor row, channel c0
set c1b [expr {$yTP + 1.5}]
set c1t [expr {$c1b + 0.8 * 2 + 0.2}]
set_tracks c1 $c1t {{P N} {s0p s0n}}
set yR [expr {$c1t + 1.0 + 17.7}]
set c0b [expr {$yR + 17.7 + 1.0}]
set c0t [expr {$c0b + 0.8 * 2 + 0.2}]
set_tracks c0 $c0t {{XP XN} {s1p s1n}}
proc level_y {side lev} {
    # jumper level lev above (side 1) or below (side -1) the heads; level 0 is on the heads
    global yR HT HB
    if {$lev == 0} { return [expr {$side > 0 ? $yR + $HT : $yR + $HB}] }
    return [expr {$yR + $side * (13.4 + 1.0 * ($lev - 1))}]
}
# a head's wire to its channel: metal1 to the track, via1 and via2 there
proc rdrop {ch x y net} {
    set ty $::TRKY($ch,$net)
    rect m1 [expr {$x-0.2}] [expr {min($y,$ty)-0.2}] [expr {$x+0.2}] [expr {max($y,$ty)+0.2}]
    via1 $x $ty; via2 $x $ty
    lappend ::XSPAN($ch,$net) $x
}
foreach u $RUNITS {
    lassign $u s ch
    set x [expr {$s * $RP}]
    bx [expr {$x + [lindex $rbb 0]}] [expr {$yR + [lindex $rbb 1]}] [expr {$x + [lindex $rbb 0]}] [expr {$yR + [lindex $rbb 1]}]
    getcell $rcell
    identify "${ch}_[string map {. p - m} $s]"
    # its ring on the VSSA line through the row
    via1 [expr {$x + [lindex $rbb 0]}] $yR; via1 [expr {$x + [lindex $rbb 2]}] $yR
}
set xr [expr {27.5 * $RP + 3.5}]
rect m2 -$xr [expr {$yR-0.25}] $xr [expr {$yR+0.25}]
foreach x [list [expr {-$xr+0.2}] [expr {$xr-0.2}]] { m2v $x $yTN $yR; via1 $x $yTN }
# the chains: unit k enters at its bottom head when k is even; jumpers at the chain's own level
foreach ch $CHAINS {
    set xs $CHX($ch); set nodes $CHN($ch); set n [llength $xs]; set lev $CHLEV($ch)
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        set xa [lindex $xs $k]; set xb [lindex $xs [expr {$k+1}]]
        set xa [expr {$xa * $RP}]; set xb [expr {$xb * $RP}]
        set hy [expr {$side > 0 ? $yR + $HT : $yR + $HB}]
        set ly [level_y $side $lev]
        foreach x [list $xa $xb] {
            rect m1 [expr {$x-0.25}] [expr {min($hy,$ly)-0.25}] [expr {$x+0.25}] [expr {max($hy,$ly)+0.25}]
            rect via1 [expr {$x-0.2}] [expr {$ly-0.2}] [expr {$x+0.2}] [expr {$ly+0.2}]
        }
        rect m2 [expr {min($xa,$xb)-0.25}] [expr {$ly-0.25}] [expr {max($xa,$xb)+0.25}] [expr {$ly+0.25}]
    }
    # the ends: the first unit's bottom head, the last unit's head on the side it leaves by
    set x0 [expr {[lindex $xs 0] * $RP}]
    rdrop c1 $x0 [expr {$yR + $HB}] [lindex $nodes 0]
    set xl [expr {[lindex $xs end] * $RP}]
    if {$n % 2} { rdrop c0 $xl [expr {$yR + $HT}] [lindex $nodes end] } \
    else        { rdrop c1 $xl [expr {$yR + $HB}] [lindex $nodes end] }
}
# XP, XN, s1 and s0 of each side down to the gates' channel, outside the rows
foreach {x net ch} {-234 XP c0 234 XN c0 -236 s1p c0 236 s1n c0 -238 s0p c1 238 s0n c1} {
    m2v $x $TRKY(c2,$net) $TRKY($ch,$net)
    via2 $x $TRKY($ch,$net); via2 $x $TRKY(c2,$net)
    lappend XSPAN($ch,$net) $x; lappend XSPAN(c2,$net) $x
}

# C0: 16 columns of 15 stacked pairs, P in columns c mod 4 = 0, 3 and N in the others; the top
# row holds 14 dummies (plates on VSSA) and one active pair of each side, columns 7 and 6
set PX 35.5; set PY 32.5
foreach side {P N} {
    foreach l {a b} {
        if {[dict get $RCP C0$side$l m] != 113} { error "rcpole: C0$side$l m = [dict get $RCP C0$side$l m]; the array below holds 113 a side" }
    }
}
set yB [expr {$c0t + 14.0}]
set y0 [expr {$yB + 15.4}]
# the second unit turned half round (its end contact to the left, clear of the first one's) and
# its cap 0.22 um left of the first one's: it covers the first one's contact and keeps 1.34 um
# from the first one's end contact
set m2dx -2.295
for {set c 0} {$c < 16} {incr c} {
    set xc [expr {($c - 7.5) * $PX}]
    set side [expr {$c % 4 in {0 3} ? "P" : "N"}]
    for {set r 0} {$r < 15} {incr r} {
        set yc [expr {$y0 + $r * $PY}]
        bx [expr {$xc + [lindex $bb1 0]}] [expr {$yc + [lindex $bb1 1]}] [expr {$xc + [lindex $bb1 0]}] [expr {$yc + [lindex $bb1 1]}]
        getcell $mim1; identify "C${side}a_${c}_$r"
        set x2 [expr {$xc + $m2dx}]
        bx [expr {$x2 - [lindex $bb2 2]}] [expr {$yc - [lindex $bb2 3]}] [expr {$x2 - [lindex $bb2 2]}] [expr {$yc - [lindex $bb2 3]}]
        getcell $mim2 180; identify "C${side}b_${c}_$r"
        set dummy [expr {$r == 14 && $c != 6 && $c != 7}]
        if {$dummy} {
            # the middle plate to the top plate through the second cap's end contact
            rect m5 [expr {$x2-16.5}] [expr {$yc-5}] [expr {$x2-13}] [expr {$yc+5}]
        } elseif {$r < 14 && !($r == 13 && $c != 6 && $c != 7)} {
            rect m4 [expr {$xc-14}] [expr {$yc+14}] [expr {$xc+13}] [expr {$yc+$PY-14}]
        }
        if {$r < 14} { rect m5 [expr {$x2-13}] [expr {$yc+14}] [expr {$x2+12}] [expr {$yc+$PY-14}] }
    }
    # to the buses below the array: P on metal4, N through via4 on metal5
    if {$side eq "P"} {
        rect m4 [expr {$xc-14}] [expr {$yB-8}] [expr {$xc+13}] [expr {$yB+1}]
    } else {
        rect m4 [expr {$xc-14}] [expr {$yB-3.7}] [expr {$xc+13}] [expr {$yB+1}]
        rect via4 [expr {$xc-2}] [expr {$yB-3.5}] [expr {$xc+2}] [expr {$yB-1.9}]
        rect m5 [expr {$xc-2.2}] [expr {$yB-12}] [expr {$xc+2.2}] [expr {$yB-1.7}]
    }
    # to the VSSA bus above
    set yt [expr {$y0 + 14 * $PY}]
    rect m5 [expr {$xc+$m2dx-13}] [expr {$yt+14}] [expr {$xc+$m2dx+12}] [expr {$yt+19.4}]
}
set xa0 [expr {-7.5 * $PX - 20}]; set xa1 [expr {7.5 * $PX + 17}]
set yt [expr {$y0 + 14 * $PY}]
rect m4 $xa0 [expr {$yB-8}] $xa1 [expr {$yB-6}]
rect m5 $xa0 [expr {$yB-12}] $xa1 [expr {$yB-10}]
rect m5 $xa0 [expr {$yt+17.4}] $xa1 [expr {$yt+19.4}]
# the bottom plates: one metal3 plane, tied to the top plates' bus and down to VSSA
rect m3 $xa0 [expr {$yB+0.2}] $xa1 [expr {$yt+19.4}]
rect via3 [expr {$xa0+0.5}] [expr {$yt+17.6}] [expr {$xa0+2.5}] [expr {$yt+19.2}]
rect m4   [expr {$xa0+0.3}] [expr {$yt+17.4}] [expr {$xa0+2.7}] [expr {$yt+19.4}]
rect via4 [expr {$xa0+0.5}] [expr {$yt+17.6}] [expr {$xa0+2.5}] [expr {$yt+19.2}]
foreach x [list [expr {$xa0-3}] [expr {$xa1+3}]] {
    rect m3 [expr {min($x,0) == $x ? $x-0.5 : $xa1}] [expr {$yB+0.2}] [expr {min($x,0) == $x ? $xa0 : $x+0.5}] [expr {$yB+2.2}]
    via2 $x [expr {$yB+1.2}]
    m2v $x $yTN [expr {$yB+1.2}]
    via1 $x $yTN
}
# XP up to its bus on metal4, XN to its bus on metal5
set yxp $TRKY(c0,XP)
rect m4 -102 [expr {$yxp-0.5}] -98 [expr {$yB-7}]
rect via3 -101.5 [expr {$yxp-0.2}] -98.5 [expr {$yxp+0.2}]
rect m3 -102 [expr {$yxp-0.3}] -98 [expr {$yxp+0.3}]
lappend XSPAN(c0,XP) -100
rect m3 98 [expr {$yxp-0.3}] 102 [expr {$yxp+0.3}]
rect via3 98.5 [expr {$yxp-0.2}] 101.5 [expr {$yxp+0.2}]
rect m4 98 [expr {$yxp-1}] 102 [expr {$yxp+1}]
rect via4 99 [expr {$yxp-0.8}] 101 [expr {$yxp+0.8}]
rect m5 98 [expr {$yxp-1}] 102 [expr {$yB-11}]
lappend XSPAN(c0,XN) 100
# the rails' extent for the VSSA straps
rect m1 [expr {$xa0-4}] [expr {$yTN-0.4}] [expr {$xa1+4}] [expr {$yTN+0.2}]

foreach ch {c0 c1 c2} { if {[info exists DROPS($ch)]} { tracks $ch } else { set DROPS($ch) {}; tracks $ch } }
proc track_label2 {ch net idx} {
    set xs [lsort -real $::XSPAN($ch,$net)]; set x [lindex $xs end]; set y $::TRKY($ch,$net)
    if {[string index $net end] in {P p}} { set x [lindex $xs end] } else { set x [lindex $xs 0] }
    port_label $net m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] $idx
}
track_label2 c1 P 1; track_label2 c1 N 2; track_label2 c0 XP 3; track_label2 c0 XN 4
track_label2 c2 FAST1 5; track_label2 c2 FAST0 6
port_label VDDA m1 -1 [expr {$yTP-0.1}] 1 [expr {$yTP+0.3}] 7
port_label VSSA m1 -1 [expr {$yTN-0.3}] 1 [expr {$yTN+0.1}] 8
save rcpole
gds write rcpole.gds

quit -noprompt
