drc off
units internal
snap internal
cellname rename (UNNAMED) tp_core
load tp_core
tech unlock *

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y {w 0} {h 0}} {
    array set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set hw [expr {max($w, $size($kind)) / 2.0}]
    set hh [expr {max($h, $size($kind)) / 2.0}]
    box [expr {$x - $hw}]um [expr {$y - $hh}]um [expr {$x + $hw}]um [expr {$y + $hh}]um
    switch $kind {
        mcon {sky130::mcon_draw}
        via1 {sky130::via1_draw}
        via2 {sky130::via2_draw}
        via3 {sky130::via3_draw}
    }
}

# via stack from m1 (1), m2 (2) or m3 (3) up to m4, with pads for the area rule
proc stack {x y from to} {
    set vias {1 via1 2 via2 3 via3}
    for {set i $from} {$i < $to} {incr i} {
        via [dict get $vias $i] $x $y
        if {$i > $from} {rect m$i [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
    }
}

proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# device placement, centred on x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {round($x * 200) - $cx + [lindex $b 0]}]i [expr {round($y * 200) - $cy + [lindex $b 1]}]i
    select clear
}

# device sizes from the schematic's netlist
set netlist [file join [file dirname [file normalize [info script]]] .. build netlist tp_core.spice]
set channel [open $netlist]
foreach line [split [string map {"\n+" " "} [read $channel]] \n] {
    if {![regexp {^X(\w+) } $line -> name]} continue
    set w [set l [set nf 1]]
    regexp { W=([0-9.]+)} $line -> w
    regexp { L=([0-9.]+)} $line -> l
    regexp { nf=([0-9]+)} $line -> nf
    set size($name) [list $w $l $nf]
}
close $channel

# fingers of at most 7.5 um: a wider device is split in two until it fits
proc fingers {name} {
    lassign $::size($name) w l nf
    while {$w / $nf > 7.5} {set nf [expr {$nf * 2}]}
    list [expr {$w / double($nf)}] $l $nf
}

proc pitchof {l nf} {
    if {$l < 0.185} {return [expr {$nf > 1 ? 0.48 : 0.44}]}
    expr {$l + 0.29}
}

# transistors: strips are the source and drain contacts, numbered from the left
proc mos {name model x y w l nf} {
    place $name sky130_fd_pr__$model $x $y w $w l $l nf $nf guard 0 viagate 0
    set pitch [pitchof $l $nf]
    set half [expr {round($w * 100) / 200.0}]
    set pad [expr {$half + ([string match p* $model] ? 0.32 : 0.275)}]
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch half $half pad $pad \
        padw [expr {max($l / 2.0, 0.165)}] alternate [expr {$l < 0.26 && $nf > 1}]]
}

proc d {name key} {dict get $::dev($name) $key}

# placement from the sizes alone: half the strip span, half the finger width, and the
# centre of a device placed gap um past the last strip of another
proc span {name} {
    lassign [fingers $name] w l nf
    expr {$nf * [pitchof $l $nf] / 2.0}
}
proc half {name} {expr {round([lindex [fingers $name] 0] * 100) / 200.0}}
proc device {name model x y} {mos $name $model $x $y {*}[fingers $name]}
proc next {prev gap name} {expr {[d $prev x] + [span $prev] + $gap + [span $name]}}
proc last {name} {sx $name [d $name nf]}

proc sx {name k} {expr {[d $name x] + ($k - [d $name nf] / 2.0) * [d $name pitch]}}

proc fx {name f} {expr {[d $name x] + ($f - ([d $name nf] - 1) / 2.0) * [d $name pitch]}}

# contact row of the gate, 1 above the channel, -1 below
proc gy {name side} {expr {[d $name y] + $side * [d $name pad]}}

proc hasgate {name f side} {
    if {![d $name alternate]} {return 1}
    expr {($f % 2 == 1) == ($side > 0)}
}

# li bar over the gate contacts of fingers first..last on one side
proc gatebar {name side first last {x1 {}} {x2 {}}} {
    set fs {}
    for {set f $first} {$f <= $last} {incr f} {
        if {[hasgate $name $f $side]} {lappend fs $f}
    }
    set w [d $name padw]
    if {$x1 eq {}} {set x1 [expr {[fx $name [lindex $fs 0]] - $w}]}
    if {$x2 eq {}} {set x2 [expr {[fx $name [lindex $fs end]] + $w}]}
    set y [gy $name $side]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# both gate bars joined by a li column past one end, taken to a m2 pad at the device centre
proc gateend {name end {dy 0}} {
    set nf [d $name nf]
    if {$end > 0} {
        set x [expr {[sx $name $nf] + 0.5}]
        gatebar $name 1 0 [expr {$nf - 1}] {} [expr {$x + 0.085}]
        gatebar $name -1 0 [expr {$nf - 1}] {} [expr {$x + 0.085}]
    } else {
        set x [expr {[sx $name 0] - 0.5}]
        gatebar $name 1 0 [expr {$nf - 1}] [expr {$x - 0.085}] {}
        gatebar $name -1 0 [expr {$nf - 1}] [expr {$x - 0.085}] {}
    }
    rect li [expr {$x - 0.085}] [expr {[gy $name -1] - 0.085}] [expr {$x + 0.085}] [expr {[gy $name 1] + 0.085}]
    via mcon $x [expr {[d $name y] + $dy}]
    via via1 $x [expr {[d $name y] + $dy}]
    return $x
}

# gate bar taken to a m2 track through a m1 stub at strip k
proc gatestub {name side k ytrack} {
    set x [sx $name $k]
    set y [gy $name $side]
    box [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    paint mcon
    rect m1 [expr {$x - 0.145}] [expr {min($y, $ytrack) - 0.115}] [expr {$x + 0.145}] [expr {max($y, $ytrack) + 0.115}]
    via via1 $x $ytrack
}

# dummy finger f tied to strip k by li
proc tiegate {name f k side} {
    set x [sx $name $k]
    set y [gy $name $side]
    set e [expr {[d $name y] + $side * [d $name half]}]
    rect li [expr {$x - 0.085}] [expr {min($e, $y - 0.085)}] [expr {$x + 0.085}] [expr {max($e, $y + 0.085)}]
    set fxx [fx $name $f]
    rect li [expr {min($x, $fxx) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $fxx) + 0.085}] [expr {$y + 0.085}]
}

# strip k taken up or down on m1 to a m2 track
proc sd {name k ytrack} {
    set x [sx $name $k]
    set side [expr {$ytrack > [d $name y] ? 1 : -1}]
    set e [expr {[d $name y] + $side * [d $name half]}]
    rect m1 [expr {$x - 0.115}] [expr {min($e, $ytrack)}] [expr {$x + 0.115}] [expr {max($e, $ytrack)}]
    via via1 $x $ytrack
}

# strips first..last joined by a m1 bar on a m2 track
proc comb {name first last ytrack} {
    set side [expr {$ytrack > [d $name y] ? 1 : -1}]
    set e [expr {[d $name y] + $side * [d $name half]}]
    for {set k $first} {$k <= $last} {incr k} {
        set x [sx $name $k]
        rect m1 [expr {$x - 0.115}] [expr {min($e, $ytrack)}] [expr {$x + 0.115}] [expr {max($e, $ytrack)}]
    }
    rect m1 [expr {[sx $name $first] - 0.115}] [expr {$ytrack - 0.15}] [expr {[sx $name $last] + 0.115}] [expr {$ytrack + 0.15}]
    for {set k $first} {$k <= $last} {incr k 2} {
        via via1 [sx $name $k] $ytrack
    }
}

proc track {x1 x2 y} {hwire m2 $x1 $x2 $y 0.4}

# vertical tap column with its m1, psc in p-substrate or p-well, nsc in n-well
proc tap {x y1 y2 {kind psc}} {
    box [expr {$x - 0.085}]um ${y1}um [expr {$x + 0.085}]um ${y2}um
    paint $kind
    box [expr {$x - 0.085}]um [expr {$y1 - 0.08}]um [expr {$x + 0.085}]um [expr {$y2 + 0.08}]um
    paint li
    box [expr {$x - 0.21}]um [expr {$y1 - 0.21}]um [expr {$x + 0.21}]um [expr {$y2 + 0.21}]um
    paint [expr {$kind eq "psc" ? "psd" : "nsd"}]
    box [expr {$x - 0.085}]um [expr {$y1 + 0.2}]um [expr {$x + 0.085}]um [expr {$y2 - 0.2}]um
    sky130::mcon_draw
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# ---------------------------------------------------------------------------
# filter and decoupling capacitors
set unit [expr {double([lindex $size(CP0) 0])}]
set pitch [expr {$unit + 3.0}]
set ych 92.5
set half 4.6
set row(0) [expr {$ych - $half - $unit / 2}]
set row(1) [expr {$ych + $half + $unit / 2}]

proc capx {column} {expr {($column - 1.5) * $::pitch}}

# rows AABB over BBAA: common centroid, each unit between two others at equal spacing
set units {
    CP0 0 0 A  CP1 0 1 A  CN0 0 2 B  CN1 0 3 B
    CN2 1 0 B  CN3 1 1 B  CP2 1 2 A  CP3 1 3 A
}
foreach {name r c kind} $units {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {[capx $c] + 0.73}] $row($r) w $unit l $unit
}

# channel between the rows: slot L holds PU (m2) under OUTP (m4), slot U PD under OUTN,
# and every unit reaches its slot through a m3 tab (bottom plate) and a m4 tab (top plate)
set slotl [expr {$ych - 1.4}]
set slotu [expr {$ych + 1.4}]
set ctop0 [expr {$ych - $half}]
set cbot1 [expr {$ych + $half}]
set arrayx [expr {[capx 3] + 9.5}]
set edgex 68.0

proc bottomtab {x from slot} {
    vwire m3 $x $from $slot 1.0
    via via2 $x $slot 0.8 0.8
}

proc toptab {x from slot} {
    vwire m4 $x $from $slot 1.0
}

# m4 tab that crosses the nearer slot on m3; dir is 1 from row 0, -1 from row 1
proc hoptab {x from dir to} {
    set near [expr {$::ych - $dir * 2.94}]
    set far [expr {$::ych + $dir * 0.08}]
    vwire m4 $x $from [expr {$near + $dir * 0.16}] 1.0
    via via3 $x $near
    vwire m3 $x [expr {$near - $dir * 0.1}] [expr {$far + $dir * 0.1}] 0.5
    via via3 $x $far
    vwire m4 $x [expr {$far - $dir * 0.16}] $to 1.0
}

foreach {name r c kind} $units {
    set x [capx $c]
    if {$r == 0} {
        set from [expr {$ctop0 - 0.5}]
        if {$kind eq "A"} {
            bottomtab [expr {$x - 9}] $from $slotl
            toptab [expr {$x + 3}] $from $slotl
        } else {
            bottomtab [expr {$x - 9}] $from $slotu
            hoptab [expr {$x + 3}] $from 1 $slotu
        }
    } else {
        set from [expr {$cbot1 + 0.5}]
        if {$kind eq "B"} {
            bottomtab [expr {$x + 9}] $from $slotu
            toptab [expr {$x - 3}] $from $slotu
        } else {
            bottomtab [expr {$x + 9}] $from $slotl
            hoptab [expr {$x - 3}] $from -1 $slotl
        }
    }
}
foreach layer {m2 m4} {
    hwire $layer [expr {0.5 - $edgex}] $arrayx $slotl 2.0
    hwire $layer [expr {-$arrayx}] [expr {$edgex - 0.5}] $slotu 2.0
}

# ---------------------------------------------------------------------------
# reset pair, its RSB copies and the clamps in one p-well on VCM inside deep n-well
set ya 39.6
set yb [expr {$ya - 7.7}]
set yc [expr {$yb - 8.3}]
set yd [expr {$yc - 8.3}]
set ye [expr {$yd - 4.5}]

# each row: two dummy fingers at each end sharing the diffusion, then the two devices'
# fingers with drains in P N N P order; every gate stub sits between a P and an N drain
lassign [fingers MRP] pairw pairl pairnf
set rownf [expr {2 * $pairnf + 4}]
set lastsrc [expr {2 * $pairnf + 2}]
set order {}
set evens {}
set odds {}
for {set i 0} {$i < $pairnf} {incr i} {lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "P" : "N"}]}
for {set k 4} {$k <= 2 * $pairnf} {incr k 4} {lappend evens $k}
for {set k 5} {$k < $lastsrc} {incr k 6} {lappend odds $k}

proc pairrow {name y} {
    global pairw pairl rownf
    mos $name nfet_01v8 0 $y $pairw $pairl $rownf
    gatebar $name 1 3 [expr {$rownf - 3}]
    gatebar $name -1 2 [expr {$rownf - 4}]
    tiegate $name 0 0 -1
    tiegate $name 1 1 1
    tiegate $name [expr {$rownf - 2}] [expr {$rownf - 1}] -1
    tiegate $name [expr {$rownf - 1}] $rownf 1
}

pairrow MR $ya
foreach k $evens {gatestub MR 1 $k [expr {$ya + 3.25}]}
foreach k $odds {gatestub MR -1 $k [expr {$ya - 3.25}]}
for {set i 0} {$i < $pairnf} {incr i} {
    sd MR [expr {2 * $i + 3}] [expr {$ya + ([lindex $order $i] eq "P" ? 4.45 : 5.05)}]
}
for {set k 4} {$k < $lastsrc} {incr k 2} {sd MR $k [expr {$ya - 3.85}]}
comb MR 0 2 [expr {$ya - 3.85}]
comb MR $lastsrc $rownf [expr {$ya - 3.85}]

pairrow MD $yb
foreach k $odds {gatestub MD 1 $k [expr {$yb + 3.25}]}
foreach k $evens {gatestub MD -1 $k [expr {$yb - 3.25}]}
for {set k 0} {$k <= $rownf} {incr k} {
    sd MD $k [expr {$yb + ($k % 2 == 0 ? 3.85 : -3.85)}]
}

pairrow MC $yc
foreach k $odds {gatestub MC 1 $k [expr {$yc + 3.25}]}
foreach k $evens {gatestub MC -1 $k [expr {$yc - 3.25}]}
for {set i 0} {$i < $pairnf} {incr i} {
    sd MC [expr {2 * $i + 3}] [expr {$yc - ([lindex $order $i] eq "P" ? 4.45 : 5.05)}]
}
for {set k 4} {$k < $lastsrc} {incr k 2} {sd MC $k [expr {$yc + 3.85}]}
comb MC 0 2 [expr {$yc + 3.85}]
comb MC $lastsrc $rownf [expr {$yc + 3.85}]

# clamp charge dummies: VCM copies inside, PU and PD copies outside past the clamp drains,
# one gate bar
set x [expr {[span MNUV] + 0.7}]
device MNUV nfet_01v8 -$x $yd
device MNDV nfet_01v8 $x $yd
set x [expr {[sx MC 3] - 0.6 - [span MNUD]}]
device MNUD nfet_01v8 $x $yd
device MNDD nfet_01v8 [expr {-$x}] $yd
set left [gateend MNUD -1]
set right [gateend MNDD 1]
foreach side {1 -1} {
    rect li $left [expr {[gy MNUD $side] - 0.085}] $right [expr {[gy MNUD $side] + 0.085}]
}
set nd [d MNUD nf]
comb MNUD 0 $nd [expr {$yc - 4.45}]
comb MNDD 0 $nd [expr {$yc - 5.05}]
comb MNUV 0 $nd [expr {$yd - 3.25}]
comb MNDV 0 $nd [expr {$yd - 3.25}]

# weak rest switches, gates joined across the axis
device MNUR nfet_01v8 -1.5 $ye
device MNDR nfet_01v8 1.5 $ye
gatebar MNUR 1 0 0 {} [fx MNDR 0]
gatebar MNUR -1 0 0
gatebar MNDR -1 0 0
sd MNUR 1 [expr {$yd - 3.25}]
sd MNDR 0 [expr {$yd - 3.25}]
sd MNUR 0 [expr {$ye - 1.05}]
sd MNDR 1 [expr {$ye - 1.05}]
via mcon 0 [gy MNUR 1]
via via1 0 [gy MNUR 1]

# taps, deep n-well edge and the gate and supply feeds beside the block
set tapx [expr {$right + 0.96}]
set dnwx [expr {$tapx + 1.83}]
set feedx {}
foreach net {RS RSB CLAMP CLAMPB VCM OUT} step {0.87 0.9 0.9 0.9 0.9 0.9} {
    dict set feedx $net [set dnwx [expr {$dnwx + $step}]]
}
set dnwx [expr {$tapx + 1.83}]
proc fdx {net side} {expr {$side * [dict get $::feedx $net]}}

# block tracks
set x [fdx RS 1]
foreach y [list [expr {$ya + 3.25}] [expr {$ya - 3.25}]] {track -$x $x $y}
set x [fdx RSB 1]
foreach y [list [expr {$yb + 3.25}] [expr {$yb - 3.25}]] {track -$x $x $y}
set x [fdx CLAMP 1]
foreach y [list [expr {$yc + 3.25}] [expr {$yc - 3.25}]] {track -$x $x $y}
set x [fdx VCM 1]
set vcmtracks [list [expr {$ya - 3.85}] [expr {$yb - 3.85}] [expr {$yc + 3.85}] [expr {$yd - 3.25}]]

# VCM shields keep the RS and CLAMP tracks off the output and shaper tracks, so both sides
# see the same gate coupling
set shields [list [expr {$ya + 3.85}] [expr {$yc - 3.85}]]
foreach y [concat $vcmtracks $shields] {track -$x $x $y}
track -8 [expr {[sx MR 25] + 0.2}] [expr {$ya + 4.45}]
track [expr {[sx MR 5] - 0.2}] 8 [expr {$ya + 5.05}]
track [fdx OUT -1] [expr {[sx MC 25] + 0.2}] [expr {$yc - 4.45}]
track [expr {[sx MC 5] - 0.2}] [fdx OUT 1] [expr {$yc - 5.05}]
track [fdx OUT -1] [expr {[sx MNUR 0] + 0.2}] [expr {$ye - 1.05}]
track [expr {[sx MNDR 1] - 0.2}] [fdx OUT 1] [expr {$ye - 1.05}]
track $left [fdx CLAMPB -1] $yd
track $right [fdx CLAMPB 1] $yd
set restx [expr {[fdx OUT 1] + 0.9}]
track 0 $restx [gy MNUR 1]

# p-well taps on VCM, both sides
set tapy1 [expr {$ye - 1.0}]
set tapy2 [expr {$ya + 3.0}]
foreach side {-1 1} {
    set x [expr {$side * $tapx}]
    tap $x $tapy1 $tapy2
    foreach y $vcmtracks {via via1 $x $y}
}

# deep n-well with its n-well ring on VDD
set dnw [list -$dnwx [expr {$ye - 2.53}] $dnwx [expr {$ya + 4.63}]]
box [lindex $dnw 0]um [lindex $dnw 1]um [lindex $dnw 2]um [lindex $dnw 3]um
sky130::deep_nwell_draw

# ---------------------------------------------------------------------------
# filter resistors: RP and RN between dummy strips, dummies shorted onto VCM
# the output lines stay put whatever the length: contact heads sit 1 um past the body
lassign $size(RP) w l
set yout 47.63
set yr [expr {$yout + $l / 2.0 + 1.0}]
place RR sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] 0 $yr l $l nx 4 guard 0
set yvcm [expr {$yr + $l / 2.0 + 1.0}]
rect m1 -3.49 [expr {$yvcm - 0.2}] 3.49 [expr {$yvcm + 0.2}]
foreach side {-1 1} {
    rect m1 [expr {$side * 3.49}] $yout [expr {$side * 3.25}] $yvcm
}
foreach side {-1 1} {
    set x [expr {$side * 0.945}]
    stack $x $yout 1 4
    hwire m4 $x [expr {$side * $edgex}] $yout 1.0
}
hwire m2 [fdx VCM -1] [fdx VCM 1] $yvcm 0.6
foreach x {-0.945 0 0.945} {via via1 $x $yvcm}

# row A drains up to the output lines
foreach side {-1 1} {
    set x [expr {$side * 8}]
    set y [expr {$ya + ($side < 0 ? 4.45 : 5.05)}]
    vwire m3 $x $y $yout 0.5
    via via2 $x $y
    via via3 $x $yout
}

# VSS strap under the array, shorted dummy strips at both ends
set yvss [expr {$ych - 33.6}]
set dummyx [expr {[capx 3] + $unit / 2 + 4.1}]
hwire m3 [expr {-$dummyx - 1.2}] [expr {$dummyx + 1.2}] $yvss 1.0
foreach side {-1 1} {
    set capm [expr {$side * $dummyx}]
    foreach r {0 1} {
        place CD$r[expr {$side > 0 ? "R" : "L"}] sky130_fd_pr__cap_mim_m3_1 [expr {$capm + 0.73}] $row($r) w 2 l $unit
        rect m4 $capm [expr {$row($r) - 1}] [expr {$capm + 2.6}] [expr {$row($r) + 1}]
    }
    vwire m3 [expr {$side * ($dummyx + 0.7)}] [expr {$yvss - 0.5}] [expr {$row(1) - 13}] 1.0
}

# risers: PU and OUTP on the left, PD and OUTN on the right
set riserx [expr {$edgex - 1}]
foreach side {-1 1} {
    set x [expr {$side * $riserx}]
    set slot [expr {$side < 0 ? $slotl : $slotu}]
    via via2 $x $slot 0.8 0.8
    vwire m4 $x $yout [expr {$slot + 1}] 2.0
}

# ---------------------------------------------------------------------------
# shaper: PU path on the left, PD path in the mirrored places on the right
set ypu 56.0
set top [expr {$ypu - 0.8}]
set hp [tcl::mathfunc::max {*}[lmap n {MPOFFG MPXL MPU MPXD MPUS MNDS MND MNOFFD} {half $n}]]
set yp [expr {$top - 0.6 - $hp}]
set tsrc [expr {$yp - $hp - 0.6}]
set tmid [expr {$tsrc - 0.6}]
set tgate [expr {$tmid - 0.6}]
set tx [expr {$tgate - 0.6}]
set hn [tcl::mathfunc::max {*}[lmap n {MNX MNXS MNOFFX} {half $n}]]
set yn [expr {$tx - 0.6 - $hn}]
set tvss [expr {$yn - $hn - 0.6}]

# PU side pfets in one n-well: power-down switches, mirror pair, output pair, tail cut
set ntap1 [expr {1.8 - $edgex}]
device MPOFFG pfet_01v8 [expr {$ntap1 + 0.8 + 0.5 + [span MPOFFG]}] $yp
device MPOFFT pfet_01v8 [next MPOFFG 0.8 MPOFFT] $yp
device MPOFFU pfet_01v8 [next MPOFFT 0.8 MPOFFU] $yp
device MPXL pfet_01v8 [next MPOFFU 2.3 MPXL] $yp
device MPU pfet_01v8 [next MPXL 2.0 MPU] $yp
device MPXD pfet_01v8 [next MPU 1.3 MPXD] $yp
device MPUS pfet_01v8 [next MPXD 0.77 MPUS] $yp
device MPUT pfet_01v8 [next MPUS 1.0 MPUT] $yp
set ntap2 [expr {[last MPUT] + 1.1}]
rect nwell [expr {$ntap1 - 0.6}] [expr {$yp - $hp - 0.5}] [expr {$ntap2 + 0.6}] [expr {$top + 0.5}]
foreach x [list $ntap1 $ntap2] {
    tap $x [expr {$yp - $hp}] $top nsc
    via via1 $x $top
}

# a tap between the mirror pair and the output source keeps every diffusion within 15 um of one
set ntapm [expr {[last MPXL] + 1.0}]
proc midtap {x kind} {
    tap $x [expr {$::yp - $::hp + 0.4}] [expr {$::yp + $::hp - 0.4}] $kind
    rect m1 [expr {$x - 0.145}] [expr {$::yp + $::hp - 0.4}] [expr {$x + 0.145}] $::top
    via via1 $x $::top
}
midtap $ntapm nsc
set xen [gateend MPOFFG -1]
set xpb [gateend MPXL -1]
set xpg [gateend MPXD -1 -1.0]
set xtb [gateend MPUT 1]
foreach side {1 -1} {
    gatebar MPOFFG $side 0 0 {} [expr {[fx MPOFFU 0] + [d MPOFFU padw]}]
    gatebar MPXL $side 0 [expr {[d MPXL nf] - 1}] {} [expr {[fx MPU [expr {[d MPU nf] - 1}]] + [d MPU padw]}]
    gatebar MPXD $side 0 0 {} [expr {[fx MPUS [expr {[d MPUS nf] - 1}]] + [d MPUS padw]}]
}
foreach name {MPOFFG MPOFFT MPOFFU} {sd $name 0 $top}
sd MPOFFG 1 $tgate
sd MPOFFT 1 $tmid
sd MPOFFU 1 $tsrc
for {set k 0} {$k <= [d MPXL nf]} {incr k} {sd MPXL $k [expr {$k % 2 ? $tmid : $top}]}
for {set k 0} {$k <= [d MPU nf]} {incr k} {sd MPU $k [expr {$k % 2 ? $tsrc : $top}]}
sd MPXD 0 $tmid
sd MPXD 1 $tgate
for {set k 0} {$k <= [d MPUS nf]} {incr k} {sd MPUS $k [expr {$k % 2 ? $ypu : $tmid}]}
for {set k 0} {$k <= [d MPUT nf]} {incr k} {sd MPUT $k [expr {$k % 2 ? $tmid : $tsrc}]}
track $ntap1 [expr {$ntap2 + 0.6}] $top
track [sx MPOFFU 1] [last MPUT] $tsrc
track [sx MPOFFT 1] [sx MPXD 0] $tmid
track [sx MPUS 0] [sx MPUT [expr {[d MPUT nf] - 1}]] $tmid

# pu_gate: the diode's gate down to its track
set x [expr {$xpg - 1.2}]
hwire m2 $xpg $x [expr {$yp - 1.0}] 0.4
vwire m3 $x [expr {$yp - 1.0}] $tgate 0.5
via via2 $x [expr {$yp - 1.0}]
via via2 $x $tgate

# PU side nfets: input switch, its starved source, power-down pull-down
set xt [expr {[d MPXL x] - 1.0}]
device MNX nfet_01v8_lvt [expr {$xt + 0.5 + [span MNX]}] $yn
set xnb [expr {[last MNX] + 1.5}]
device MNXS nfet_01v8 [expr {$xnb + 0.5 + [span MNXS]}] $yn
set xenb [expr {[last MNXS] + 1.5}]
device MNOFFX nfet_01v8 [expr {$xenb + 0.5 + [span MNOFFX]}] $yn
foreach name {MNX MNXS MNOFFX} {gateend $name -1}
for {set k 0} {$k <= [d MNX nf]} {incr k} {sd MNX $k [expr {$k % 2 ? $tx : $tgate}]}
for {set k 0} {$k <= [d MNXS nf]} {incr k} {sd MNXS $k [expr {$k % 2 ? $tx : $tvss}]}
sd MNOFFX 0 $tx
sd MNOFFX 1 $tvss
track [sx MPOFFG 1] [tcl::mathfunc::max [sx MPXD 1] [sx MNX 0] $x] $tgate
track [sx MNX 1] [sx MNOFFX 0] $tx
set ptap1 [expr {$xt - 0.8}]
set ptap2 [expr {[last MNOFFX] + 0.8}]
foreach x [list $ptap1 $ptap2] {
    tap $x [expr {$yn - $hn}] [expr {$yn + $hn}]
    rect m1 [expr {$x - 0.145}] $tvss [expr {$x + 0.145}] [expr {$yn - $hn}]
    via via1 $x $tvss
}

# tail cut inverter beside the starved source, its VDD from the well's drop
set xvdd -25.3
device MNTB nfet_01v8_lvt [expr {$ptap2 + 1.2 + [span MNTB]}] $yn
device MPTB pfet_01v8 [next MNTB 1.7 MPTB] $yn
set xtbn [gateend MNTB -1 0.6]
set xtbp [gateend MPTB -1 0.6]
set ntapl [expr {[last MPTB] + 0.9}]
rect nwell [expr {[sx MPTB 0] - 0.7}] [expr {$yn - 1.9}] [expr {$ntapl + 0.6}] [expr {$yn + 1.9}]
tap $ntapl [expr {$yn - 0.6}] [expr {$yn + 0.6}] nsc
rect m1 [expr {$ntapl - 0.145}] $tvss [expr {$ntapl + 0.145}] [expr {$yn - 0.6}]
via via1 $ntapl $tvss
sd MNTB 0 $tvss
sd MNTB 1 $tx
sd MPTB 0 $tx
sd MPTB 1 $tvss
track $ptap1 [sx MNTB 0] $tvss
track [sx MPTB 1] $xvdd $tvss
via via2 $xvdd $tvss
track [sx MNTB 1] $xtb $tx
via via2 $xtb $tx
vwire m3 $xtb $tx $yp 0.5
via via2 $xtb $yp

# PD side in the mirrored places of MPOFFU, MPU and MPUS
device MNOFFD nfet_01v8 [expr {-[d MPOFFU x]}] $yp
device MND nfet_01v8 [expr {-[d MPU x]}] $yp
device MNDS nfet_01v8_lvt [expr {-[d MPUS x]}] $yp
set xtr [gateend MNDS 1]
set xnbr [gateend MND 1]
set xenbr [gateend MNOFFD -1]
sd MNOFFD 0 $tsrc
sd MNOFFD 1 $top
for {set k 0} {$k <= [d MND nf]} {incr k} {sd MND $k [expr {$k % 2 ? $tsrc : $top}]}
for {set k 0} {$k <= [d MNDS nf]} {incr k} {sd MNDS $k [expr {$k % 2 ? $ypu : $tsrc}]}
foreach x [list [expr {-$ntap1}] [expr {-$ntap2}]] {
    tap $x [expr {$yp - $hp}] $top
    via via1 $x $top
}
track [expr {-$ntap2 - 0.6}] [expr {-$ntap1}] $top
midtap [expr {-$ntapm}] psc
track [sx MNDS 0] [sx MNOFFD 0] $tsrc

# PU and PD to the risers and down to the clamps
foreach side {-1 1} {
    set x [fdx OUT $side]
    hwire m2 [expr {$side * $riserx}] $x $ypu 0.6
    via via2 [expr {$side * $riserx}] $ypu
    vwire m3 [expr {$side * $riserx}] $ypu [expr {$side < 0 ? $slotl : $slotu}] 1.0
    via via2 $x $ypu
    vwire m3 $x $ypu [expr {$ye - 1.05}] 0.5
    foreach y [list [expr {$yc - ($side < 0 ? 4.45 : 5.05)}] [expr {$ye - 1.05}]] {via via2 $x $y}
}

# rest and enable inverters
set xfeed(TR) [expr {$xtr + 1.1}]
set xfeed(NBR) [expr {$xnbr + 1.1}]
set xfeed(ENBR) [expr {$xenbr - 1.1}]
set x [expr {$xfeed(TR) + 1.1}]
device MNR nfet_01v8_lvt [expr {$x + 0.5 + [span MNR]}] $yn
set x [expr {[last MNR] + 1.3}]
device MPR pfet_01v8 [expr {$x + 0.5 + [span MPR]}] $yn
set ntap3 [expr {[last MPR] + 0.9}]
device MPEN pfet_01v8 [expr {$ntap3 + 0.9 + [span MPEN]}] $yn
device MNEN nfet_01v8 [next MPEN 1.7 MNEN] $yn
rect nwell [expr {$x - 0.2}] [expr {$yn - 1.9}] [expr {[last MPEN] + 0.9}] [expr {$yn + 1.9}]
set xmnr [gateend MNR -1 -0.5]
set xmpr [gateend MPR -1 0.4]
set xmpen [gateend MPEN 1 0.3]
set xmnen [gateend MNEN 1 -0.4]
set xfeed(ENR) [expr {$xmnen + 1.1}]
set trest [expr {$yn + 1.8}]
set tenb [expr {$yn + 2.4}]
set tvdd2 [expr {$yn - 1.6}]
set tvss2 [expr {$yn - 2.2}]
sd MNR 1 $trest
sd MPR 0 $trest
sd MPEN 0 $tenb
sd MNEN 0 $tenb
sd MNR 0 $tvss2
sd MNEN 1 $tvss2
sd MPR 1 $tvdd2
sd MPEN 1 $tvdd2
tap $ntap3 [expr {$yn - 0.6}] [expr {$yn + 0.6}] nsc
rect m1 [expr {$ntap3 - 0.145}] $tvdd2 [expr {$ntap3 + 0.145}] [expr {$yn - 0.6}]
via via1 $ntap3 $tvdd2
set ptap3 [expr {$xmnr - 0.8}]
set ptap4 [expr {$xmnen + 0.8}]
foreach x [list $ptap3 $ptap4] {
    tap $x [expr {$yn - 1}] [expr {$yn + 1}]
    rect m1 [expr {$x - 0.145}] $tvss2 [expr {$x + 0.145}] [expr {$yn - 1}]
    via via1 $x $tvss2
}
track $restx [sx MPR 0] $trest
track [sx MPEN 0] $xfeed(ENBR) $tenb
track $ptap3 $ptap4 $tvss2
track [sx MPR 1] [sx MPEN 1] $tvdd2
vwire m3 $restx [gy MNUR 1] $trest 0.5
via via2 $restx [gy MNUR 1]
via via2 $restx $trest

# ---------------------------------------------------------------------------
# gate feeds, supplies and ports along the bottom edge
set rail(VSS) 1.0
set rail(VDD) 2.2
set join [list VDD $rail(VDD) T 3.3 NB 4.1 EN 4.9 ENB 5.7 RS 6.5 RSB 7.3 CLAMP 8.1 CLAMPB 8.9]
hwire m2 -$edgex $edgex $rail(VSS) 1.0
hwire m2 -$edgex $edgex $rail(VDD) 1.0

# every feed drops from its gate stubs (x y) to a jog above the decoupling unit, runs
# inward on m2 and goes down beside the well to its join or, as a port, to the edge
set xfeed(EN) [expr {$xen - 1.2}]
set xfeed(PB) [expr {$xpb - 1.0}]
set xfeed(T) [expr {$xt - 1.1}]
set xfeed(NB) [expr {$xnb - 1.1}]
set xfeed(ENB) [expr {$xenb - 1.1}]
set feeds [list \
    EN $xfeed(EN) -23.6 [list $xen $yp] 1 \
    PB $xfeed(PB) -22.7 [list $xpb $yp] 1 \
    T $xfeed(T) -21.8 [list $xt $yn $xtbp [expr {$yn + 0.6}]] 1 \
    NB $xfeed(NB) -20.9 [list $xnb $yn] 1 \
    ENB $xfeed(ENB) -20.0 [list $xenb $yn] 0 \
    T $xfeed(TR) 21.8 [list $xtr $yp $xmnr [expr {$yn - 0.5}] $xmpr [expr {$yn + 0.4}]] 0 \
    NB $xfeed(NBR) 20.9 [list $xnbr $yp] 0 \
    ENB $xfeed(ENBR) 20.0 [list $xenbr $yp $xfeed(ENBR) $tenb] 0 \
    EN $xfeed(ENR) 23.6 [list $xmpen [expr {$yn + 0.3}] $xmnen [expr {$yn - 0.4}]] 0 \
    VDD $ntap3 22.7 [list $ntap3 $tvdd2] 0]
set jog {-23.6 32.0 -22.7 32.6 -21.8 33.2 -20.9 33.8 -20.0 34.4 21.8 32.0 20.9 32.6 20.0 33.2 23.6 33.8 22.7 34.4}
foreach {net x inner stubs port} $feeds {
    set ys {}
    foreach {xs y} $stubs {
        hwire m2 $xs $x $y 0.4
        via via2 $x $y
        lappend ys $y
    }
    set yj [dict get $jog $inner]
    vwire m3 $x [tcl::mathfunc::max {*}$ys] $yj 0.5
    hwire m2 $x $inner $yj 0.4
    via via2 $x $yj
    via via2 $inner $yj
    set ybot [expr {$port ? 0 : [dict get $join $net]}]
    if {$net ne "PB"} {via via2 $inner [dict get $join $net]}
    vwire m3 $inner $yj $ybot 0.5
    set xin($net,[expr {$inner < 0}]) $inner
}
foreach net {T NB EN ENB} {hwire m2 $xin($net,1) $xin($net,0) [dict get $join $net] 0.4}

# block gates joined under the well, ports in the middle
set portx {RS -1.35 RSB -0.45 CLAMP 0.45 CLAMPB 1.35}
foreach net {RS RSB CLAMP CLAMPB} {
    set yj [dict get $join $net]
    set x [fdx $net 1]
    hwire m2 -$x $x $yj 0.4
    foreach side {-1 1} {via via2 [expr {$side * $x}] $yj}
    set px [dict get $portx $net]
    vwire m3 $px 0 $yj 0.5
    via via2 $px $yj
}
foreach side {-1 1} {
    vwire m3 [fdx RS $side] [expr {$ya + 3.25}] [dict get $join RS] 0.5
    foreach y [list [expr {$ya + 3.25}] [expr {$ya - 3.25}]] {via via2 [fdx RS $side] $y}
    vwire m3 [fdx RSB $side] [expr {$yb + 3.25}] [dict get $join RSB] 0.5
    foreach y [list [expr {$yb + 3.25}] [expr {$yb - 3.25}]] {via via2 [fdx RSB $side] $y}
    vwire m3 [fdx CLAMP $side] [expr {$yc + 3.25}] [dict get $join CLAMP] 0.5
    foreach y [list [expr {$yc + 3.25}] [expr {$yc - 3.25}]] {via via2 [fdx CLAMP $side] $y}
    vwire m3 [fdx CLAMPB $side] $yd [dict get $join CLAMPB] 0.5
    via via2 [fdx CLAMPB $side] $yd
    vwire m3 [fdx VCM $side] $yvcm [expr {$side < 0 ? 0 : [lindex $vcmtracks end]}] 0.5
    foreach y [concat $yvcm $vcmtracks $shields] {via via2 [fdx VCM $side] $y}
}

# supplies down to the rails
proc drop {x y1 net} {
    vwire m3 $x $y1 $::rail($net) 0.5
    via via2 $x $y1
    via via2 $x $::rail($net)
}
drop $xvdd $top VDD

# decoupling units below the shaper, bottom plate contacts outward: VSS plates on the rail,
# VCM plates on m4 to the VCM feeds
set ycv [expr {3.4 + $unit / 2}]
foreach {name side} {CV0 -1 CV1 1} {
    set x [expr {$side * ($edgex - 1.8 - $unit / 2)}]
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $side * 0.73}] $ycv w $unit l $unit
    if {$side < 0} {select cell $name; sideways; select clear}
    vwire m3 $x [expr {$ycv - 13.5}] $rail(VSS) 1.0
    via via2 $x $rail(VSS) 0.8 0.8
    hwire m4 $x [fdx VCM $side] $ycv 1.0
    via via3 [fdx VCM $side] $ycv
}

# VSS of the shaper and of the dummy strips onto the decoupling plates
set cvtop [expr {$ycv + $unit / 2 + 0.2}]
set cvedge [expr {$edgex - 1.8 - $unit + 1.0}]
foreach {x y} [list $ptap2 $tvss [expr {-$ntap1}] $top [expr {$ntap3 + 1.5}] $tvss2] {
    vwire m3 $x $y $cvtop 0.5
    via via2 $x $y
    if {abs($x) < $cvedge} {
        set e [expr {$x < 0 ? -$cvedge : $cvedge}]
        rect m3 [expr {min($x, $e) - 0.25}] [expr {$cvtop - 0.5}] [expr {max($x, $e) + 0.25}] $cvtop
    }
}
foreach side {-1 1} {vwire m3 [expr {$side * ($dummyx + 0.7)}] $yvss $cvtop 1.0}

# deep n-well ring to VDD
set ybot [expr {[lindex $dnw 1] - 0.03}]
box -10um [expr {$ybot - 0.085}]um 10um [expr {$ybot + 0.085}]um
sky130::mcon_draw
foreach side {-1 1} {
    set x [expr {$side * 11.0}]
    rect m1 [expr {$side * 10.0}] [expr {$ybot - 0.145}] $x [expr {$ybot + 0.145}]
    vwire m1 $x [expr {$ybot + 0.145}] $rail(VDD) 0.3
    via via1 $x $rail(VDD)
}

# ---------------------------------------------------------------------------
# ports at the edge, in the schematic's order, and the shaper outputs for probing
proc pin {name layer x y index} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name FreeSans 0.5um 0 0 0 c $layer
    if {$index > 0} {port make $index}
}
set ports [list \
    T m3 $xin(T,1) 0.2  CLAMP m3 0.45 0.2  CLAMPB m3 1.35 0.2  RS m3 -1.35 0.2  RSB m3 -0.45 0.2 \
    EN m3 $xin(EN,1) 0.2  NB m3 $xin(NB,1) 0.2  PB m3 $xin(PB,1) 0.2  VCM m3 [fdx VCM -1] 0.2 \
    OUTP m4 [expr {0.2 - $edgex}] $yout  OUTN m4 [expr {$edgex - 0.2}] $yout \
    VDD m2 [expr {0.2 - $edgex}] $rail(VDD)  VSS m2 [expr {0.2 - $edgex}] $rail(VSS)]
set index 0
foreach {name layer x y} $ports {pin $name $layer $x $y [incr index]}
pin PU m2 -40.0 $ypu 0
pin PD m2 40.0 $ypu 0

select top cell
writeall force
gds write tp_core.gds
quit -noprompt
