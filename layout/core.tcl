# ----------------------------------------------------------------------------
# core.tcl : Cuprix core layout, drawn with the kit's Magic generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um), named as in cells/core.sch
# ----------------------------------------------------------------------------
# MOS: total width and length; fingers are 2 um wide where the width allows
array set mos {
    MN1     {20     0.13}       MN2     {20     0.13}
    MP1     {40     0.13}       MP2     {40     0.13}
    MSW     {200    0.13}
    MB0     {32     0.13}       MB1     {64     0.13}       MB2     {128    0.13}
    MVP     {48     0.5}        MVN     {48     0.5}
    MCT     {4      0.13}
    MRXBP   {0.3    1.0}        MRXBN   {0.3    0.5}
    MDB1P   {16     0.13}       MDB1N   {8      0.13}
    MDB3P   {2      0.13}       MDB3N   {1      0.13}
    MDB2P   {8      0.13}       MDB2N   {4      0.13}
    MRXEP   {0.3    1.0}        MRXEN   {0.3    0.5}
    MRX0P   {0.3    1.0}        MRX0N   {0.3    0.5}
    MDC0P   {1      0.13}       MDC0N   {0.5    0.13}
    MDG0P   {8      0.13}       MDG0N   {4      0.13}
    MRX1P   {0.3    1.0}        MRX1N   {0.3    0.5}
    MDC1P   {1      0.13}       MDC1N   {0.5    0.13}
    MDG1P   {8      0.13}       MDG1N   {4      0.13}
    MRX2P   {0.3    1.0}        MRX2N   {0.3    0.5}
    MDC2P   {1      0.13}       MDC2N   {0.5    0.13}
    MDG2P   {8      0.13}       MDG2N   {4      0.13}
    MDS0P   {1      0.13}       MDS0N   {0.5    0.13}
    MDS1P   {1      0.13}       MDS1N   {0.5    0.13}
    MDS2P   {1      0.13}       MDS2N   {0.5    0.13}
}

# cap_cmim: side of one square unit
array set cap {
    CB      8.0         CBA     29.8        CBB     29.8
    CCP1    25.8        CCP2    25.8
    CVP     25.8        CVN     25.8
    CDM     25.8        CDV     25.8        CDL     25.8
}
set bankunits {0 1  1 2  2 4}   ;# CBk units a side

# rppd: length, all 0.5 um wide
array set res {
    RGP1    19.14       RGP2    19.14
    RSA     3.72        RSB     3.72
    RB0P    38.5        RB0N    38.5
    RB1P    38.5        RB1N    38.5
    RB2P    38.5        RB2N    38.5
    RVP     19.14       RVN     19.14
}
set rwidth  0.5
set finger  2.0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Wire of width w along a horizontal or vertical run (an L turns at x2 y1)
proc wire {layer w x1 y1 x2 y2} {
    if {$x1 != $x2 && $y1 != $y2} {
        wire $layer $w $x1 $y1 $x2 $y1
        wire $layer $w $x2 $y1 $x2 $y2
        return
    }
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Vias from metal lo up to metal hi; TopVia1 and TopVia2 need wide pads
proc stack {lo hi x y} {
    for {set m $lo} {$m < $hi} {incr m} {
        switch $m {
            5       { set s 0.62 }
            6       { set s 2.2 }
            default { set s 0.4 }
        }
        set h [expr {$s / 2.0}]
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        if {$m == 5} {
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
    }
}

proc pinlabel {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# Generate a kit device and read its label offsets from the saved cell
proc generate {gen args} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    if {![info exists ::labels($cell)]} {
        writeall force $cell
        set file [open $cell.mag]
        set scale 0.01
        set ::labels($cell) {}
        while {[gets $file line] >= 0} {
            if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
                set scale [expr {0.01 * $a / $b}]
            }
            if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} \
                    $line -> x1 y1 x2 y2 lab]} {
                lappend ::labels($cell) $lab [expr {($x1 + $x2) * $scale / 2}] \
                    [expr {($y1 + $y2) * $scale / 2}]
            }
        }
        close $file
    }
    return $cell
}

proc offset {cell lab} {
    foreach {l x y} $::labels($cell) { if {$l eq $lab} { return [list $x $y] } }
    error "no label $lab in $cell"
}

proc place {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
}

# ----------------------------------------------------------------------------
# MOS: drains combed to a Metal2 bar above, sources to one below, gates
# joined in Metal1 on both contact rows and brought out east on a Metal2 pad.
# xe is the x of the east-most diffusion strip. Sets pin(name,d|s) to
# {x1 x2 y} of the bar centre line and pin(name,g) to {x y}.
# Options: west puts the gate pad at the west end, and halfvia keeps each
# strip's Via1 on the half towards its own bar, so that drain and source
# Metal2 do not run side by side.
# ----------------------------------------------------------------------------
proc mos {name gen w nf l xe y {options {}}} {
    set vias {}
    if {"halfvia" in $options} { set vias {viasrc +50 viadrn -50} }
    set cell [generate $gen w $w l $l nf $nf guard 0 viagate 0 {*}$vias]
    if {$nf == 1} {
        set xs [list [lindex [offset $cell D] 0] [lindex [offset $cell S] 0]]
        set gxs [list [lindex [offset $cell G] 0]]
        set gy [lindex [offset $cell G] 1]
    } else {
        set x0 [lindex [offset $cell D0] 0]
        set pitch [expr {[lindex [offset $cell S1] 0] - $x0}]
        set xs {}
        set gxs {}
        for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x0 + $i * $pitch}] }
        for {set i 0} {$i < $nf} {incr i} { lappend gxs [lindex [offset $cell G$i] 0] }
        set gy [lindex [offset $cell G0] 1]
    }
    set x [expr {$xe - [lindex $xs end]}]
    place $name $cell $x $y
    set narrow [expr {$w < 0.4}]

    set yd [expr {$y + $gy + 0.55}]
    set ys [expr {$y - $gy - 0.55}]
    set gap [expr {"halfvia" in $options ? 0.2 : 0}]
    set dxs {}
    set sxs {}
    set i 0
    foreach sx $xs {
        set sx [expr {$x + $sx}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$sx - 0.1}] [expr {$y + $gap}] [expr {$sx + 0.1}] [expr {$yd + 0.4}]
            lappend dxs $sx
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$ys - 0.4}] [expr {$sx + 0.1}] [expr {$y - $gap}]
            lappend sxs $sx
        }
        incr i
    }
    set d1 [expr {[lindex $dxs 0] - 0.1}]
    set d2 [expr {[lindex $dxs end] + 0.1}]
    set s1 [expr {[lindex $sxs 0] - 0.1}]
    set s2 [expr {[lindex $sxs end] + 0.1}]
    rect metal2 $d1 $yd $d2 [expr {$yd + 0.4}]
    rect metal2 $s1 [expr {$ys - 0.4}] $s2 $ys

    # Narrow strips are short of Metal1 area: widen them outwards
    set xl [expr {$x + [lindex $xs end]}]
    set xg [expr {$xl + 0.6}]
    if {$narrow} {
        set xf [expr {$x + [lindex $xs 0]}]
        rect metal1 [expr {$xf - 0.35}] [expr {$y - 0.105}] [expr {$xf + 0.15}] [expr {$y + 0.105}]
        rect metal1 [expr {$xl - 0.15}] [expr {$y - 0.105}] [expr {$xl + 0.35}] [expr {$y + 0.105}]
        set xg [expr {$xl + 0.9}]
    }

    set g1 [expr {$x + [lindex $gxs 0] - 0.13}]
    set g2 [expr {$x + [lindex $gxs end] + 0.13}]
    if {"west" in $options} {
        set xg [expr {$x + [lindex $xs 0] - 0.6}]
        set top [list $xg $g2]
        set bottom [list [expr {$xg + 0.3}] $g2]
    } else {
        set top [list $g1 $xg]
        set bottom [list $g1 [expr {$xl + 0.3}]]
    }
    rect metal1 [lindex $top 0] [expr {$y + $gy - 0.08}] [lindex $top 1] [expr {$y + $gy + 0.08}]
    if {$narrow} {
        set gx [expr {$x + [lindex $gxs 0]}]
        rect metal1 [expr {$gx - 0.2}] [expr {$y - $gy - 0.33}] [expr {$gx + 0.2}] [expr {$y - $gy + 0.08}]
    } else {
        rect metal1 [lindex $bottom 0] [expr {$y - $gy - 0.08}] [lindex $bottom 1] [expr {$y - $gy + 0.08}]
    }
    stack 1 2 $xg [expr {$y + $gy}]

    set ::pin($name,d) [list $d1 $d2 [expr {$yd + 0.2}]]
    set ::pin($name,s) [list $s1 $s2 [expr {$ys - 0.2}]]
    set ::pin($name,g) [list $xg [expr {$y + $gy}]]
    set ::pin($name,x) [list [expr {$x + [lindex $xs 0]}] $xl]
}

proc pinx {name t} { return [lindex $::pin($name,$t) 0] }
proc piny {name t} { return [lindex $::pin($name,$t) end] }
proc barmid {name t} {
    return [expr {([lindex $::pin($name,$t) 0] + [lindex $::pin($name,$t) 1]) / 2.0}]
}

# MIM unit centred at x y, its top plate opened in TopMetal1
proc mim {name w x y} {
    set cell [generate cap_cmim w $w l $w]
    place $name $cell $x $y
    set h [expr {$w / 2.0 - 0.2}]
    rect metal6 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vertical rppd centred at x y; ends at pin(name,top|bot), already in Metal2
proc res {name l x y} {
    set cell [generate rppd w $::rwidth l $l bar 0 guard 0]
    place $name $cell $x $y
    set top [offset $cell R1]
    set bot [offset $cell R2]
    set ::pin($name,top) [list [expr {$x + [lindex $top 0]}] [expr {$y + [lindex $top 1]}]]
    set ::pin($name,bot) [list [expr {$x + [lindex $bot 0]}] [expr {$y + [lindex $bot 1]}]]
    foreach end {top bot} {
        lassign $::pin($name,$end) hx hy
        rect metal2 [expr {$hx - 0.3}] [expr {$hy - 0.25}] [expr {$hx + 0.3}] [expr {$hy + 0.25}]
    }
}

# Centre-to-head distance of a table rppd (the head contact sits 0.28 um past the body)
proc reach {name} { return [expr {$::res($name) / 2.0 + 0.28}] }

# Substrate and n-well tie strips, Metal1 on top
proc ptie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
proc ntie {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# MOS from the size table: fingers of 2 um, or one narrower finger
proc device {name gen xe y {parts 1} {inst ""} {options {}}} {
    lassign $::mos($name) w l
    set nf [expr {max(1, int(round($w / $parts / $::finger)))}]
    set wf [expr {$w / $parts / $nf}]
    if {$inst eq ""} { set inst $name }
    mos $inst $gen $wf $nf $l $xe $y $options
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
cellname rename (UNNAMED) core
load core
units microns
drc off

set n sg13_lv_nmos
set p sg13_lv_pmos
set axis_tie 3.3                    ;# ties and vss rails either side of the tank axis (y = 0)
set xswitch 298.0                   ;# west side of the L2 switch
set xeast [expr {$xswitch + 102}]   ;# east edge, towards the coils

# ----------------------------------------------------------------------------
# Varactors: MVP, MVN in one n-well at vtune, CVP/CVN, RVP/RVN, CDV, CDM
# ----------------------------------------------------------------------------
set xv 129.0
device MVP $p $xv 5.5
device MVN $p $xv -5.5
rect nwell 106 -8.5 131 8.5
ntie 107 -0.3 130 0.3
set xt [expr {[lindex $pin(MVP,x) 0] - 0.5}]
wire metal2 0.3 $xt -7.67 $xt 7.67
foreach name {MVP MVN} {
    foreach t {d s} {
        wire metal2 0.4 $xt [piny $name $t] [lindex $pin($name,$t) 1] [piny $name $t]
    }
}
stack 1 2 $xt 0
pinlabel vtune metal2 $xt 0

foreach side {1 -1} cv {CVP CVN} mv {MVP MVN} rv {RVP RVN} {
    set cy [expr {$side * 24.2}]
    mim $cv $cap($cv) 117.5 $cy
    rect metal5 131 [expr {$side * 12}] 134 [expr {$side * 14}]
    stack 1 5 133.2 [expr {$side * 13}]
    stack 2 3 [pinx $mv g] [piny $mv g]
    wire metal3 0.4 [pinx $mv g] [piny $mv g] 133.2 [expr {$side * 13}]
    res $rv $res($rv) 137 [expr {$side * (14.5 + [reach $rv])}]
    set near [expr {$side > 0 ? "bot" : "top"}]
    set far [expr {$side > 0 ? "top" : "bot"}]
    set yn [lindex $pin($rv,$near) 1]
    set yf [lindex $pin($rv,$far) 1]
    wire metal1 0.4 137 $yn 137 [expr {$side * 13}]
    wire metal1 0.4 137 [expr {$side * 13}] 133.2 [expr {$side * 13}]
    stack 2 4 137 $yf
    wire metal4 0.4 137 $yf 139.5 $yf
}
wire metal4 0.6 139.5 60 139.5 [lindex $pin(RVN,bot) 1]
pinlabel vvg metal4 139.5 0

# vvg and vmid decoupling, bottom plates on vss
mim CDV $cap(CDV) 117.5 53
mim CDM $cap(CDM) 117.5 82
rect metal5 104 39.5 131 95.5
rect metal5 100.5 60 104 62
stack 3 5 101.5 61
wire metal6 2.0 130 60 139.5 60
stack 4 6 139.5 60
pinlabel vmid metal6 117.5 82

# vlo decoupling south of CVN, bottom plate on vss
set xlo 101.8
mim CDL $cap(CDL) 117.5 -53
rect metal5 104 -66.5 131 -39.5
rect metal5 100.5 -54 104 -52
stack 4 5 101.5 -53
wire metal6 2.0 $xlo -53 105 -53
pinlabel vlo metal6 117.5 -53

# ----------------------------------------------------------------------------
# Bank: MB0..MB2 on the axis, CB units north (tp) and south (tn)
# ----------------------------------------------------------------------------
set bank {
    MB0 151.08 147 {142.75 151.25} 144
    MB1 170.16 162 {152.75 171.25} 154
    MB2 208.32 192 {172.75 211.25} 174
}
set k 0
foreach {mb xe xc plate xr} $bank {
    device $mb $n $xe 0
    lassign $plate x1 x2
    foreach side {1 -1} suffix {P N} bar {d s} {
        # units of this bit
        set count [lindex $bankunits [expr {2 * $k + 1}]]
        set c0 [expr {int(($x1 + 4.25 - 147) / 10.0 + 0.5)}]
        for {set u 0} {$u < $count} {incr u} {
            mim CB$k$suffix$u $cap(CB) [expr {147 + 10 * ($c0 + $u)}] [expr {$side * 15}]
        }
        rect metal5 $x1 [expr {$side * 10.35}] $x2 [expr {$side * 19.65}]
        rect metal5 [expr {$xc - 0.5}] [expr {$side * 7.5}] [expr {$xc + 0.5}] [expr {$side * 10.75}]
        stack 2 5 $xc [expr {$side * 8.2}]
        wire metal2 0.4 $xc [piny $mb $bar] $xc [expr {$side * 8.2}]
        # bias resistor: near end on the plate, far end on bs<k>
        set rb RB$k$suffix
        res $rb $res($rb) $xr [expr {$side * 41.73}]
        set near [expr {$side > 0 ? "bot" : "top"}]
        set far [expr {$side > 0 ? "top" : "bot"}]
        set yn [lindex $pin($rb,$near) 1]
        set yf [lindex $pin($rb,$far) 1]
        rect metal5 [expr {$xr - 0.5}] [expr {$side * 19.0}] [expr {$xr + 0.5}] [expr {$yn + $side * 0.2}]
        stack 2 5 $xr $yn
        stack 2 3 $xr $yf
        wire metal3 0.4 $xr $yf [expr {$xr + 2}] $yf
        stack 3 4 [expr {$xr + 2}] $yf
    }
    wire metal4 0.6 [expr {$xr + 2}] 61.26 [expr {$xr + 2}] -61.26
    stack 2 4 [pinx $mb g] [piny $mb g]
    set biasline($k) [expr {$xr + 2}]
    set gline($k) [pinx $mb g]
    incr k
}

# tp and tn: TopMetal1 over the unit rows, on to the pairs and the L2 switch
foreach side {1 -1} {
    rect metal6 130 [expr {$side * 11.55}] [expr {$xswitch - 5}] [expr {$side * 18.45}]
    rect metal6 221 [expr {$side * 8.5}] [expr {$xswitch - 5}] [expr {$side * 18.45}]
}

# ----------------------------------------------------------------------------
# Centre-tap pull-down
# ----------------------------------------------------------------------------
device MCT $n 217.0 0
stack 2 3 [barmid MCT d] [piny MCT d]
wire metal3 0.4 [barmid MCT d] [piny MCT d] [barmid MCT d] 0

# ct crosses the pairs and the L2 switch on TopMetal1, well above sa and sb.
# It climbs west of the vss bridge on Metal5 that runs along the axis.
set xct 247.0
wire metal3 0.4 [barmid MCT d] 0 $xct 0
stack 3 6 $xct 0
wire metal6 2.0 $xct 0 [expr {$xeast - 1.5}] 0
stack 3 6 [expr {$xeast - 1.5}] 0
wire metal3 0.4 [expr {$xeast - 1.5}] 0 $xeast 0
pinlabel ct metal3 [expr {$xeast - 0.5}] 0
stack 2 4 [pinx MCT g] [piny MCT g]
wire metal2 0.4 [barmid MCT s] [piny MCT s] [barmid MCT s] -$axis_tie
stack 2 3 [barmid MCT s] -$axis_tie

# ----------------------------------------------------------------------------
# Cross-coupled pairs, ABBA with dummies at the row ends
# ----------------------------------------------------------------------------
proc to_bus {x y side} {
    # from a Metal2 bar up to tp (side 1) or down to tn (side -1)
    if {$side > 0} {
        wire metal2 0.4 $x $y $x 9.5
        stack 2 6 $x 9.5
    } else {
        stack 2 4 $x $y
        wire metal4 0.4 $x $y $x -9.5
        stack 4 6 $x -9.5
    }
}
proc gate_to_bus {name side} {
    set x [pinx $name g]
    set y [piny $name g]
    stack 2 4 $x $y
    wire metal4 0.4 $x $y $x [expr {$side * 9.5}]
    stack 4 6 $x [expr {$side * 9.5}]
}
proc dummy {name gen xe rail} {
    mos $name $gen 2 2 0.13 $xe 0
    set xd [barmid $name d]
    set xs [barmid $name s]
    wire metal2 0.4 $xd [piny $name d] $xd $rail
    stack 2 3 $xd $rail
    wire metal2 0.4 $xs [piny $name s] $xs -$rail
    stack 2 3 $xs -$rail
    wire metal2 0.4 [pinx $name g] [piny $name g] [pinx $name g] $rail
    stack 2 3 [pinx $name g] $rail
}

dummy DN1 $n 224.5 $axis_tie
dummy DN2 $n 248.0 $axis_tie
foreach name {MN1 MN2 MN2 MN1} xe {229 234 239 244} part {a a b b} {
    set u $name$part
    device $name $n $xe 0 2 $u
    set side [expr {$name eq "MN1" ? 1 : -1}]
    to_bus [barmid $u d] [piny $u d] $side
    gate_to_bus $u [expr {-$side}]
    wire metal2 0.4 [barmid $u s] [piny $u s] [barmid $u s] -$axis_tie
    stack 2 3 [barmid $u s] -$axis_tie
}

rect nwell 250 -4.7 292 4.7
dummy DP1 $p 254.0 $axis_tie
dummy DP2 $p 286.0 $axis_tie
foreach name {MP1 MP2 MP2 MP1} xe {261 268 275 282} part {a a b b} {
    set u $name$part
    device $name $p $xe 0 2 $u
    set side [expr {$name eq "MP1" ? 1 : -1}]
    to_bus [barmid $u d] [piny $u d] $side
    set x [pinx $u g]
    set y [piny $u g]
    stack 2 4 $x $y
    wire metal4 0.4 $x $y $x [expr {-$side * 19.8}]
    lappend gp([expr {-$side}]) $x
    wire metal2 0.4 [barmid $u s] [piny $u s] [barmid $u s] -$axis_tie
    stack 2 3 [barmid $u s] -$axis_tie
}
foreach side {1 -1} {
    set y [expr {$side * $axis_tie}]
    ntie 251 [expr {$y - 0.3}] 291 [expr {$y + 0.3}]
    rect metal3 251 [expr {$y - 0.3}] 291 [expr {$y + 0.3}]
    foreach x {252 264.5 271.5 289.5} { stack 1 3 $x $y }
}
pinlabel itail metal3 252 -$axis_tie

# PMOS gates: AC-coupled from the opposite drain, biased from vgp
foreach side {1 -1} cc {CCP2 CCP1} rg {RGP2 RGP1} {
    set y [expr {$side * 19.8}]
    mim $cc $cap($cc) 270 [expr {$side * 35}]
    rect metal6 258 [expr {$side * 18.0}] 282 [expr {$side * 22.5}]
    rect metal5 269.5 $y 270.5 [expr {$side * 21.5}]
    stack 4 5 270 $y
    res $rg $res($rg) 288 [expr {$side * (21.5 + [reach $rg])}]
    set near [expr {$side > 0 ? "bot" : "top"}]
    set far [expr {$side > 0 ? "top" : "bot"}]
    set yn [lindex $pin($rg,$near) 1]
    set yf [lindex $pin($rg,$far) 1]
    wire metal4 0.4 [lindex $gp($side) 0] $y 288 $y
    stack 2 4 288 $yn
    wire metal4 0.4 288 $yn 288 $y
    stack 2 4 288 $yf
    wire metal4 0.4 288 $yf 290.5 $yf
}
wire metal4 0.6 290.5 [lindex $pin(RGP2,top) 1] 290.5 [lindex $pin(RGP1,bot) 1]
pinlabel vgp metal4 290.5 0

# ----------------------------------------------------------------------------
# L2 switch at the east edge: MSW on the axis, CBA north and CBB south
# ----------------------------------------------------------------------------
device MSW $n [expr {$xswitch + 80.25}] 0 1 MSW {west halfvia}
lassign $pin(MSW,x) xsw1 xsw2
set pitch 32.0
foreach side {1 -1} name {CBA CBB} lead {la lb} {
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set cx [expr {$xswitch + 16 + $pitch * $i}]
            mim $name$i$j $cap($name) $cx [expr {$side * (25 + $pitch * $j)}]
        }
    }
    set h [expr {$cap($name) / 2.0 - 0.2}]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set cx [expr {$xswitch + 16 + $pitch * $i}]
            set cy [expr {$side * (25 + $pitch * $j)}]
            if {$i < 2} { wire metal6 10 [expr {$cx + $h}] $cy [expr {$cx + $pitch - $h}] $cy }
            if {$j < 2} { wire metal6 10 $cx [expr {$cy + $side * $h}] $cx [expr {$cy + $side * ($pitch - $h)}] }
        }
    }

    # one bottom plate for the nine units, a Metal5 tab on each riser
    rect metal5 [expr {$xswitch + 0.5}] [expr {$side * 9.5}] [expr {$xswitch + 95.5}] [expr {$side * 104.5}]
    set bar [expr {$side > 0 ? "d" : "s"}]
    for {set x [expr {$xsw1 + 2}]} {$x < $xsw2} {set x [expr {$x + 8}]} {
        wire metal2 0.4 $x [piny MSW $bar] $x [expr {$side * 9.0}]
        stack 2 5 $x [expr {$side * 9.0}]
        rect metal5 [expr {$x - 0.2}] [expr {$side * 8.8}] [expr {$x + 0.2}] [expr {$side * 9.6}]
    }

    # la and lb leave the inner east unit on TopMetal2
    set ylead [expr {$side * 25}]
    rect metal6 [expr {$xswitch + 94}] [expr {$side * 20}] [expr {$xswitch + 101}] [expr {$side * 30}]
    stack 6 7 [expr {$xswitch + 99.5}] $ylead
    wire metal7 2.0 [expr {$xswitch + 99.5}] $ylead $xeast $ylead
    pinlabel $lead metal7 [expr {$xeast - 1}] $ylead

    # tp and tn cross on 4 um of TopMetal2, high above sa and sb and clear of
    # the la and lb top plates
    rect metal6 [expr {$xswitch - 11}] [expr {$side * 3.0}] [expr {$xswitch - 5}] [expr {$side * 18.45}]
    stack 6 7 [expr {$xswitch - 8}] [expr {$side * 5.0}]
    rect metal7 [expr {$xswitch - 11}] [expr {$side * 3.0}] $xeast [expr {$side * 7.0}]
}
pinlabel tp metal7 [expr {$xeast - 1}] 6.0
pinlabel tn metal7 [expr {$xeast - 1}] -6.0

# switch bias resistors west of MSW: the outer end up to the plate, the inner end to bl
set xr [expr {$xsw1 - 5}]
foreach name {RSA RSB} side {1 -1} {
    res $name $res($name) $xr [expr {$side * (4.97 + [reach $name])}]
    set yo [lindex $pin($name,[expr {$side > 0 ? "top" : "bot"}]) 1]
    stack 2 5 $xr $yo
    rect metal5 [expr {$xr - 0.2}] $yo [expr {$xr + 0.2}] [expr {$side * 9.6}]
}
wire metal2 0.4 $xr [lindex $pin(RSB,top) 1] $xr [lindex $pin(RSA,bot) 1]

# substrate ties along the switch, on vss from the west
set xv [expr {$xsw1 - 2}]
foreach side {1 -1} {
    set y [expr {$side * $axis_tie}]
    ptie [expr {$xv - 0.5}] [expr {$y - 0.3}] [expr {$xsw2 + 1}] [expr {$y + 0.3}]
    stack 1 5 $xv $y
}
wire metal5 1.0 $xv -$axis_tie $xv $axis_tie

# gsw and bl come down just east of vgp, over 5 um clear of the plates
set xgsw [expr {$xswitch - 5.5}]
set xbl [expr {$xswitch - 6.7}]
stack 3 4 $xgsw [piny MSW g]
wire metal3 0.4 $xgsw [piny MSW g] [pinx MSW g] [piny MSW g]
stack 2 3 [pinx MSW g] [piny MSW g]
stack 3 4 $xbl 0
wire metal3 0.4 $xbl 0 $xr 0
stack 2 3 $xr 0

# ----------------------------------------------------------------------------
# vss: substrate ties and Metal3 rails along the axis
# ----------------------------------------------------------------------------
foreach side {1 -1} {
    set y [expr {$side * $axis_tie}]
    rect metal3 100.5 [expr {$y - 0.3}] 250 [expr {$y + 0.3}]
    ptie 142.5 [expr {$y - 0.3}] 249 [expr {$y + 0.3}]
    foreach x {144 155 166 180 200 214 221.5} { stack 1 3 $x $y }
    stack 3 5 249.6 $y
}
wire metal4 0.6 101.5 -53 101.5 61
stack 3 4 101.5 $axis_tie
stack 3 4 101.5 -$axis_tie
pinlabel vss metal3 101 $axis_tie

# on to the switch's ties on Metal5, under the PMOS pair
wire metal5 1.0 249.6 -$axis_tie 249.6 $axis_tie
wire metal5 1.0 249.6 0 $xv 0

# ----------------------------------------------------------------------------
# Receivers and drivers: one row of inverters along the north edge
# ----------------------------------------------------------------------------
set yn 114.0
set yp 120.0
set track(A) 124.5
set track(B) 125.5
set yvmid 126.3
set ytop 127.0
set yvlo 109.6

# P  N  input  output  P source  N source  link track  exit track y
set inverters {
    MRXBP MRXBN band    rxb  avdd  vss  A  -
    MDB1P MDB1N rxb     gsw  avdd  vss  -  108.5
    MDB3P MDB3N rxb     gb   avdd  vss  B  -
    MDB2P MDB2N gb      bl   vmid  vlo  -  107.7
    MRXEP MRXEN core_en rxe  avdd  vss  -  106.9
    MRX0P MRX0N code0   rx0  avdd  vss  A  -
    MDC0P MDC0N rx0     sd0  avdd  vss  B  -
    MDG0P MDG0N sd0     g0   avdd  vss  -  106.1
    MDS0P MDS0N rx0     bs0  vmid  vlo  -  105.3
    MRX1P MRX1N code1   rx1  avdd  vss  A  -
    MDC1P MDC1N rx1     sd1  avdd  vss  B  -
    MDG1P MDG1N sd1     g1   avdd  vss  -  104.5
    MDS1P MDS1N rx1     bs1  vmid  vlo  -  103.7
    MRX2P MRX2N code2   rx2  avdd  vss  A  -
    MDC2P MDC2N rx2     sd2  avdd  vss  B  -
    MDG2P MDG2N sd2     g2   avdd  vss  -  102.9
    MDS2P MDS2N rx2     bs2  vmid  vlo  -  102.1
}
set ybias [lindex $pin(RB0P,top) 1]
array set destination [list \
    gsw [list $xgsw [piny MSW g]]    bl  [list $xbl 0] \
    rxe [list [pinx MCT g] [piny MCT g]] \
    g0  [list $gline(0) 1.22]        g1  [list $gline(1) 1.22]        g2  [list $gline(2) 1.22] \
    bs0 [list $biasline(0) $ybias]   bs1 [list $biasline(1) $ybias]   bs2 [list $biasline(2) $ybias]]

set k 0
set xvmid 113
foreach {mp mn in out supply nsupply link exit} $inverters {
    set xe [expr {103 + 7 * $k}]
    device $mn $n $xe $yn
    device $mp $p $xe $yp
    set xg [pinx $mn g]
    set ym [expr {($yn + $yp) / 2}]

    # output between the two devices
    set xo [barmid $mn d]
    set xs [barmid $mp s]
    stack 2 3 $xo [piny $mn d]
    stack 2 3 $xs [piny $mp s]
    wire metal3 0.4 $xo [piny $mn d] $xo $ym
    wire metal3 0.4 $xo $ym $xs $ym
    wire metal3 0.4 $xs $ym $xs [piny $mp s]
    stack 3 4 $xo $ym
    set outx($out) $xo
    if {$link ne "-"} {
        wire metal4 0.4 $xo $ym $xo $track($link)
        stack 3 4 $xo $track($link)
        set linky($out) $track($link)
    }
    if {$exit ne "-"} {
        lassign $destination($out) xd yd
        if {abs($xo - $xd) < 1.0} {
            wire metal3 0.4 $xo $ym $xd $ym
            stack 3 4 $xd $ym
            set xo $xd
        }
        wire metal4 0.4 $xo $ym $xo $exit
        stack 3 4 $xo $exit
        wire metal3 0.4 $xo $exit $xd $exit
        stack 3 4 $xd $exit
        wire metal4 0.4 $xd $exit $xd $yd
    }

    # input: the joined gates rise to their link track or to the north edge
    set yg [piny $mn g]
    if {[info exists outx($in)]} {
        set yi $linky($in)
        wire metal2 0.3 $xg $yg $xg $yi
        stack 2 3 $xg $yi
        wire metal3 0.4 $outx($in) $yi $xg $yi
    } else {
        wire metal2 0.3 $xg $yg $xg $ytop
        pinlabel $in metal2 $xg [expr {$ytop - 0.2}]
    }

    # supplies
    set x [barmid $mp d]
    if {$supply eq "avdd"} {
        wire metal2 0.4 $x [piny $mp d] $x [expr {$yp + 3.3}]
        stack 1 2 $x [expr {$yp + 3.3}]
    } else {
        wire metal2 0.4 $x [piny $mp d] $x $yvmid
        stack 2 5 $x $yvmid
        set xvmid $x
    }
    set x [barmid $mn s]
    if {$nsupply eq "vss"} {
        wire metal2 0.4 $x [piny $mn s] $x [expr {$yn - 3.3}]
        stack 1 2 $x [expr {$yn - 3.3}]
    } else {
        wire metal2 0.4 $x [piny $mn s] $x $yvlo
        set xvlo $x
    }
    incr k
}
set xrow [expr {103 + 7 * ($k - 1)}]

# wells and ties of the row
rect nwell 99 [expr {$yp - 1.8}] [expr {$xrow + 4}] [expr {$yp + 4.2}]
ntie 100 [expr {$yp + 3.0}] [expr {$xrow + 3}] [expr {$yp + 3.6}]
pinlabel avdd metal1 100.5 [expr {$yp + 3.3}]
ptie 100 [expr {$yn - 3.6}] [expr {$xrow + 3}] [expr {$yn - 3.0}]

# vmid from CDM's top plate to the P sources
wire metal5 1.0 113 $yvmid $xvmid $yvmid
stack 5 6 113 $yvmid
wire metal6 2.0 113 90 113 $yvmid

# vlo up the west edge from CDL, then a Metal2 rail under the tie strip
wire metal2 0.4 106 $yvlo $xvlo $yvlo
stack 2 5 106 $yvlo
wire metal5 1.0 $xlo $yvlo 106 $yvlo
stack 5 6 $xlo $yvlo
wire metal6 2.0 $xlo -53 $xlo $yvlo

# vss from the axis
wire metal4 0.6 101.5 61 101.5 [expr {$yn - 3.3}]
stack 1 4 101.5 [expr {$yn - 3.3}]

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
writeall force core
gds write core_magic.gds
quit -noprompt
