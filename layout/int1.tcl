# ==============================================================================
# int1.tcl        layout of the first integrator (int1 with its OTA), SKY130
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl

set out_gds "build/layout/int1.gds"
if {[info exists env(INT1_GDS)]} { set out_gds $env(INT1_GDS) }

snap internal
drc off

# ------------------------------------------------------------------------------
# Small helpers (um)
# ------------------------------------------------------------------------------

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x0 y0 x1 y1} { box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um }
proc rect {layer x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; paint $layer }
# a via centred on (x, y), drawn by the kit's procs with their enclosures
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}
proc mcon {x y} {
    rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bx [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
}
proc bbox_um {} { return [lmap v [select bbox] {expr {$v * 0.005}}] }
proc tag {s} { return [string map {. p} $s] }

# ------------------------------------------------------------------------------
# Device cells: the kit's generators, and our own W = 1 um (or 2 um) res_high_po unit
# ------------------------------------------------------------------------------

# MOS, one finger, gate contact at the top (t) or bottom (b).  Returns the cell name and
# records the x of the source/drain strips and the y extents of strips and gate pad.
proc mos {type w l side} {
    set name "int1_[string map {_01v8 {}} $type]_w[tag $w]_l[tag $l]_$side"
    if {[info exists ::DEV($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
               [list w $w l $l nf 1 guard 0 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]]]
    sky130::sky130_fd_pr__${type}_draw $p
    set xs [expr {$l / 2.0 + 0.145}]
    bx [expr {-$xs - 0.01}] -300 [expr {-$xs + 0.01}] 300
    select area metal1
    set sb [bbox_um]
    bx -0.01 -300 0.01 300
    select area metal1
    set gb [bbox_um]
    select clear
    set ::DEV($name) [dict create xs $xs s0 [lindex $sb 1] s1 [lindex $sb 3] \
                          g0 [lindex $gb 1] g1 [lindex $gb 3] hw [expr {$l / 2.0 + 0.3}]]
    return $name
}

# res_high_po unit drawn here: xhrpoly body between xpc heads, li/m1 contacts on the heads
# (the kit's generator draws only 0.35 to 5.73 um; Magic adds the implant and RPM marker
# layers to the GDS).  The body is drawn 0.16 um short: Magic extracts l = l + 0.16
# (sky130A.tech).  One W = 1 unit drawn alone extracted as w=1 l=132.7, 42.47 kOhm in
# ngspice at tt, 27 C, the same as the schematic's unit.
proc resunit {w l} {
    set name "int1_rhp_w[tag $w]_l[tag $l]"
    set hl [expr {($l - 0.16) / 2.0}]
    set hw [expr {$w / 2.0}]
    if {![info exists ::DEV($name)]} {
        load $name -silent
        rect xhrpoly -$hw -$hl $hw $hl
        foreach s {1 -1} {
            rect xpc   -$hw [expr {$s * $hl}] $hw [expr {$s * ($hl + 2.16)}]
            rect viali [expr {-$hw + 0.08}] [expr {$s * ($hl + 0.085)}] [expr {$hw - 0.08}] [expr {$s * ($hl + 2.075)}]
            rect m1    [expr {-$hw + 0.05}] [expr {$s * ($hl + 0.055)}] [expr {$hw - 0.05}] [expr {$s * ($hl + 2.105)}]
        }
        set ::DEV($name) [dict create head [expr {$hl + 1.08}] top [expr {$hl + 2.105}] hw $hw]
    }
    return $name
}

# MIM unit from the kit's generator.  Records the metal3 plate, the capm extents and the x
# centre of the top plate's contact (tx).  Active units take ccov = 10 %: Magic counts the
# metal4 over the bottom plate as 84 aF/um2 of wiring although capm shields it, which at
# full cover adds 4 % of parasitic across every MIM; dummies keep the full cover.
proc mim {w l {ccov 100}} {
    set name "int1_mim_w[tag $w]_l[tag $l]_c$ccov"
    if {[info exists ::DEV($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                                                 [list w $w l $l ccov $ccov]]
    bx -200 -200 200 200
    select area metal3
    set m3 [bbox_um]
    select area mimcap
    set cm [bbox_um]
    select area mimcapcontact
    set ct [bbox_um]
    select clear
    set ::DEV($name) [dict create m3 $m3 cm $cm tx [expr {([lindex $ct 0] + [lindex $ct 2]) / 2.0}]]
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
# stub: channel, x, block, y relative to the block, net, layer (m1 or m3), width

proc stub {ch x blk yrel net {layer m1} {w 0.3}} {
    lappend ::STUBS($ch) [list $x $blk $yrel $net $layer $w]
    dict set ::NETCH($net) $ch 1
}

proc pack {ch} {
    set lo [dict create]; set hi [dict create]
    foreach s $::STUBS($ch) {
        lassign $s x blk yrel net
        if {![dict exists $lo $net] || $x < [dict get $lo $net]} { dict set lo $net $x }
        if {![dict exists $hi $net] || $x > [dict get $hi $net]} { dict set hi $net $x }
    }
    foreach net [dict keys $lo] {
        if {[info exists ::TX($net)]} { dict set lo $net $::TX($net) }
    }
    set order [lsort -real -index 1 [lmap n [dict keys $lo] {list $n [dict get $lo $n]}]]
    set ends {}
    foreach it $order {
        set net [lindex $it 0]
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 1.0 > [dict get $lo $net]} { incr k }
        if {$k == [llength $ends]} { lappend ends 0 }
        lset ends $k [dict get $hi $net]
        set ::TRACK($ch,$net) $k
        set ::SPAN($ch,$net) [list [dict get $lo $net] [dict get $hi $net]]
    }
    set ::NTRK($ch) [llength $ends]
    return [expr {1.0 + [llength $ends] * 2.0}]
}

# Draw a channel from y0 going dir (1 up, -1 down).  Each track lies between two vss shield
# lines: without them, uneven coupling from nets that follow the supply (cmr into o1n, s11
# into outp) cut int1's PSRR at 100 kHz from about 60 dB to 41 dB.
proc channel {ch y0 dir} {
    set nets {}
    set xmax 0
    foreach s $::STUBS($ch) {
        lassign $s x blk yrel net layer w
        set yt [expr {$y0 + $dir * (1.3 + $::TRACK($ch,$net) * 2.0)}]
        set xmax [expr {max($xmax, $x)}]
        set yb [expr {$::BY($blk) + $yrel}]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - $w / 2}] [expr {min($yb, $yt)}] [expr {$x + $w / 2}] [expr {max($yb, $yt)}]
            via 1 $x $yt
        } else {
            rect m3 [expr {$x - $w / 2}] [expr {min($yb, $yt)}] [expr {$x + $w / 2}] [expr {max($yb, $yt)}]
            via 2 $x $yt
        }
        if {$net ni $nets} { lappend nets $net }
    }
    for {set j 0} {$j <= $::NTRK($ch)} {incr j} {
        set ys [expr {$y0 + $dir * (0.3 + $j * 2.0)}]
        rect m2 [expr {$::TX(vss) - 0.25}] [expr {$ys - 0.2}] [expr {$xmax + 0.5}] [expr {$ys + 0.2}]
        via 2 $::TX(vss) $ys
        lappend ::TY(vss) $ys
    }
    foreach net $nets {
        set yt [expr {$y0 + $dir * (1.3 + $::TRACK($ch,$net) * 2.0)}]
        lassign $::SPAN($ch,$net) x0 x1
        rect m2 [expr {$x0 - 0.25}] [expr {$yt - 0.2}] [expr {$x1 + 0.25}] [expr {$yt + 0.2}]
        if {[info exists ::TX($net)]} {
            via 2 $::TX($net) $yt
            lappend ::TY($net) $yt
        }
    }
}

# ring of tap (ctype/dtype) whose centre line is the box x0 y0 x1 y1
proc ring {x0 y0 x1 y1 ctype dtype} {
    bx $x0 $y0 $x1 $y1
    sky130::guard_ring_draw $ctype $dtype
}

# ==============================================================================
# Netlist data (from build/cells/int1.spice and ota1.spice; OTA nets carry no prefix here)
# ==============================================================================

# nMOS row: name type W L  left(S) gate right(D); "-" = gap
set NROW {
    PAIR  - - - - - -
    MBLP  nfet_01v8 2.4 8 vss ib o1n
    MBLN  nfet_01v8 2.4 8 vss ib o1p
    MT    nfet_01v8 12 4 vss ib tail
    MB    nfet_01v8 12 4 vss ib ib
    M7a   nfet_01v8 12 4 vss ib outp
    M8a   nfet_01v8 12 4 vss ib outn
    M8b   nfet_01v8 12 4 vss ib outn
    M7b   nfet_01v8 12 4 vss ib outp
    M7c   nfet_01v8 12 4 vss ib outp
    M8c   nfet_01v8 12 4 vss ib outn
    ME    nfet_01v8 14.4 4 vss ib tailc
    M9    nfet_01v8_lvt 8 2 tailc cms cmfb
    M10   nfet_01v8_lvt 8 2 tailc vcm cmr
    MSRPN nfet_01v8_lvt 2 0.15 outn rst sp
    MSRNN nfet_01v8_lvt 2 0.15 outp rst sn
    MIRN  nfet_01v8 1 0.15 vss rst rstb
    MPD1  nfet_01v8 1 0.15 vss pd ib
    MI1   nfet_01v8 1 0.15 vss pd pdb
}
# input pair, four fingers of W = 15 each, ABBA ABBA between dummies
set PAIR {D A B B A A B B A D}
set PAIRNETS {A {tail sp o1n} B {tail sn o1p} D {vss vss vss}}

set PROW {
    LOAD  - - - - - -
    M5a   pfet_01v8_lvt 6 1 vdd o1n outp
    M6a   pfet_01v8_lvt 6 1 vdd o1p outn
    M6b   pfet_01v8_lvt 6 1 vdd o1p outn
    M5b   pfet_01v8_lvt 6 1 vdd o1n outp
    M5c   pfet_01v8_lvt 6 1 vdd o1n outp
    M6c   pfet_01v8_lvt 6 1 vdd o1p outn
    MPD4  pfet_01v8 1 0.5 vdd pdb o1n
    MPD5  pfet_01v8 1 0.5 vdd pdb o1p
    M11a  pfet_01v8_lvt 8 4 s11 cmfb cmfb
    M11b  pfet_01v8_lvt 8 4 s11 cmfb cmfb
    M11c  pfet_01v8_lvt 8 4 s11 cmfb cmfb
    M11d  pfet_01v8_lvt 8 4 s11 cmfb cmfb
    M12a  pfet_01v8_lvt 8 4 s12 cmr cmr
    M12b  pfet_01v8_lvt 8 4 s12 cmr cmr
    M12c  pfet_01v8_lvt 8 4 s12 cmr cmr
    M12d  pfet_01v8_lvt 8 4 s12 cmr cmr
    MPD2  pfet_01v8 1 0.5 vdd pdb cmfb
    MPD3  pfet_01v8 1 0.5 vdd pdb cmr
    MI2   pfet_01v8 2 0.5 vdd pd pdb
    MSRPP pfet_01v8_lvt 4 0.35 outn rstb sp
    MSRNP pfet_01v8_lvt 4 0.35 outp rstb sn
    MIRP  pfet_01v8 2 0.5 vdd rst rstb
}
set LOAD {D A B B A A B B A D}
set LOADNETS {A {s3 cmfb o1n} B {s4 cmfb o1p} D {vdd vdd vdd}}

# ==============================================================================
# 1. x layout and stubs
# ==============================================================================

set RP 2.0          ;# resistor pitch (W = 1 units)
set DX 1.5          ;# space between MOS fingers

# ---- resistor arrays -----------------------------------------------------------
# Rin/Rdac: 66 units.  Each string's units sit in pairs mirrored about the centre, so
# every string (and so Rdac/Rin of one side) has its centroid there; RINP and RINN
# keep one unpaired unit each, side by side at the centre.
proc spread {counts} {
    set all {}
    foreach {lab n} $counts {
        for {set j 0} {$j < $n} {incr j} { lappend all [list $lab [expr {($j + 0.5) / $n}]] }
    }
    return [lmap it [lsort -real -index 1 $all] {lindex $it 0}]
}
set half [spread {RINP 11 RDACN 5 RINN 11 RDACP 5}]
set right {}
foreach lab $half { set right [linsert $right 0 $lab] }
set MAIN [concat {DUM DUM} $half {RINP RINN} $right {DUM DUM}]

# OTA resistors, left of the Rin/Rdac array: Rz first, next to the trunks, because every
# 100 fF on o1p/o1n costs the differential loop about 5 degrees of phase margin
set OTAR {DUM RZP RZN DUM}
for {set i 0} {$i < 23} {incr i} { lappend OTAR RSP RSN }
lappend OTAR DUM RD3 RD4 RD11 RD12 DUM

# string nodes: name -> list of nodes, unit k between node k-1 and node k
proc chain {pre first last n} {
    set nodes [list $first]
    for {set k 1} {$k < $n} {incr k} { lappend nodes ${pre}_$k }
    lappend nodes $last
    return $nodes
}
set STR(RINP)  [chain rinp inp sp 23]
set STR(RINN)  [chain rinn inn sn 23]
set STR(RDACP) [chain rdacp dacp sn 10]
set STR(RDACN) [chain rdacn dacn sp 10]
set STR(RSP)   [chain rsp outp cms 23]
set STR(RSN)   [chain rsn outn cms 23]
set STR(RZP)   {zp o1n}
set STR(RZN)   {zn o1p}
set STR(RD3)   {s3 vdd}
set STR(RD4)   {s4 vdd}
set STR(RD11)  {s11 vdd}
set STR(RD12)  {s12 vdd}

set x 2.0
set RES {}
foreach arr [list $OTAR $MAIN] {
    foreach lab $arr {
        switch -glob $lab {
            RD[0-9]* { set w 2; set l 132.7 }
            RZ* { set w 1; set l 30 }
            default { set w 1; set l 132.7 }
        }
        set cell [resunit $w $l]
        set x [expr {$x + $w / 2.0}]
        if {$lab eq "DUM"} {
            set top vss; set bot vss
        } else {
            if {![info exists K($lab)]} { set K($lab) 0 }
            set k [incr K($lab)]
            set a [lindex $STR($lab) [expr {$k - 1}]]
            set b [lindex $STR($lab) $k]
            if {$k % 2} { set bot $a; set top $b } else { set top $a; set bot $b }
        }
        lappend RES [list $cell $x]
        set hd [dict get $DEV($cell) top]
        stub A  $x res [expr {-$hd + 0.8}] $bot
        stub B0 $x res [expr {$hd - 0.8}] $top
        set x [expr {$x + $w / 2.0 + ($w > 1 ? 1.6 : $RP - 1.0)}]
    }
    set x [expr {$x + 4.0}]
}
set RESX1 [expr {$x - 4.0}]
set RESHD [dict get $DEV([resunit 1 132.7]) top]
# guard ring around both arrays
set RRING [list 0.0 [expr {-$RESHD - 1.2}] $RESX1 [expr {$RESHD + 1.2}]]
stub B0 0.6 res [expr {$RESHD + 1.2}] vss
stub B0 [expr {$RESX1 - 0.6}] res [expr {$RESHD + 1.2}] vss

# ---- MOS rows ---------------------------------------------------------------------
# Lays a row out in x: returns {cell x left gate right} per finger, the row's end and the
# x extent of the common-centroid group (the entry whose type is "-").
proc row {spec group groupnets groupcell side} {
    set x 2.0
    set out {}
    set gx {}
    foreach {name type w l s gnet d} $spec {
        if {$type eq "-"} {
            set x [expr {$x + 2.5}]
            set x0 $x
            foreach lab $group {
                lassign [dict get $groupnets $lab] s gnet d
                set cell $groupcell
                set hw [dict get $::DEV($cell) hw]
                set x [expr {$x + $hw}]
                lappend out [list $cell $x $s $gnet $d]
                set x [expr {$x + $hw + $::DX}]
            }
            set gx [list [expr {$x0 - 1.2}] [expr {$x - $::DX + 1.2}]]
            set x [expr {$x + 2.5}]
            continue
        }
        set cell [mos $type $w $l $side]
        set hw [dict get $::DEV($cell) hw]
        set x [expr {$x + $hw}]
        lappend out [list $cell $x $s $gnet $d]
        set x [expr {$x + $hw + $::DX}]
    }
    return [list $out $x $gx]
}

set pc [mos nfet_01v8_lvt 15 4 b]
lassign [row $NROW $PAIR $PAIRNETS $pc b] NDEV NX1 PAIRX
set lc [mos pfet_01v8_lvt 8 4 t]
lassign [row $PROW $LOAD $LOADNETS $lc t] PDEV PX1 LOADX

# nMOS: strips' tops aligned on y = 0 of block N, gates down; pMOS: strips' bottoms on y = 0 of P
set NDEPTH 0
foreach dv $NDEV {
    lassign $dv cell x s gn d
    set dd $DEV($cell)
    set off [expr {-[dict get $dd s1]}]
    stub C0 [expr {$x - [dict get $dd xs]}] N -0.2 $s m1 0.23
    stub C0 [expr {$x + [dict get $dd xs]}] N -0.2 $d m1 0.23
    stub B1 $x N [expr {[dict get $dd g1] + $off - 0.1}] $gn m1 0.3
    set NDEPTH [expr {max($NDEPTH, -([dict get $dd g0] + $off))}]
}
set PHEIGHT 0
foreach dv $PDEV {
    lassign $dv cell x s gn d
    set dd $DEV($cell)
    set off [expr {-[dict get $dd s0]}]
    stub C1 [expr {$x - [dict get $dd xs]}] P 0.2 $s m1 0.23
    stub C1 [expr {$x + [dict get $dd xs]}] P 0.2 $d m1 0.23
    stub D  $x P [expr {[dict get $dd g0] + $off + 0.1}] $gn m1 0.3
    set PHEIGHT [expr {max($PHEIGHT, [dict get $dd g1] + $off)}]
}
# guard rings: nMOS row, the pair inside it, pMOS row (n-tap)
set NRING [list 0.6 [expr {-$NDEPTH - 1.4}] [expr {$NX1 + 0.4}] 1.4]
set PRNG  [list [expr {[lindex $PAIRX 0]}] [expr {-$NDEPTH - 0.8}] [lindex $PAIRX 1] 0.8]
stub C0 1.2 N 1.4 vss
stub C0 [expr {$NX1 - 0.2}] N 1.4 vss
stub C0 [expr {[lindex $PAIRX 0] + 0.7}] N 0.8 vss
set PRING [list 0.6 -1.4 [expr {$PX1 + 0.4}] [expr {$PHEIGHT + 1.4}]]
stub C1 1.2 P -1.4 vdd
stub C1 [expr {$PX1 - 0.2}] P -1.4 vdd

# ---- C1 array: row 0 and row 2 dummies, row 1 = D A B B A B A A B D -------------------
set cu [mim 35.2 35.2 10]
set cdum [mim 35.2 35.2 100]
lassign [dict get $DEV($cu) m3] m3x0 m3y0 m3x1 m3y1
lassign [dict get $DEV($cu) cm] cmx0 cmy0 cmx1 cmy1
set GAP 5.0
set PXC [expr {$m3x1 - $m3x0 + $GAP}]
set PYC [expr {$m3y1 - $m3y0 + $GAP}]
set CORE {D A B B A B A A B D}
set CNETS {A {sp outn} B {sn outp}}
set CX0 [expr {2.0 - $m3x0}]
proc cx {c} { expr {$::CX0 + $c * $::PXC} }
proc gapx {c} { expr {[cx $c] + $::m3x0 - $::GAP / 2.0} }   ;# gap left of column c
# block CAP: y = 0 at the bottom of row 0's plates
set yr0 [expr {-$m3y0}]
set yr1 [expr {$yr0 + $PYC}]
set yr2 [expr {$yr1 + $PYC}]
set yh  [expr {$yr1 + $m3y0 - $GAP / 2.0}]
for {set c 0} {$c < 10} {incr c} {
    set lab [lindex $CORE $c]
    if {$lab eq "D"} { continue }
    lassign [dict get $CNETS $lab] top bot
    stub D [expr {[gapx $c] + 0.8}] CAP 0 $bot m3 0.5
    stub D [expr {[gapx [expr {$c + 1}]] - 0.8}] CAP 0 $top m3 0.5
}
for {set c 0} {$c < 10} {incr c} { stub D [cx $c] CAP 0 vss m3 0.5 }
set CAPX1 [expr {[cx 9] + $m3x1}]

# ---- OTA caps: name w top bottom ------------------------------------------------
set OCAPS {CCP 60 zp outp CCN 60 zn outn CLP 30 outp vss CLN 30 outn vss CSP 20 cms outp CSN 20 cms outn}
set x 2.0
set OC {}
foreach {name w top bot} $OCAPS {
    set cell [mim $w $w 10]
    lassign [dict get $DEV($cell) m3] a0 b0 a1 b1
    lassign [dict get $DEV($cell) cm] c0 d0 c1 d1
    set xc [expr {$x - $a0}]
    lappend OC [list $cell $xc $top $bot]
    # block OC: y = 0 at the plates' bottom (all centred, so each unit's own)
    stub E [expr {$xc + $a0 + 1.5}] OC_$name 0 $bot m3 0.5
    stub E [expr {$xc + [dict get $DEV($cell) tx]}] OC_$name -1.5 $top m3 0.5
    set OCB($name) [list $b0 $c1 $d0]
    set x [expr {$xc + $a1 + 6.0}]
}

# ==============================================================================
# 2. trunks, channel packing and the vertical stack
# ==============================================================================

set PORTS {inp inn dacp dacn outp outn vcm ib rst pd vdd vss}
# Trunks nearest the blocks for the nets that load the OTA's high-impedance nodes most
set NEAR {o1n o1p cmfb cmr zp zn sp sn cms tail tailc}
set TNETS {}
foreach net [concat $NEAR [lsort [array names NETCH]]] {
    if {$net in $TNETS || ![info exists NETCH($net)]} { continue }
    if {[dict size $NETCH($net)] > 1 || $net in $PORTS} { lappend TNETS $net }
}
set i 0
foreach net $TNETS { set TX($net) [expr {-3.0 - $i * 2.0}]; incr i }

# Stack, bottom to top: channel A, resistor arrays, channels B0 (resistor tops) and B1 (nMOS
# gates), nMOS row, channels C0 and C1 (drains and sources), pMOS row, channel D (pMOS gates
# and C1), C1 array, channel E, OTA caps
foreach ch {A B0 B1 C0 C1 D E} { set H($ch) [pack $ch] }

set BY(res) 0.0
set yA [expr {-$RESHD - 2.5}]
set yB0 [expr {$RESHD + 2.5}]
set yB1 [expr {$yB0 + $H(B0) + 0.8}]
set BY(N) [expr {$yB1 + $H(B1) + 1.0 + $NDEPTH + 2.0}]
set yC0 [expr {$BY(N) + 2.5}]
set yC1 [expr {$yC0 + $H(C0) + 0.8}]
set BY(P) [expr {$yC1 + $H(C1) + 4.0}]
set yD [expr {$BY(P) + $PHEIGHT + 2.5}]
set BY(CAP) [expr {$yD + $H(D) + 2.0}]
set yE [expr {$BY(CAP) + $yr2 + $m3y1 + 2.0}]
set ytopE [expr {$yE + $H(E) + 2.0}]
foreach {name w top bot} $OCAPS { set BY(OC_$name) [expr {$ytopE + 1.5}] }

# ==============================================================================
# 3. drawing
# ==============================================================================

load int1 -silent
box values 0 0 0 0

# ---- resistors ----
foreach r $RES { lassign $r cell x; place $cell $x 0 }
lassign $RRING a b c d
ring $a $b $c $d psc psd
foreach {x y} [list 0.6 [expr {$RESHD + 1.2}] [expr {$RESX1 - 0.6}] [expr {$RESHD + 1.2}]] { mcon $x $y }

# ---- MOS ----
foreach dv $NDEV {
    lassign $dv cell x
    place $cell $x [expr {$BY(N) - [dict get $DEV($cell) s1]}]
}
foreach dv $PDEV {
    lassign $dv cell x
    place $cell $x [expr {$BY(P) - [dict get $DEV($cell) s0]}]
}
lassign $NRING a b c d
ring $a [expr {$BY(N) + $b}] $c [expr {$BY(N) + $d}] psc psd
lassign $PRNG a b c d
ring $a [expr {$BY(N) + $b}] $c [expr {$BY(N) + $d}] psc psd
lassign $PRING a b c d
ring $a [expr {$BY(P) + $b}] $c [expr {$BY(P) + $d}] nsc nsd
rect nwell [expr {$a - 1.0}] [expr {$BY(P) + $b - 1.0}] [expr {$c + 1.0}] [expr {$BY(P) + $d + 1.0}]
mcon 1.2 [expr {$BY(N) + 1.4}]
mcon [expr {$NX1 - 0.2}] [expr {$BY(N) + 1.4}]
mcon [expr {[lindex $PAIRX 0] + 0.7}] [expr {$BY(N) + 0.8}]
mcon 1.2 [expr {$BY(P) - 1.4}]
mcon [expr {$PX1 - 0.2}] [expr {$BY(P) - 1.4}]

# ---- C1 array ----
set y0 $BY(CAP)
for {set r 0} {$r < 3} {incr r} {
    set yc [expr {$y0 + [lindex [list $yr0 $yr1 $yr2] $r]}]
    for {set c 0} {$c < 10} {incr c} {
        set lab [expr {$r == 1 ? [lindex $CORE $c] : "D"}]
        set xc [cx $c]
        if {$lab eq "D"} {
            place $cdum $xc $yc
            # dummy: top plate joined to the bottom plate's metal4 strip
            rect m4 [expr {$xc + $cmx1 - 0.5}] [expr {$yc - 5}] [expr {$xc + $m3x1 - 0.2}] [expr {$yc + 5}]
            if {$r == 2 && $c < 9} {
                rect m3 [expr {$xc + $m3x1 - 0.5}] [expr {$yc - 0.5}] [expr {[cx [expr {$c + 1}]] + $m3x0 + 0.5}] [expr {$yc + 0.5}]
            }
            if {$r == 1} {
                rect m3 [expr {$xc - 0.5}] [expr {$y0 + $yr0 + $m3y1 - 0.5}] [expr {$xc + 0.5}] [expr {$y0 + $yr2 + $m3y0 + 0.5}]
            }
            continue
        }
        place $cu $xc $yc
        # bottom plate: down into the gap row, left to the gap column, down past row 0
        set xa [expr {$xc + $m3x0 + 2.0}]
        set xg [expr {[gapx $c] + 0.8}]
        rect m3 [expr {$xa - 0.25}] [expr {$y0 + $yh - 0.25}] [expr {$xa + 0.25}] [expr {$yc + $m3y0 + 0.5}]
        rect m3 [expr {$xg - 0.25}] [expr {$y0 + $yh - 0.25}] [expr {$xa + 0.25}] [expr {$y0 + $yh + 0.25}]
        rect m3 [expr {$xg - 0.25}] [expr {$y0}] [expr {$xg + 0.25}] [expr {$y0 + $yh + 0.25}]
        # top plate: metal4 down to a via3 in the gap row, right to the next gap column
        set xt [expr {$xc + [dict get $DEV($cu) tx]}]
        set xg2 [expr {[gapx [expr {$c + 1}]] - 0.8}]
        rect m4 [expr {$xt - 0.25}] [expr {$y0 + $yh - 0.2}] [expr {$xt + 0.25}] [expr {$yc + $cmy0 + 1.0}]
        via 3 $xt [expr {$y0 + $yh}]
        rect m3 [expr {$xt - 0.25}] [expr {$y0 + $yh - 0.25}] [expr {$xg2 + 0.25}] [expr {$y0 + $yh + 0.25}]
        rect m3 [expr {$xg2 - 0.25}] [expr {$y0}] [expr {$xg2 + 0.25}] [expr {$y0 + $yh + 0.25}]
    }
}

# ---- OTA caps ----
set i 0
foreach {name w top bot} $OCAPS {
    lassign [lindex $OC $i] cell xc
    incr i
    lassign $OCB($name) b0 c1 d0
    set yc [expr {$BY(OC_$name) - $b0}]
    place $cell $xc $yc
    set xt [expr {$xc + [dict get $DEV($cell) tx]}]
    rect m4 [expr {$xt - 0.25}] [expr {$BY(OC_$name) - 1.7}] [expr {$xt + 0.25}] [expr {$yc + $d0 + 1.0}]
    via 3 $xt [expr {$BY(OC_$name) - 1.5}]
}

# ---- channels ----
channel A  $yA -1
channel B0 $yB0 1
channel B1 $yB1 1
channel C0 $yC0 1
channel C1 $yC1 1
channel D  $yD 1
channel E  $yE 1

# ---- trunks, their vss shields (one right of each trunk, joined at the bottom) and port labels ----
set ylo 1e9; set yhi -1e9
foreach net $TNETS {
    set ys [lsort -real $TY($net)]
    set ylo [expr {min($ylo, [lindex $ys 0])}]
    set yhi [expr {max($yhi, [lindex $ys end])}]
}
set ystrap [expr {$ylo - 3.0}]
foreach net $TNETS {
    set ys [lsort -real $TY($net)]
    set x $TX($net)
    set yb [expr {$net eq "vss" ? $ystrap : [lindex $ys 0] - 1.5}]
    rect m3 [expr {$x - 0.25}] $yb [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.3}]
    rect m3 [expr {$x + 0.85}] $ystrap [expr {$x + 1.15}] [expr {$yhi + 1.0}]
}
# the strap must reach the vss trunk itself: LVS does not see floating shields
set xs0 [expr {min($TX([lindex $TNETS end]) + 0.85, $TX(vss) - 0.25)}]
rect m3 $xs0 [expr {$ystrap - 0.25}] [expr {$TX([lindex $TNETS 0]) + 1.15}] [expr {$ystrap + 0.25}]
set n 0
foreach net $PORTS {
    set ys [lsort -real $TY($net)]
    set y [expr {[lindex $ys 0] - 1.0}]
    bx $TX($net) $y $TX($net) $y
    label $net c metal3
    port make [incr n]
}

# ==============================================================================
# 4. write
# ==============================================================================
select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
puts "int1: wrote $out_gds"
quit -noprompt
