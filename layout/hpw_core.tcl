# hpw_core layout

# size the devices
# Sizes are w l (fingers) (rows) in um, with w per finger. LVS adds up the
# fingers and the split halves, so the drawn totals equal the schematic's.
# Keep w on a 10 nm step, because the generator rounds it there. The
# half-stage rows take any width from 0.75 to 1.35 times the one drawn here
# with no other edit, and the load any square from 2.0 to 3.6.
set sizes [dict create \
    sink        {1.5 1.0 4 3} \
    source      {3.75 1.0 4 3} \
    load        {2.4 2.4} \
    freezeN     {1.4 0.13 4} \
    freezeP     {2.8 0.13 4} \
    dummyN      {1.4 0.13 2} \
    dummyP      {2.8 0.13 2} \
    switchN     {1.3 0.13 1} \
    switchP     {2.6 0.13 1} \
    crossN      {0.39 0.5 1} \
    crossP      {0.39 0.5 1} \
    holdN       {0.3 0.13 1} \
    holdP       {0.3 0.13 1} \
    diode       {0.48 1.0 1} \
    topbias     {1.0 1.0 8} \
    topstack    {1.0 1.0 8} \
    diodeP      {1.25 1.0 8} \
    quietbias   {1.0 1.0 1} \
    quietstack  {1.0 1.0 1} \
    quietdiode  {1.25 1.0 1} \
    feed        {1.25 1.0 4} \
    diodeN      {1.0 1.0 2} \
    lineN       {2.0 0.13 2} \
    lineP       {2.0 0.13 2} \
    filter      {26.0 26.0} \
    tail        {1.0 0.13 2} \
    input       {0.3 0.35 4} \
    neutraliser {0.3 0.35 1} \
    regenN      {1.0 0.2 1} \
    regenP      {1.0 0.2 1} \
    precharge   {0.5 0.2 1} \
    keeper      {0.15 0.2 1} \
    pull        {0.6 0.13 1} \
    latchHoldN  {0.15 0.2 1} \
    latchHoldP  {0.2 0.2 1} \
    latchHoldBP {0.3 0.2 1} \
    invN        {0.3 0.13 1} \
    invP        {0.6 0.13 1} \
    inv4N       {1.2 0.13 1} \
    inv4P       {2.4 0.13 1} \
    inv16N      {1.2 0.13 4} \
    inv16P      {2.4 0.13 4} \
    nandN       0.6 \
    nandP       0.6 \
    norN        0.3 \
    norP        1.2 \
    nor4N       1.2 \
    nor4P       2.4 \
    tgateN      0.3 \
    tgateP      0.6 \
    restoreN    {0.15 0.13 1} \
    restoreP    {0.3 0.13 1} \
    feedback    {0.15 0.5 1} \
    wrreset     {0.5 0.13 1} \
    wrswitch    {0.5 0.13 1} \
    wrsink      {1.0 1.0 1} \
    wrcap       {4.5 4.5} \
]
proc devicesize {name} { dict get $::sizes $name }

# set out the floor plan
# A column holds one half-stage above the phase bus and one latch below it.
set columnWidth 8.4
set leftWidth 37.0
set rowHeight 8.4
set logicHeight 10.5
set rowGap 1.0
set bandLow 2.1
set trackPitch 0.42
set busPitch 1.0

# order the stages
# Entries are name, in, out and partner, left to right. Each stage's two
# halves mirror about the row's centre, so a linear gradient leaves every
# stage's mean current unchanged. The p halves sit on one side, so successive
# phase intervals err in opposite directions and the error does not
# accumulate over the period.
set order {
    s1p ph3 ph0 ph4
    s2p ph0 ph5 ph1
    s3p ph5 ph2 ph6
    s4p ph2 ph7 ph3
    s4n ph6 ph3 ph7
    s3n ph1 ph6 ph2
    s2n ph4 ph1 ph5
    s1n ph7 ph4 ph0
}

# place the taps
# Over the bus every column carries metal5 at a 1.4 um pitch: shield, in,
# shield, out, shield, partner. The latch under a column is shifted right by
# a third of a column, so the out and partner taps fall on its inputs.
set tapX [dict create in 1.4 out 4.2 partner 7.0]
set shieldX {0.0 2.8 5.6}
set latchShift 2.8

# start a clean top cell
file mkdir build/layout
cd build/layout
foreach file [glob -nocomplain *.mag *.gds] { file delete $file }
load hpw_core -force
box 0 0 0 0
proc progress {text} { puts "hpw_core: $text" }

# draw shapes and vias

proc coord {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set h [expr {$width/2.0}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}

# place a cut with pads
proc via {cut x y {ldir v} {udir v}} {
    lassign [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $cut] lower upper
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    set narrow [expr {$cut eq "via1" ? 0.105 : 0.1}]
    foreach layer [list $lower $upper] dir [list $ldir $udir] {
        if {$dir eq "v"} {
            rect $layer [expr {$x-$narrow}] [expr {$y-0.145}] [expr {$x+$narrow}] [expr {$y+0.145}]
        } else {
            rect $layer [expr {$x-0.145}] [expr {$y-$narrow}] [expr {$x+0.145}] [expr {$y+$narrow}]
        }
        set narrow 0.1
    }
}

# stack vias from metal a to metal b
# The lowest cut's pads lie along a bar in the given direction.
proc stack {x y a b {dir v}} {
    for {set i $a} {$i < $b} {incr i} { via via$i $x $y [expr {$i == $a ? $dir : "v"}] }
    foreach layer [lrange {m1 m2 m3 m4 m5} $a [expr {$b-1}]] {
        rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
}

# stack vias with flat pads
# The pads run along x, so they face a neighbouring column with their ends.
proc flatstack {x y a b} {
    for {set i $a} {$i < $b} {incr i} { via via$i $x $y h h }
    foreach layer [lrange {m1 m2 m3 m4 m5} $a [expr {$b-2}]] {
        rect $layer [expr {$x-0.36}] [expr {$y-0.1}] [expr {$x+0.36}] [expr {$y+0.1}]
    }
}

proc portlabel {name layer x y} {
    box [coord $x] [coord $y] [coord $x] [coord $y]
    label $name c $layer
    port make
}

proc tap {kind x1 x2 y} {
    rect m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect ${kind}sd $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect ${kind}sc [expr {$x1+0.1}] [expr {$y-0.08}] [expr {$x2-0.1}] [expr {$y+0.08}]
}

# place transistors from the kit's generator
# A device is a dict: x y flip w l nf, cols (contact column x), gates (finger
# x), lo hi (contact strip y range) and gy (gate pad centre). Flipped devices
# have the gate below. Unjoined fingers get a gate pad each. The generator is
# called once for each size, and later copies reuse its cell.
set devicecells [dict create]
set devicecount 0

# give long gates their own contact
# The generator's gate pad on a long narrow device sits too close to the
# dog-bone contacts. On the cross-coupling pair it would lie 0.21 um from the
# output's strip and couple the partner phase to it, so those gates get their
# own contact 0.4 um out as well.
set ownGates [list [lrange [devicesize crossN] 0 1] [lrange [devicesize crossP] 0 1]]
proc owngate {w l} { expr {$l >= 0.5 && ($w < 0.3 || [list $w $l] in $::ownGates)} }

proc geometry {w l} {
    if {[owngate $w $l] && $w >= 0.3} {
        return [list [expr {0.07 - $w/2.0}] [expr {$w/2.0 - 0.07}] [expr {$w/2.0 + 0.49}] \
            [expr {-$w/2.0}] [expr {$l/2.0+0.19}]]
    }
    if {$w >= 0.3} {
        return [list [expr {-$w/2.0-0.025}] [expr {$w/2.0-0.165}] [expr {$w/2.0+0.125}] \
            [expr {-$w/2.0-0.095}] [expr {$l/2.0+0.19}]]
    }
    if {$l >= 0.5} {
        return [list -0.08 0.08 0.45 -0.15 [expr {$l/2.0+0.22}]]
    }
    if {$w < 0.2} {
        return [list -0.215 -0.055 0.235 -0.285 [expr {$l/2.0+0.22}]]
    }
    return [list -0.2 -0.04 0.25 -0.27 [expr {$l/2.0+0.22}]]
}

proc mos {kind w l nf x y {flip 0} {joined 1}} {
    global devicecells devicecount
    set own [owngate $w $l]
    set key "$kind $w $l $nf $joined"
    if {![dict exists $devicecells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${kind}mos proto[incr devicecount] w $w l $l nf $nf \
            topc [expr {!$own}] botc 0 conn_gates $joined viasrc 0 viadrn 0 viagate 0 full_metal 1
        dict set devicecells $key [instance list celldef]
        delete
    }
    box 0 0 0 0
    set orient [expr {$flip ? "v" : "0"}]
    getcell [dict get $devicecells $key] $orient child 0 0 parent [coord $x] [coord $y]
    select clear
    lassign [geometry $w $l] lo hi gy dlo half
    set cols {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$x + ($i - $nf/2.0)*2*$half}] }
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + ($i + 0.5 - $nf/2.0)*2*$half}] }
    set s [expr {$flip ? -1 : 1}]
    if {$own} {
        set e [expr {$w >= 0.3 ? $w/2.0 - 0.015 : 0.0}]
        set base [expr {$w >= 0.3 ? $w/2.0 : 0.2}]
        rect poly [expr {$x-$l/2.0}] [expr {$y+$s*$base}] [expr {$x+$l/2.0}] [expr {$y+$s*(0.6+$e)}]
        rect pc [expr {$x-0.08}] [expr {$y+$s*(0.37+$e)}] [expr {$x+0.08}] [expr {$y+$s*(0.53+$e)}]
        rect m1 [expr {$x-0.145}] [expr {$y+$s*(0.345+$e)}] [expr {$x+0.145}] [expr {$y+$s*(0.665+$e)}]
    }
    set ylo [expr {$y + $s*$lo}]
    set yhi [expr {$y + $s*$hi}]
    if {$flip} { lassign [list $yhi $ylo] ylo yhi }
    return [dict create x $x y $y flip $flip w $w l $l nf $nf cols $cols gates $gates \
        lo $ylo hi $yhi gy [expr {$y + $s*$gy}]]
}

# place by diffusion edge
proc nmos {w l nf x yb} {
    lassign [geometry $w $l] lo hi gy dlo
    mos n $w $l $nf $x [expr {$yb - $dlo}]
}
proc pmos {w l nf x yt} {
    lassign [geometry $w $l] lo hi gy dlo
    mos p $w $l $nf $x [expr {$yt + $dlo}] 1
}

# place with the gate pads up, by the other diffusion edge
proc nmosup {w l nf x yt {joined 1}} {
    lassign [geometry $w $l] lo hi gy dlo
    mos n $w $l $nf $x [expr {$yt - $dlo - $w}] 0 $joined
}
proc pmosup {w l nf x yb} {
    lassign [geometry $w $l] lo hi gy dlo
    mos p $w $l $nf $x [expr {$yb - $dlo}]
}

proc column {dev i} { lindex [dict get $dev cols] $i }
proc finger {dev i} { lindex [dict get $dev gates] $i }

# find a strip's far end
proc stripend {dev} {
    set half [lindex [geometry [dict get $dev w] [dict get $dev l]] 4]
    set margin [expr {$half >= 0.41 ? 0.405 : 0.5}]
    if {[dict get $dev flip]} {
        return [expr {max([dict get $dev hi] - 0.145, [dict get $dev gy] + $margin)}]
    }
    return [expr {min([dict get $dev lo] + 0.145, [dict get $dev gy] - $margin)}]
}

# pad a contact strip
proc strippad {dev i y} {
    set x [column $dev $i]
    if {[dict get $dev flip]} {
        rect m1 [expr {$x-0.13}] [expr {$y-0.145}] [expr {$x+0.13}] [expr {$y+0.21}]
        rect m1 [expr {$x-0.13}] [dict get $dev lo] [expr {$x+0.13}] $y
    } else {
        rect m1 [expr {$x-0.13}] [expr {$y-0.21}] [expr {$x+0.13}] [expr {$y+0.145}]
        rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] [dict get $dev hi]
    }
}

proc stripvia {dev i {y ""}} {
    if {$y eq ""} { set y [stripend $dev] }
    strippad $dev $i $y
    via via1 [column $dev $i] $y
    return $y
}

proc gatevia {dev {x ""}} {
    if {$x eq ""} { set x [dict get $dev x] }
    set y [dict get $dev gy]
    rect m1 [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]
    via via1 $x $y h v
    return $y
}

proc railstrap {dev i y} {
    set x [column $dev $i]
    if {[dict get $dev flip]} {
        rect m1 [expr {$x-0.13}] [dict get $dev lo] [expr {$x+0.13}] $y
    } else {
        rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] [dict get $dev hi]
    }
}

proc bar {y x1 x2} {
    rect m1 [expr {min($x1,$x2)-0.13}] [expr {$y-0.105}] [expr {max($x1,$x2)+0.13}] [expr {$y+0.105}]
}

# join strips beyond their ends
proc endbar {devcols y} {
    set xs {}
    foreach {dev i} $devcols {
        set x [column $dev $i]
        lappend xs $x
        if {[dict get $dev flip]} {
            rect m1 [expr {$x-0.13}] [dict get $dev hi] [expr {$x+0.13}] $y
        } else {
            rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] [dict get $dev lo]
        }
    }
    bar $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# place a capacitor
set capacitorcells [dict create]
proc capacitor {w l x y} {
    global capacitorcells devicecount
    if {![dict exists $capacitorcells "$w $l"]} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim proto[incr devicecount] w $w l $l
        dict set capacitorcells "$w $l" [instance list celldef]
        delete
    }
    box 0 0 0 0
    getcell [dict get $capacitorcells "$w $l"] child 0 0 parent [coord $x] [coord $y]
    select clear
}

# bring a top plate down
proc topplate {x y xo yo} {
    rect m6 [expr {min($x,$xo)-0.82}] [expr {min($y,$yo)-0.82}] [expr {max($x,$xo)+0.82}] [expr {max($y,$yo)+0.82}]
    rect via5 [expr {$xo-0.31}] [expr {$yo-0.31}] [expr {$xo+0.31}] [expr {$yo+0.31}]
    rect m5 [expr {$xo-0.31}] [expr {$yo-0.9}] [expr {$xo+0.31}] [expr {$yo+0.31}]
    via via4 $xo [expr {$yo-0.6}]
    rect m4 [expr {$xo-0.2}] [expr {$yo-0.8}] [expr {$xo+0.2}] [expr {$yo-0.4}]
    return [expr {$yo-0.6}]
}

# build logic rows
# Each row has its vss rail at y0 and its vdd rail at y0 + height, n devices
# along the bottom, p devices along the top and a band of metal3 tracks in
# between. Every pin is a metal2 column across the band.

set rows [dict create]

proc row {name y0 {h ""}} {
    if {$h eq ""} { set h $::rowHeight }
    set ::row $name
    dict set ::rows $name [dict create y0 $y0 h $h pins {}]
}
proc rowheight {} { dict get $::rows $::row h }
proc rowy {dy} { expr {[dict get $::rows $::row y0] + $dy} }
proc nedge {} { rowy 0.55 }
proc pedge {} { rowy [expr {[rowheight] - 0.55}] }
proc nbary {} { rowy 0.47 }
proc pbary {} { rowy [expr {[rowheight] - 0.47}] }
proc bandtop {} { expr {[rowheight] - 3.3} }
proc trackcount {} { expr {int(([bandtop] - $::bandLow - 0.3)/$::trackPitch + 1e-6) + 1} }

proc pin {net x y} {
    set lo [rowy $::bandLow]
    set hi [rowy [bandtop]]
    rect m2 [expr {$x-0.1}] [expr {min($y,$lo)}] [expr {$x+0.1}] [expr {max($y,$hi)}]
    dict with ::rows $::row { lappend pins [list $net $x] }
}

# pin a rail
proc railpin {net x} {
    set y [rowy [expr {$net eq "vss" ? 0 : [rowheight]}]]
    via via1 $x $y h v
    pin $net $x $y
}

proc rails {x1 x2} {
    tap p $x1 $x2 [rowy 0]
    tap n $x1 $x2 [rowy [rowheight]]
    rect nwell [expr {$x1-0.3}] [rowy [expr {[rowheight]-3.3}]] [expr {$x2+0.3}] [rowy [expr {[rowheight]+0.45}]]
}

proc track {t} { rowy [expr {$::bandLow + 0.15 + $t*$::trackPitch}] }

# route a row's band
# Each net gets one track, by the left-edge rule. Exits {net x} are points
# where a net leaves on metal4, and fixed nets {net track x1 x2} keep their
# own track over the given span.
proc routerow {rowname {exits {}} {fixed {}}} {
    set ::row $rowname
    set spans [dict create]
    set vias [dict create]
    foreach p [dict get $::rows $rowname pins] {
        lassign $p net x
        dict lappend spans $net $x
        dict lappend vias $net $x
    }
    foreach {net x} $exits { dict lappend spans $net $x }
    set ends [lrepeat [trackcount] -1e9]
    set order {}
    foreach f $fixed {
        lassign $f net t x1 x2
        lset ends $t 1e9
        lappend order [list $net $x1 $x2 $t]
    }
    dict for {net xs} $spans {
        if {[llength $xs] < 2 || [lsearch -index 0 $fixed $net] >= 0} continue
        lappend order [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] -1]
    }
    set tracks [dict create]
    foreach item [lsort -real -index 1 $order] {
        lassign $item net x1 x2 t
        if {$x2 - $x1 < 0.45} {
            set x1 [expr {($x1+$x2)/2.0 - 0.225}]
            set x2 [expr {$x1 + 0.45}]
        }
        if {$t < 0} {
            set t 0
            while {$t < [trackcount] && [lindex $ends $t] > $x1 - 0.8} { incr t }
            if {$t == [trackcount]} { error "row $rowname: no track left for $net" }
            lset ends $t $x2
        }
        set y [track $t]
        dict set tracks $net $y
        hwire m3 $y [expr {$x1-0.15}] [expr {$x2+0.15}]
        if {[dict exists $vias $net]} {
            foreach x [dict get $vias $net] { via via2 $x $y v h }
        }
    }
    return $tracks
}

proc firstpin {rowname net} {
    foreach p [dict get $::rows $rowname pins] {
        if {[lindex $p 0] eq $net} { return [lindex $p 1] }
    }
}

# leave a track on metal4
proc exitwire {tracks net x y} {
    set yt [dict get $tracks $net]
    via via3 $x $yt h v
    vwire m4 $x $yt $y
}


# draw gate cells

proc gatepin {net n p x} {
    gatevia $n $x
    gatevia $p $x
    pin $net $x [dict get $n gy]
    vwire m2 $x [dict get $n gy] [dict get $p gy]
}

# join drains in a column
proc outputcolumn {net x n p} {
    endbar [list $n 1] [nbary]
    endbar [list $p 1] [pbary]
    bar [nbary] [column $n 1] $x
    bar [pbary] [column $p 1] $x
    via via1 $x [nbary] h v
    via via1 $x [pbary] h v
    pin $net $x [nbary]
    vwire m2 $x [nbary] [pbary]
}

proc inv {in out {nsize ""} {psize ""}} {
    if {$nsize eq ""} { set nsize [devicesize invN] }
    if {$psize eq ""} { set psize [devicesize invP] }
    set half 0.0
    foreach size [list $nsize $psize] {
        set half [expr {max($half, [lindex [geometry {*}[lrange $size 0 1]] 4])}]
    }
    set xc [expr {$::cursor + $half + 0.245}]
    set n [nmos {*}$nsize $xc [nedge]]
    set p [pmos {*}$psize $xc [pedge]]
    railstrap $n 0 [rowy 0]
    railstrap $p 0 [rowy [rowheight]]
    gatepin $in $n $p $xc
    outputcolumn $out [expr {$xc + $half + 0.545}] $n $p
    set ::cursor [expr {$::cursor + 2*$half + 1.09}]
}

proc inv4 {in out} { inv $in $out [devicesize inv4N] [devicesize inv4P] }

# draw a four-finger inverter
# Sources take the even strips and drains the odd ones. The gate pin stands
# on the first finger; the drains join on metal2 beyond the strips' far ends,
# clear of the gate pin's span.
proc inv16 {in out} {
    set nsize [devicesize inv16N]
    set psize [devicesize inv16P]
    set nf [lindex $nsize 2]
    set half [lindex [geometry {*}[lrange $psize 0 1]] 4]
    set xc [expr {$::cursor + $nf*$half + 0.35}]
    set n [nmos {*}$nsize $xc [nedge]]
    set p [pmos {*}$psize $xc [pedge]]
    for {set i 0} {$i <= $nf} {incr i 2} {
        railstrap $n $i [rowy 0]
        railstrap $p $i [rowy [rowheight]]
    }
    gatepin $in $n $p [finger $n 0]
    set xo [expr {[column $n $nf] + 0.6}]
    set ys {}
    foreach d [list $n $p] {
        set y [stripend $d]
        for {set i 1} {$i < $nf} {incr i 2} { stripvia $d $i $y }
        rect m2 [expr {[column $d 1]-0.1}] [expr {$y-0.1}] [expr {$xo+0.1}] [expr {$y+0.1}]
        lappend ys $y
    }
    pin $out $xo [lindex $ys 0]
    vwire m2 $xo [lindex $ys 0] [lindex $ys 1]
    set ::cursor [expr {$xo + 0.6}]
}

proc nand2 {a b out} {
    set xc [expr {$::cursor + 1.04}]
    set xb [expr {$xc + 1.02}]
    set na [nmos [devicesize nandN] 0.13 1 $xc [nedge]]
    set nb [nmos [devicesize nandN] 0.13 1 $xb [nedge]]
    set pa [pmos [devicesize nandP] 0.13 1 $xc [pedge]]
    set pb [pmos [devicesize nandP] 0.13 1 $xb [pedge]]
    railstrap $nb 1 [rowy 0]
    railstrap $pa 1 [rowy [rowheight]]
    railstrap $pb 0 [rowy [rowheight]]
    endbar [list $na 1 $nb 0] [nbary]
    gatepin $a $na $pa $xc
    gatepin $b $nb $pb $xb
    set xo [expr {$xc - 0.8}]
    endbar [list $na 0] [nbary]
    bar [nbary] $xo [column $na 0]
    via via1 $xo [nbary] h v
    set y [expr {max([stripend $pa], [stripend $pb])}]
    stripvia $pa 0 $y
    stripvia $pb 1 $y
    rect m2 [expr {$xo-0.1}] [expr {$y-0.1}] [column $pb 1] [expr {$y+0.1}]
    pin $out $xo [nbary]
    vwire m2 $xo [nbary] $y
    set ::cursor [expr {$::cursor + 2.6}]
}

proc nor2 {a b out} {
    set xc [expr {$::cursor + 1.04}]
    set xb [expr {$xc + 1.02}]
    set na [nmos [devicesize norN] 0.13 1 $xc [nedge]]
    set nb [nmos [devicesize norN] 0.13 1 $xb [nedge]]
    set pa [pmos [devicesize norP] 0.13 1 $xc [pedge]]
    set pb [pmos [devicesize norP] 0.13 1 $xb [pedge]]
    railstrap $na 1 [rowy 0]
    railstrap $nb 0 [rowy 0]
    railstrap $pa 0 [rowy [rowheight]]
    endbar [list $pa 1 $pb 0] [pbary]
    gatepin $a $na $pa $xc
    gatepin $b $nb $pb $xb
    set xo [expr {$xc - 0.8}]
    set y1 [stripvia $na 0]
    stripvia $nb 1
    rect m2 [expr {$xo-0.1}] [expr {$y1-0.1}] [column $nb 1] [expr {$y1+0.1}]
    set y2 [stripvia $pb 1]
    rect m2 [expr {$xo-0.1}] [expr {$y2-0.1}] [column $pb 1] [expr {$y2+0.1}]
    pin $out $xo $y1
    vwire m2 $xo $y1 $y2
    set ::cursor [expr {$::cursor + 2.6}]
}

# draw the run driver
proc nor2x4 {a b out} {
    set xc [expr {$::cursor + 0.77}]
    set xb [expr {$xc + 1.53}]
    set ytop [expr {[pedge] - 0.3}]
    set na [nmos [devicesize nor4N] 0.13 1 $xc [nedge]]
    set nb [nmos [devicesize nor4N] 0.13 1 $xb [nedge]]
    set pa [pmos [devicesize nor4P] 0.13 2 $xc $ytop]
    set pb [pmos [devicesize nor4P] 0.13 2 $xb $ytop]
    railstrap $na 0 [rowy 0]
    railstrap $nb 0 [rowy 0]
    railstrap $pa 0 [rowy [rowheight]]
    railstrap $pa 2 [rowy [rowheight]]
    gatepin $a $na $pa $xc
    gatepin $b $nb $pb $xb
    set ym [expr {([dict get $pa lo] + [dict get $pa hi])/2.0}]
    foreach d [list $pa $pb] {
        rect m1 [expr {[column $d 1]-0.13}] [expr {$ym-0.145}] [expr {[column $d 1]+0.13}] [expr {$ym+0.145}]
        via via1 [column $d 1] $ym
    }
    hwire m2 $ym [column $pa 1] [column $pb 1]
    set xo [expr {$xc + 2.6}]
    set yp [pedge]
    endbar [list $pb 0 $pb 2] $yp
    bar $yp [column $pb 2] $xo
    via via1 $xo $yp h v
    set y1 [stripvia $na 1]
    stripvia $nb 1
    rect m2 [column $na 1] [expr {$y1-0.1}] [expr {$xo+0.1}] [expr {$y1+0.1}]
    pin $out $xo $y1
    vwire m2 $xo $y1 $yp
    set ::cursor [expr {$::cursor + 3.7}]
}

proc tgate {a b gn gp} {
    set xc [expr {$::cursor + 1.04}]
    set n [nmos [devicesize tgateN] 0.13 1 $xc [nedge]]
    set p [pmos [devicesize tgateP] 0.13 1 $xc [pedge]]
    foreach net [list $a $b] i {0 1} {
        set y1 [stripvia $n $i]
        set y2 [stripvia $p $i]
        pin $net [column $n $i] $y1
        vwire m2 [column $n $i] $y1 $y2
    }
    set xl [expr {$xc - 0.8}]
    set xr [expr {$xc + 0.8}]
    set gyn [dict get $n gy]
    set gyp [dict get $p gy]
    rect m1 $xl [expr {$gyn-0.08}] $xc [expr {$gyn+0.08}]
    rect m1 $xc [expr {$gyp-0.08}] $xr [expr {$gyp+0.08}]
    gatevia $n $xl
    gatevia $p $xr
    pin $gn $xl $gyn
    pin $gp $xr $gyp
    set ::cursor [expr {$::cursor + 2.1}]
}


# build the Schmitt trigger
# A ratioed latch: the input inverter overpowers a weak feedback inverter.
proc schmitt {in out back} {
    inv $in $out
    inv $out $back [devicesize restoreN] [devicesize restoreP]
    inv $back $out [devicesize feedback] [devicesize feedback]
}

# stack a device pair
# Their gate vias stand apart, gn on the left and gp on the right. Nets are
# given per contact column, vdd and vss go to the rails, and an empty size
# leaves that device out.
proc pair {nsize psize nnets pnets gn gp} {
    set d 0.0
    foreach s [list $nsize $psize] {
        if {$s ne ""} {
            lassign $s w l nf
            set d [expr {max($d, $nf*($l+0.38)/2.0)}]
        }
    }
    set xc [expr {$::cursor + $d + 0.8}]
    set xp $xc
    # align a shared column
    if {$nsize ne "" && $psize ne ""} {
        lassign $nsize wn ln nfn
        lassign $psize wp lp nfp
        set i 0
        foreach a $nnets b $pnets {
            if {$a eq $b && $a ni {vdd vss}} {
                set xp [expr {$xc + ($i - $nfn/2.0)*($ln+0.38) - ($i - $nfp/2.0)*($lp+0.38)}]
            }
            incr i
        }
    }
    set devs {}
    if {$nsize ne ""} {
        lassign $nsize w l nf
        dict set devs n [list [nmos $w $l $nf $xc [nedge]] $nnets $gn [expr {$xc - $d - 0.545}] $xc]
    }
    if {$psize ne ""} {
        lassign $psize w l nf
        dict set devs p [list [pmos $w $l $nf $xp [pedge]] $pnets $gp [expr {$xc + $d + 0.545}] $xp]
    }
    dict for {side item} $devs {
        lassign $item dev nets g xg x
        set gy [dict get $dev gy]
        rect m1 [expr {min($xg,$x)}] [expr {$gy-0.08}] [expr {max($xg,$x)}] [expr {$gy+0.08}]
        gatevia $dev $xg
        if {$g in {vdd vss}} {
            set yr [rowy [expr {$g eq "vss" ? 0 : [rowheight]}]]
            vwire m2 $xg $gy $yr
            via via1 $xg $yr h v
        } else {
            pin $g $xg $gy
        }
    }
    set through {}
    dict for {side item} $devs {
        lassign $item dev nets
        set i 0
        foreach net $nets {
            if {$net in {vdd vss}} {
                railstrap $dev $i [rowy [expr {$net eq "vss" ? 0 : [rowheight]}]]
            } else {
                dict lappend through [format %.3f [column $dev $i]] [list $net [stripvia $dev $i]]
            }
            incr i
        }
    }
    dict for {x ends} $through {
        set nets [lsort -unique [lmap e $ends {lindex $e 0}]]
        if {[llength $nets] > 1} { error "pair: column $x carries $nets" }
        set ys [lmap e $ends {lindex $e 1}]
        if {[llength $ys] == 2} { vwire m2 $x {*}$ys }
        pin [lindex $nets 0] $x [lindex $ys 0]
    }
    set ::cursor [expr {$xc + $d + 0.8}]
}

# alternate two nets over a device's contact columns
proc strips {name first second} {
    set nets {}
    for {set i 0} {$i <= [lindex [devicesize $name] 2]} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}


# chain a reset flop
proc dff {d clk rst rstb q qb tag} {
    inv $clk clkb$tag
    inv clkb$tag clki$tag
    tgate $d m$tag clkb$tag clki$tag
    nand2 m$tag $rstb mb$tag
    inv mb$tag mf$tag
    tgate mf$tag m$tag clki$tag clkb$tag
    tgate mb$tag $qb clki$tag clkb$tag
    nor2 $rst $qb $q
    inv $q sf$tag
    tgate sf$tag $qb clkb$tag clki$tag
}

# draw a ring column
# From the bus up: the switch row with the phase devices, the phase cell row,
# the clock row, the freeze row, the sink array and the source array. The
# freeze devices and their dummies fill a row of their own, so the column
# and the bus keep their width. The in, out and partner nets rise in their
# own columns on metal2, metal4 and metal3, so no band track and no
# neighbouring phase runs beside them on the same metal. Dummy columns carry
# the arrays alone.

proc devicearray {kind devsize xa yfirst} {
    lassign $devsize w l nf nrows
    set devs {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend devs [mos $kind $w $l $nf $xa [expr {$yfirst + $r*($w + 0.8)}]]
    }
    return $devs
}

# join an array column
proc arraycolumn {devs i y1 y2} {
    set x [column [lindex $devs 0] $i]
    foreach d $devs { via via1 $x [expr {([dict get $d lo] + [dict get $d hi])/2.0}] }
    vwire m2 $x $y1 $y2
    return $x
}

proc arraygate {devs x} {
    set ys [lmap d $devs {gatevia $d $x}]
    vwire m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    return $ys
}

proc arrayheights {y0} {
    lassign [devicesize sink] wn l nf nn
    lassign [devicesize source] wp l nf np
    set yn [expr {$y0 + $wn/2.0 + 0.6 + ($nn-1)*($wn+0.8) + $wn/2.0 + 0.95}]
    set yp [expr {$yn + 1.2}]
    set ytop [expr {$yp + $wp/2.0 + 0.6 + ($np-1)*($wp+0.8) + $wp/2.0 + 0.6}]
    return [list $yn $yp $ytop]
}

# draw the current arrays
# Even columns go to the rails, odd ones to the stage's nodes on a metal3 bar
# along the array's foot.
proc arrays {x0 tag dummy} {
    set x1 [expr {$x0 + $::columnWidth}]
    set xa [expr {$x0 + $::columnWidth/2.0}]
    set y0 $::yArrays
    lassign [arrayheights $y0] yn yp ytop
    lassign [devicesize sink] wn ln nfn
    lassign [devicesize source] wp lp nfp
    foreach y [list $y0 $yn] { tap p $x0 $x1 $y }
    foreach y [list $yp $ytop] { tap n $x0 $x1 $y }
    rect nwell [expr {$x0-0.3}] [expr {$yp-0.45}] [expr {$x1+0.3}] [expr {$ytop+0.45}]
    set n [devicearray n [devicesize sink] $xa [expr {$y0 + $wn/2.0 + 0.6}]]
    set p [devicearray p [devicesize source] $xa [expr {$yp + $wp/2.0 + 0.6}]]
    set gx [expr {$xa + ($nfn/2.0 - 0.5)*($ln + 0.38)}]
    set ybsnk [expr {$y0 + 0.45}]
    set ytsrc [expr {$yp + 0.9}]
    set nodes {}
    foreach {devs y1 y2 ynode top} [list $n $y0 $yn $ybsnk end $p $yp $ytop $ytsrc end] {
        for {set i 0} {$i <= $nfn} {incr i} {
            if {$i % 2 == 0 || $dummy} {
                set x [arraycolumn $devs $i $y1 $y2]
                via via1 $x $y1 h v
                via via1 $x $y2 h v
            } else {
                set x [arraycolumn $devs $i $ynode [dict get [lindex $devs $top] hi]]
                via via2 $x $ynode v h
                lappend nodes $x
            }
        }
    }
    set nys [arraygate $n $gx]
    set pys [arraygate $p $gx]
    if {$dummy} {
        vwire m2 $gx $y0 [tcl::mathfunc::min {*}$nys]
        via via1 $gx $y0 h v
        vwire m2 $gx [tcl::mathfunc::max {*}$pys] $ytop
        via via1 $gx $ytop h v
        return [dict create]
    }
    set yvbn [expr {[tcl::mathfunc::min {*}$nys] + 0.45}]
    set yvbp [expr {[tcl::mathfunc::min {*}$pys] + 0.45}]
    via via2 $gx $yvbn v h
    via via2 $gx $yvbp v h
    set xnode [lindex $nodes end]
    hwire m3 $ybsnk [expr {$x0 + 0.35}] [expr {$xnode + 0.1}]
    hwire m3 $ytsrc [expr {$x0 + 2.6}] [expr {$xnode + 0.1}]
    return [dict create yvbn $yvbn yvbp $yvbp ybsnk $ybsnk ytsrc $ytsrc ytop $ytop]
}

# draw the switch row
# Switch and cross-coupling devices share the out column between them, with
# the in and partner gate columns 2.8 um to either side. The p devices sit
# 0.3 um in from the rail so the out bar clears the tsw bar.
proc switchrow {x0 tag} {
    set x1 [expr {$x0 + $::columnWidth}]
    row $tag $::yS
    tap n $x0 $x1 [rowy [rowheight]]
    rect nwell [expr {$x0-0.3}] [rowy [expr {[rowheight]-3.3}]] [expr {$x1+0.3}] [rowy [expr {[rowheight]+0.45}]]
    set xs [expr {$x0 + 2.9}]
    set xc [expr {$x0 + 5.5}]
    set xin [expr {$x0 + [dict get $::tapX in]}]
    set xout [expr {$x0 + [dict get $::tapX out]}]
    set xpt [expr {$x0 + [dict get $::tapX partner]}]
    set sn [nmos {*}[devicesize switchN] $xs [nedge]]
    set sp [pmos {*}[devicesize switchP] $xs [expr {[pedge] - 0.3}]]
    set cn [nmos {*}[devicesize crossN] $xc [nedge]]
    set cp [pmos {*}[devicesize crossP] $xc [expr {[pedge] - 0.3}]]

    # join the gates in their columns
    # The partner column runs on metal3, so it faces the next column's in
    # column on another metal.
    foreach d [list $sn $sp] {
        set gy [dict get $d gy]
        rect m1 $xin [expr {$gy-0.08}] [dict get $d x] [expr {$gy+0.08}]
        gatevia $d $xin
    }
    vwire m2 $xin [dict get $sn gy] [dict get $sp gy]
    foreach d [list $cn $cp] {
        set gy [dict get $d gy]
        via via1 $xc $gy
        hwire m2 $gy [expr {$xc - 0.1}] [expr {$xpt + 0.1}]
        via via2 $xpt $gy v h
    }
    vwire m3 $xpt [dict get $cn gy] [dict get $cp gy]

    # join the drains in the out column
    set yn [expr {[nedge] + 0.15}]
    set yp [expr {[pedge] - 0.45}]
    foreach y [list $yn $yp] {
        rect m1 [expr {[column $sn 1] - 0.13}] [expr {$y-0.08}] [expr {[column $cn 0] + 0.13}] [expr {$y+0.08}]
        flatstack $xout $y 1 4
    }

    # join the sources
    set ybsw [expr {[nedge] - 0.33}]
    endbar [list $sn 0 $cn 1] $ybsw
    bar $ybsw [expr {$x0 + 2.6}] [column $sn 0]
    stack [expr {$x0 + 2.6}] $ybsw 1 4 h
    endbar [list $sp 0 $cp 1] [pbary]
    bar [pbary] [expr {$x0 + 2.0}] [column $sp 0]
    stack [expr {$x0 + 2.0}] [pbary] 1 4 h
    return [dict create in [dict get $sn gy] out $yn partner [dict get $cn gy] top $yp \
        bsw $ybsw tsw [pbary]]
}

# draw the phase cell row
# The hold pair and the clock buffer's input inverter hang on the out column,
# and the buffer's restoring inverter follows. Hold gates go to holdn or busy
# where the phase is held, to the rails where the device is a dummy. The
# inverter's output column stands 1.2 um off the out column, because chb
# swings against the phase and at 0.8 um added 0.2 fF to it.
proc phaserow {x0 tag high} {
    set x1 [expr {$x0 + $::columnWidth}]
    row $tag $::yK
    rails $x0 $x1
    set xout [expr {$x0 + [dict get $::tapX out]}]
    set xh [expr {$x0 + 3.0}]
    set n [nmos {*}[devicesize invN] $xout [nedge]]
    set p [pmos {*}[devicesize invP] $xout [pedge]]
    railstrap $n 0 [rowy 0]
    railstrap $p 0 [rowy [rowheight]]
    gatevia $n $xout
    gatevia $p $xout
    outputcolumn chb [expr {$xout + 1.2}] $n $p

    # hang the hold pair on the out column
    set hn [nmos {*}[devicesize holdN] $xh [nedge]]
    set hp [pmos {*}[devicesize holdP] $xh [pedge]]
    railstrap $hn 0 [rowy 0]
    railstrap $hp 0 [rowy [rowheight]]
    set ys {}
    foreach d [list $hn $hp] {
        set y [stripvia $d 1]
        rect m2 [expr {[column $d 1]-0.1}] [expr {$y-0.1}] [expr {$xout+0.1}] [expr {$y+0.1}]
        lappend ys $y
    }
    foreach {d x net rail} [list $hn [expr {$x0 + 2.1}] [expr {$high ? "vss" : "holdn"}] 0 \
                                 $hp [expr {$x0 + 1.6}] [expr {$high ? "busy" : "vdd"}] [rowheight]] {
        set gy [dict get $d gy]
        rect m1 $x [expr {$gy-0.08}] $xh [expr {$gy+0.08}]
        gatevia $d $x
        if {$net in {vdd vss}} {
            vwire m2 $x $gy [rowy $rail]
            via via1 $x [rowy $rail] h v
        } else {
            pin $net $x $gy
        }
    }

    # restore the clock
    set ::cursor [expr {$x0 + 6.2 - 0.53}]
    inv chb back [devicesize restoreN] [devicesize restoreP]
    return [dict create bottom [lindex $ys 0] top [tcl::mathfunc::max {*}$ys [dict get $p gy]]]
}

# draw the clock row
# The feedback inverter closes the clock buffer's latch and the last inverter
# drives the clock.
proc clockrow {x0 tag clock} {
    row $tag $::yC
    rails $x0 [expr {$x0 + $::columnWidth}]
    set ::cursor [expr {$x0 + 5.3 - 0.715}]
    inv back chb [devicesize feedback] [devicesize feedback]
    set ::cursor [expr {$x0 + 6.6}]
    inv chb $clock
}

# draw the freeze row
# Each freeze device has its charge-injection dummy to its right. Their
# drains meet on metal2 bars across the strips, and only the fingers' width
# follows the size table, so the row keeps its pins when a size changes.
proc freezerow {x0 tag} {
    row $tag $::yF
    rails $x0 [expr {$x0 + $::columnWidth}]
    set fn [nmos {*}[devicesize freezeN] [expr {$x0 + 1.6}] [expr {[nedge] + 0.2}]]
    set fp [pmos {*}[devicesize freezeP] [expr {$x0 + 1.8}] [expr {[pedge] - 0.2}]]
    set dn [nmos {*}[devicesize dummyN] [expr {$x0 + 3.8}] [expr {[nedge] + 0.2}]]
    set dp [pmos {*}[devicesize dummyP] [expr {$x0 + 4.6}] [expr {[pedge] - 0.2}]]
    set ywell [expr {[pedge] - 0.2 - max([dict get $fp w], [dict get $dp w]) - 0.31}]
    rect nwell [expr {$x0 - 0.3}] $ywell [expr {$x0 + $::columnWidth + 0.3}] [rowy [expr {[rowheight] - 3.3}]]

    # tie the sources to the array links
    set even [list]
    for {set i 0} {$i <= [dict get $fn nf]} {incr i 2} { lappend even $fn $i }
    endbar $even [nbary]
    bar [nbary] [expr {$x0 + 0.45}] [column $fn 0]
    stack [expr {$x0 + 0.45}] [nbary] 1 4 h
    set even [list]
    for {set i 0} {$i <= [dict get $fp nf]} {incr i 2} { lappend even $fp $i }
    endbar $even [pbary]
    bar [pbary] [column $fp end] [expr {$x0 + 2.8}]
    stack [expr {$x0 + 2.8}] [pbary] 1 4 h

    # join the drains and the dummies
    foreach {net freeze dummy x} [list bsw $fn $dn [expr {$x0 + 2.2}] tsw $fp $dp [expr {$x0 + 2.9}]] {
        set y [expr {(max([dict get $freeze lo], [dict get $dummy lo]) + min([dict get $freeze hi], [dict get $dummy hi]))/2.0}]
        set xs {}
        for {set i 1} {$i <= [dict get $freeze nf]} {incr i 2} { lappend xs [column $freeze $i] }
        lappend xs {*}[dict get $dummy cols]
        foreach xv $xs { via via1 $xv $y }
        hwire m2 $y [lindex $xs 0] [lindex $xs end]
        pin $net $x $y
    }

    # pin the gates
    foreach {d net x} [list $fn run [expr {$x0 + 0.85}] $fp runb [expr {$x0 + 1.5}] \
                            $dn runb [expr {$x0 + 3.55}] $dp runc [expr {$x0 + 4.85}]] {
        pin $net $x [gatevia $d $x]
    }
}

# draw one column
proc ringcolumn {x0 tag phases} {
    set high [expr {[dict get $phases out] in {ph1 ph2 ph3 ph4}}]
    set k [string range [dict get $phases out] 2 end]
    set clock [expr {$k == 0 || $k == 2 ? "ck$k" : "dummy$k"}]
    set s [switchrow $x0 ${tag}s]
    set h [phaserow $x0 ${tag}k $high]
    clockrow $x0 ${tag}c $clock
    freezerow $x0 ${tag}f
    set a [arrays $x0 $tag 0]
    set xout [expr {$x0 + [dict get $::tapX out]}]

    # run the out column up to the phase cells
    # It rises on metal4 through the switch row and drops to metal2 for the
    # phase cells.
    vwire m4 $xout [dict get $s out] [dict get $h bottom]
    stack $xout [dict get $h bottom] 2 4
    vwire m2 $xout [dict get $h bottom] [dict get $h top]

    # hang the load on the out column
    # The top plate comes down at a fixed point just above the hold tracks of
    # the phase cell row, so a larger load grows upwards into the clock row.
    capacitor {*}[devicesize load] $xout $::yLoad
    stack $xout [topplate $xout $::yLoad $xout $::yLoadVia] 2 4

    # route the rows above the phase cells
    set x1 [expr {$x0 + $::columnWidth}]
    # holdn and busy switch against each other at release, so a free track
    # stands between them; side by side they coupled 46 fF and lifted holdn
    # 0.2 V past VDD, which held the ring's low nodes for a nanosecond.
    set held [list [list holdn 4 $x0 $x1] [list busy 6 $x0 $x1]]
    set freeze [list [list run 0 $x0 $x1] [list runb 1 $x0 $x1] [list runc 2 $x0 $x1]]
    set sources [list bsw [expr {$x0 + 2.6}] tsw [expr {$x0 + 2.0}]]
    set links [list chb [expr {$x0 + 5.4}] back [expr {$x0 + 6.6}]]
    set exits $links
    if {$clock ne "dummy$k"} { lappend exits $clock [expr {$x0 + 7.9}] }
    set kt [routerow ${tag}k $links $held]
    set ct [routerow ${tag}c $exits $held]
    set ft [routerow ${tag}f $sources $freeze]

    # bring tsw and bsw up from the switch row
    foreach {net x} $sources {
        via via3 $x [dict get $ft $net] h v
        vwire m4 $x [dict get $s $net] [dict get $ft $net]
    }

    # join the clock buffer's halves
    foreach {net x} $links {
        foreach t [list $kt $ct] { via via3 $x [dict get $t $net] h v }
        vwire m4 $x [dict get $kt $net] [dict get $ct $net]
    }

    # bring the sources and sinks down to the freeze row
    foreach {x ynode} [list [expr {$x0 + 0.45}] [dict get $a ybsnk] [expr {$x0 + 2.8}] [dict get $a ytsrc]] {
        via via3 $x $ynode h v
    }
    vwire m4 [expr {$x0 + 0.45}] [rowy 0.47] [dict get $a ybsnk]
    vwire m4 [expr {$x0 + 2.8}] [rowy [expr {[rowheight] - 0.47}]] [dict get $a ytsrc]
    dict set info taps [dict create in [dict get $s in] out [dict get $s out] partner [dict get $s partner]]
    dict set info arrays $a
    dict set info tracks $ft
    dict set info clocktracks $ct
    dict set info clock $clock
    return $info
}

# draw a StrongARM latch in four rows, inputs on top
# The top row is drawn upside down: the input quad and the neutralisers face
# the bus with their gate pads, and the precharge and keeper devices sit on
# its vdd rail below. The quad is drawn A B B A, the outer halves apart from
# the inner pair so the two inputs' gates keep 1.3 um between them. The
# inputs keep to different metals wherever they run side by side: inp joins
# the outer halves on a metal1 bar above the strip, inm comes down from its
# tap onto the inner pair and reaches its neutraliser on metal5, and both
# drop to their keepers on metal2. Metal4 joins the rows at fixed points.
set latchLinks {outm 1.1 xm 2.4 tail 3.2 xp 4.6 outp 7.5}
set latchOutputs {q 5.5 qb 6.3}
set strobeLinks {0.6 8.2}

proc latchinputs {xl tag} {
    set y0 $::yLatchA
    set x1 [expr {$xl + $::columnWidth}]
    row ${tag}a $y0
    tap n $xl $x1 $y0
    rect nwell [expr {$xl-0.3}] [expr {$y0-$::rowGap-0.45}] [expr {$x1+0.3}] [expr {$y0+3.3}]
    set xinp [expr {$xl + [dict get $::tapX out] - $::latchShift}]
    set xinm [expr {$xl + [dict get $::tapX partner] - $::latchShift}]
    set xneut [expr {$xl + 7.6}]
    set yt [expr {$y0 + [rowheight] - 2.45}]
    lassign [devicesize input] w l
    set a0 [nmosup $w $l 1 [expr {$xinm - 1.695}] $yt]
    set b [nmosup $w $l 2 $xinm $yt 0]
    set a3 [nmosup $w $l 1 [expr {$xinm + 1.695}] $yt]
    set np [nmosup {*}[devicesize neutraliser] [expr {$xl + 1.1}] $yt]
    set nm [nmosup {*}[devicesize neutraliser] $xneut $yt]
    set gy [dict get $b gy]
    set ybar [expr {$gy + 2.0}]
    set yspur [expr {$gy + 0.7}]

    # join inp on metal1
    set risers [list $xinp [dict get $a3 x]]
    rect m1 [expr {$xinp-0.145}] [expr {$gy-0.08}] [expr {[dict get $a0 x]+0.145}] [expr {$gy+0.08}]
    rect m1 [dict get $np x] [expr {$gy-0.08}] $xinp [expr {$gy+0.08}]
    foreach xr $risers { vwire m1 $xr $gy $ybar 0.26 }
    hwire m1 $ybar [expr {$xinp - 0.13}] [expr {[lindex $risers end] + 0.13}] 0.26
    stack $xinp $ybar 1 5 h

    # bring inm down onto the inner pair
    rect m1 [expr {[finger $b 0] - 0.155}] [expr {$gy-0.08}] [expr {[finger $b 1] + 0.155}] [expr {$gy+0.08}]
    flatstack $xinm $gy 1 5
    vwire m5 $xinm $gy $yspur
    hwire m5 $yspur [expr {$xinm - 0.1}] [expr {$xneut + 0.1}]
    via via4 $xneut $yspur
    vwire m4 $xneut $gy $yspur
    rect m1 [expr {$xneut-0.155}] [expr {$gy-0.08}] [expr {$xneut+0.155}] [expr {$gy+0.22}]
    stack $xneut $gy 1 4 h

    # shield the inner pair from the inp bar
    set ys [expr {$gy + 1.0}]
    set xs [expr {$xinm + 0.6}]
    hwire m1 $ys [expr {$xinm - 0.8}] [expr {$xinm + 0.8}]
    via via1 $xs $ys h v
    vwire m2 $xs $ys [busline 0]
    via via2 $xs [busline 0] v h

    # place the keepers and precharge devices
    set yb [expr {$y0 + 0.55}]
    set km [pmosup {*}[devicesize keeper] [expr {$xl + 0.5}] $yb]
    set kp [pmosup {*}[devicesize keeper] [expr {$xl + 7.75}] $yb]
    set px [pmosup {*}[devicesize precharge] [expr {$xinm - 0.29}] $yb]
    set pm [pmosup {*}[devicesize precharge] [expr {[column $a3 1] + 0.29}] $yb]
    foreach {d x ytop} [list $km $xinp $ybar $kp $xneut $gy] {
        set g [dict get $d gy]
        rect m1 $x [expr {$g-0.08}] [dict get $d x] [expr {$g+0.08}]
        gatevia $d $x
        vwire m2 $x $g $ytop
    }
    railstrap $km 1 $y0
    railstrap $kp 0 $y0
    railstrap $px 0 $y0
    railstrap $pm 1 $y0
    pin outm [column $km 0] [stripvia $km 0]
    pin outp [column $kp 1] [stripvia $kp 1]
    pin xp [column $px 1] [stripvia $px 1]
    pin xm [column $pm 0] [stripvia $pm 0]

    # bring the quad's diffusion down
    # The outer halves' tail columns join the inner pair's on metal1 below
    # the strip, which saves two pins.
    set ypin [expr {[stripend $b] - 0.1}]
    foreach {d i net} [list $a0 0 xm $b 1 xp $a3 1 xm] {
        pin $net [column $d $i] [stripvia $d $i $ypin]
    }
    set ytail [expr {$ypin - 0.45}]
    foreach {d i e j} [list $a0 1 $b 0 $b 2 $a3 0] {
        endbar [list $d $i $e $j] $ytail
        set x [expr {([column $d $i] + [column $e $j])/2.0}]
        via via1 $x $ytail h v
        pin tail $x $ytail
    }

    # meet the strobe
    # The neutralisers reach it on metal4 at the latch's edges, through pads
    # that stand upwards, clear of the pins below. The precharge devices use
    # the row's own track.
    set ystrobe [expr {[dict get $np lo] - 0.3}]
    foreach d [list $np $nm] dx $::strobeLinks {
        set x [expr {$xl + $dx}]
        endbar [list $d 0 $d 1] $ystrobe
        bar $ystrobe $x [dict get $d x]
        foreach {cut pad} {via1 m2 via2 m3 via3 m4} {
            via $cut $x $ystrobe h [expr {$cut eq "via1" ? "h" : "v"}]
            rect $pad [expr {$x-0.1}] [expr {$ystrobe-0.1}] [expr {$x+0.1}] [expr {$ystrobe+0.62}]
        }
    }
    foreach {x d} [list [expr {$xinm - 0.51}] $px [expr {$xinm + 1.55}] $pm] {
        set y [dict get $d gy]
        rect m1 $x [expr {$y-0.08}] [dict get $d x] [expr {$y+0.08}]
        via via1 $x $y h v
        pin clk $x $y
    }

    # part the two taps above the strip
    set x [expr {$xl + 2.8}]
    vwire m5 $x [expr {$ybar - 0.3}] [busline 0]
    return [dict create in $ybar partner $gy strobe $ystrobe]
}

proc latch {xl tag q qb} {
    set inputs [latchinputs $xl $tag]

    # regenerate
    set ::cursor [expr {$xl + 0.3}]
    row ${tag}b $::yLatchB
    rails $xl [expr {$xl + $::columnWidth}]
    pair [devicesize tail] [lreplace [devicesize precharge] 2 2 2] {vss tail vss} {outm vdd outp} clk clk
    pair [devicesize regenN] [devicesize regenP] {xm outm} {vdd outm} outp outp
    pair [devicesize regenN] [devicesize regenP] {xp outp} {vdd outp} outm outm

    # set the output latch
    set ::cursor [expr {$xl + 0.3}]
    row ${tag}c $::yLatchC
    rails $xl [expr {$xl + $::columnWidth}]
    inv outm setq
    inv outp resetq
    pair [devicesize pull] [devicesize latchHoldP] [list vss $q] [list vdd $q] resetq $qb
    pair [devicesize pull] [devicesize latchHoldBP] [list vss $qb] [list vdd $qb] setq $q

    # hold it
    set ::cursor [expr {$xl + 0.3}]
    row ${tag}d $::yLatchD
    rails $xl [expr {$xl + $::columnWidth}]
    pair [devicesize latchHoldN] {} [list vss $q] {} $qb {}
    pair [devicesize latchHoldN] {} [list vss $qb] {} $q {}
    return $inputs
}

# place the blocks
# From the bottom up: the latch rows, the phase bus, the switch, phase cell,
# clock and freeze rows, and the current arrays. The load capacitors lie over
# the phase cell and clock rows. The bias rows, the filters and the flag logic
# sit on the left, the vbn filter over the bias rows.

set xRing $leftWidth
proc columnx {j} { expr {$::xRing + $::columnWidth*($j+1)} }
set xRingEnd [expr {$xRing + 10*$columnWidth}]
set xSpine [columnx 4]
set xMax [expr {$xRingEnd + 4.4}]
set xRails [expr {$xRing - 1.2}]
set xVss [expr {$xRing - 0.9}]
set xVdd [expr {$xRing - 0.3}]
set xVssRight [expr {$xMax - 0.6}]
set xVddRight [expr {$xMax - 1.2}]

set yLatchD 2.5
set yLatchC [expr {$yLatchD + $rowHeight + $rowGap}]
set yLatchB [expr {$yLatchC + $rowHeight + $rowGap}]
set yLatchA [expr {$yLatchB + $rowHeight + $rowGap}]
set yBus [expr {$yLatchA + $rowHeight + 0.6}]
proc busline {k} { expr {$::yBus + 0.1 + $k*$::busPitch} }
proc phaseline {ph} { busline [expr {2*[string range $ph 2 end] + 1}] }
set yS [expr {[busline 16] + 0.5}]
set yK [expr {$yS + $rowHeight + $rowGap}]
set yC [expr {$yK + $rowHeight + $rowGap}]
set yF [expr {$yC + $rowHeight + $rowGap}]
set yArrays [expr {$yF + $rowHeight + 1.2}]
lassign [arrayheights $yArrays] ySinkTop ySource yArrayTop
set yTrunk [expr {$yArrayTop + 0.8}]
set yTop [expr {$yTrunk + 2.0}]
set yLoadVia [expr {$yK + 5.9}]
set yLoad [expr {$yLoadVia + 1.2 + [lindex [devicesize load] 1]/2.0}]

# draw the ring row
progress "ring"
foreach {x tag} [list $xRing d0 [expr {$xRingEnd - $columnWidth}] d1] {
    row ${tag}s $yS
    tap n $x [expr {$x + $columnWidth}] [rowy [rowheight]]
    row ${tag}k $yK
    rails $x [expr {$x + $columnWidth}]
    row ${tag}c $yC
    rails $x [expr {$x + $columnWidth}]
    row ${tag}f $yF
    rails $x [expr {$x + $columnWidth}]
    arrays $x $tag 1
}
set stages {}
set j 0
foreach {name in out partner} $order {
    set phases [dict create in $in out $out partner $partner]
    set info [ringcolumn [columnx $j] $name $phases]
    dict set info phases $phases
    lappend stages $info
    incr j
}

# run the control and bias lines
set ring [lindex $stages 0]
foreach net {run runb runc} {
    hwire m3 [dict get $ring tracks $net] [columnx 0] [columnx 8]
}
set holdLines [dict create]
foreach y0 [list $yK $yC] {
    dict lappend holdLines holdn [expr {$y0 + $bandLow + 0.15 + 4*$trackPitch}]
    dict lappend holdLines busy [expr {$y0 + $bandLow + 0.15 + 6*$trackPitch}]
}
set arrayLines [dict get $ring arrays]
set yVbn [dict get $arrayLines yvbn]
set yVbp [dict get $arrayLines yvbp]
hwire m3 $yVbn [expr {$leftWidth - 4.0}] $xRingEnd
hwire m3 $yVbp [expr {$leftWidth - 3.0}] $xRingEnd

# ground the load capacitors' plates
# The bottom plates join on a metal5 strip along their upper edges. Grounded
# top-metal bars stand between the columns' top plates, because top metal
# couples neighbouring outputs across several um.
set loadTop [expr {$yLoad + [lindex [devicesize load] 1]/2.0}]
set yLoadStrip [expr {$loadTop + 0.7}]
rect m5 [expr {$xRing + 0.5}] [expr {$yLoadStrip - 0.6}] [expr {$xRingEnd - 0.5}] [expr {$yLoadStrip + 0.6}]
foreach x [list [expr {$xRing + 0.9}] [expr {$xRingEnd - 0.9}]] {
    via via4 $x $yLoadStrip
    vwire m4 $x $yC $yLoadStrip
    stack $x $yC 1 4
}
for {set j 0} {$j <= 8} {incr j} {
    set x [columnx $j]
    rect m6 [expr {$x - 0.82}] [expr {$yLoadVia - 0.82}] [expr {$x + 0.82}] [expr {$yLoadStrip + 0.73}]
    rect via5 [expr {$x - 0.31}] [expr {$yLoadStrip - 0.31}] [expr {$x + 0.31}] [expr {$yLoadStrip + 0.31}]
}

# lay the phase bus
# The tracks run on metal3 between grounded metal3 shields and are crossed
# only by the metal5 taps and their grounded metal5 shields. Metal4 stays
# empty over the bus, which takes a third off each crossing. The metal5
# shields reach into the switch row and over the latches as far as the taps
# run side by side.
progress "phase bus"
for {set k 0} {$k <= 16} {incr k 2} {
    hwire m3 [busline $k] $xRails [expr {$xMax - 0.3}]
    foreach x [list $xVss $xVssRight] { via via2 $x [busline $k] v h }
}
for {set i 0} {$i < 8} {incr i} {
    hwire m3 [busline [expr {2*$i + 1}]] [columnx 0] [columnx 8]
}
set xShields [list [columnx 8]]
for {set j 0} {$j < 8} {incr j} {
    foreach dx $shieldX { lappend xShields [expr {[columnx $j] + $dx}] }
}
foreach x $xShields {
    vwire m5 $x [expr {$yLatchA + $rowHeight - 0.2}] [expr {$yS + 1.6}]
    foreach k {0 16} { stack $x [busline $k] 3 5 h }
}

# place the latches
progress "latches"
for {set j 0} {$j < 8} {incr j} {
    set info [lindex $stages $j]
    set k [string range [dict get $info phases out] 2 end]
    set xl [expr {[columnx $j] + $latchShift}]
    dict set info latch [latch $xl l$k q$k qb$k]
    dict set info tag l$k
    dict set info xl $xl
    lset stages $j $info
}

# route the latches
# The strobe runs along row b. Row a's precharge devices reach it on the
# latch's own link, its neutralisers on links at the latch's edges.
set linkRows {outm {a b c} xm {a b} tail {a b} xp {a b} outp {a b c} clk {a b} q {c d} qb {c d}}
foreach info $stages {
    set xl [dict get $info xl]
    set l [dict get $info tag]
    set k [string range $l 1 end]
    set places [dict merge [dict create clk 3.9] $latchLinks [dict create q$k [dict get $latchOutputs q] qb$k [dict get $latchOutputs qb]]]
    set tracks [dict create]
    foreach r {a b c d} {
        set exits {}
        foreach {net rowset} $linkRows {
            set name [expr {$net in {q qb} ? "$net$k" : $net}]
            if {$r in $rowset} { lappend exits $name [expr {$xl + [dict get $places $name]}] }
        }
        set fixed [expr {$r eq "b" ? [list [list clk 6 $xl [expr {$xl + $columnWidth}]]] : {}}]
        dict set tracks $r [routerow $l$r $exits $fixed]
    }
    foreach {net rowset} $linkRows {
        set name [expr {$net in {q qb} ? "$net$k" : $net}]
        set x [expr {$xl + [dict get $places $name]}]
        set ys [lmap r $rowset {dict get $tracks $r $name}]
        foreach y $ys { via via3 $x $y h v }
        vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    foreach dx $strobeLinks {
        set x [expr {$xl + $dx}]
        via via3 $x [dict get $tracks b clk] h v
        vwire m4 $x [dict get $tracks b clk] [dict get $info latch strobe]
    }
    set x [expr {$xl + [dict get $latchOutputs q]}]
    vwire m4 $x 0.3 [dict get $tracks d q$k]
    portlabel q$k m4 $x 0.5
}
set yStrobe [expr {$yLatchB + $bandLow + 0.15 + 6*$trackPitch}]
set xStrobe [expr {[columnx 3] + $latchShift + [lindex $strobeLinks end]}]
set xLatch0 [expr {[columnx 0] + $latchShift}]
hwire m3 $yStrobe $xLatch0 [expr {$xLatch0 + 8*$columnWidth}]

# run the taps
# Each tap runs on metal5 from the bus's bottom shield or its latch input to
# the switch row, so every track carries one full crossing of each kind.
progress "taps"
set j 0
foreach info $stages {
    set x0 [columnx $j]
    set inputs [dict get $info latch]
    dict for {role ph} [dict get $info phases] {
        set x [expr {$x0 + [dict get $tapX $role]}]
        set ytop [dict get $info taps $role]
        set ylow [expr {$role eq "in" ? [busline 0] : [dict get $inputs [expr {$role eq "out" ? "in" : "partner"}]]}]
        vwire m5 $x $ylow $ytop
        stack $x [phaseline $ph] 3 5 h
        flatstack $x $ytop [expr {$role eq "partner" ? 3 : 2}] 5
    }
    set clock [dict get $info clock]
    if {![string match dummy* $clock]} {
        set x [expr {$x0 + 7.9}]
        set yc [dict get $info clocktracks $clock]
        via via3 $x $yc h v
        vwire m4 $x $yc $yTop
        portlabel $clock m4 $x [expr {$yTop - 0.2}]
    }
    incr j
}

# feed the freeze lines from the top
# All three drop beside the middle of the ring, so the freeze reaches both
# ends at nearly the same time.
set freezeFeeds [list run [expr {$leftWidth - 5.0}] runb [expr {$leftWidth - 4.5}] runc [expr {$leftWidth - 7.0}]]
set trunks [dict create]
set i 0
foreach {net xfeed} $freezeFeeds {
    set y [expr {$yTrunk + 0.6*$i}]
    set xdrop [expr {$xSpine - 0.4 - 0.6*$i}]
    set ytrack [dict get $ring tracks $net]
    hwire m3 $y [expr {$xfeed - 0.1}] [expr {$xdrop + 0.1}]
    via via3 $xdrop $y h v
    vwire m4 $xdrop $ytrack $y
    via via3 $xdrop $ytrack h v
    via via3 $xfeed $y h v
    dict set trunks $net $y
    incr i
}

# draw the flag logic
progress "logic"
set yLogic1 2.0
set yLogic2 [expr {$yLogic1 + $logicHeight + $rowGap}]
set yLogic3 [expr {$yLogic2 + $logicHeight + $rowGap}]
proc leftrow {name y0 {h ""}} {
    row $name $y0 $h
    rails 0.3 [expr {$::xRing - 0.1}]
    set ::cursor 2.0
}
leftrow logic1 $yLogic1 $logicHeight
inv en enb
inv enb end
inv arm rst
inv rst rstb
railpin vdd [expr {$cursor + 0.3}]
set cursor [expr {$cursor + 0.6}]
dff vdd end rst rstb busy busyb b

leftrow logic2 $yLogic2 $logicHeight
inv end endd1
inv endd1 endd2
inv endd2 endd3
inv endd3 endd4
inv endd4 endd5
inv endd5 endd
nor2 endd busyb doneset
nor2 doneset done doneb
nor2 rst doneb done
inv4 busy holdn
nand2 done wrb strobe1
inv strobe1 strobe2

leftrow logic3 $yLogic3 $logicHeight
pair [devicesize wrswitch] [devicesize wrreset] {wrsink wrramp} {vdd wrramp} done done
pair [devicesize wrsink] {} {wrsink vss} {} iring {}
schmitt wrramp wrrise wrback
inv wrrise wrb
inv wrb wr
inv strobe2 strobe3
inv4 strobe3 strobe
inv doneb donei
nor2x4 busyb donei runn
inv4 runn runor
inv16 runor run
inv16 run runb
inv4 runb runc

# find free metal4 columns in the logic area
proc freecolumn {x} {
    set free 0
    while {!$free} {
        set free 1
        foreach u $::used {
            if {abs($u - $x) < 0.6} { set free 0; set x [expr {$x + 0.3}]; break }
        }
    }
    lappend ::used $x
    return $x
}

# route the logic rows
# Nets shared by rows rise on metal4, ports drop to the bottom edge, and the
# core's lines leave on the right of the rows.
set xHoldnFeed [expr {$leftWidth - 6.5}]
set xBusyFeed [expr {$leftWidth - 6.0}]
set xIring [expr {$leftWidth - 5.5}]
set xWrcap 20.0
set used [list $xHoldnFeed $xBusyFeed $xIring $xWrcap {*}[dict values $freezeFeeds]]
set logicRows {logic1 logic2 logic3}
set where [dict create]
foreach r $logicRows {
    foreach p [dict get $rows $r pins] {
        set net [lindex $p 0]
        if {$net in {vdd vss}} continue
        if {![dict exists $where $net] || $r ni [dict get $where $net]} { dict lappend where $net $r }
    }
}
set links {}
dict for {net rs} $where {
    if {[llength $rs] > 1} { lappend links $net [freecolumn [firstpin [lindex $rs 0] $net]] }
}
set drops {}
foreach net {en arm busy done wr strobe} {
    lappend drops $net [freecolumn [firstpin [lindex [dict get $where $net] 0] $net]]
}
set feeds [list holdn $xHoldnFeed busy $xBusyFeed iring $xIring wrramp $xWrcap {*}$freezeFeeds]
set tracks [dict create]
foreach r $logicRows {
    set exits {}
    foreach {net x} [concat $links $drops $feeds] {
        if {$r in [dict get $where $net]} { lappend exits $net $x }
    }
    dict set tracks $r [routerow $r $exits]
}
foreach {net x} [concat $links $drops] {
    set ys [lmap r [dict get $where $net] {dict get $tracks $r $net}]
    foreach y $ys { via via3 $x $y h v }
    set low [expr {[dict exists $drops $net] ? ($net eq "strobe" ? 1.1 : 0.3) : [tcl::mathfunc::min {*}$ys]}]
    vwire m4 $x $low [tcl::mathfunc::max {*}$ys]
    if {[dict exists $drops $net] && $net ne "strobe"} { portlabel $net m4 $x 0.5 }
}
foreach {net x} $feeds {
    set r [lindex [dict get $where $net] 0]
    via via3 $x [dict get $tracks $r $net] h v
}

# feed the hold lines and the strobe
# holdn and busy reach the phase cell row and the clock row on lines of
# their own.
foreach {net xfeed} [list holdn $xHoldnFeed busy $xBusyFeed] {
    set ys [dict get $holdLines $net]
    foreach y $ys {
        hwire m3 $y [expr {$xfeed - 0.1}] [columnx 8]
        via via3 $xfeed $y h v
    }
    set yFeed [dict get $tracks [lindex [dict get $where $net] 0] $net]
    vwire m4 $xfeed $yFeed [tcl::mathfunc::max {*}$ys]
}
set logic3 [dict get $tracks logic3]
foreach {net xfeed} $freezeFeeds {
    vwire m4 $xfeed [dict get $logic3 $net] [dict get $trunks $net]
}
set xStrobeDrop [dict get $drops strobe]
hwire m3 1.1 [expr {$xStrobeDrop - 0.1}] [expr {$xStrobe + 0.1}]
via via3 $xStrobeDrop 1.1 h v
via via3 $xStrobe 1.1 h v
vwire m4 $xStrobe 1.1 $yStrobe
via via3 $xStrobe $yStrobe h v

# add the write delay capacitor
# Via4 must stay 0.81 um from a capacitor, so the bottom plate reaches vss
# through a tab to the row's empty left end.
lassign [devicesize wrcap] cw cl
set yWrcap [expr {$yLogic3 + 1.0}]
set xm [expr {$xWrcap - 1.45 - $cw/2.0}]
capacitor $cw $cl $xm $yWrcap
vwire m4 $xWrcap [topplate $xm $yWrcap $xWrcap $yWrcap] [dict get $logic3 wrramp]
set xt 1.2
rect m5 [expr {$xt - 0.3}] [expr {$yWrcap - 0.4}] $xm [expr {$yWrcap + 0.4}]
via via4 $xt $yWrcap
vwire m4 $xt $yLogic3 $yWrcap
stack $xt $yLogic3 1 4

# draw the bias rows
# The upper row shares its rails with the freeze row and holds the vbp chain.
# The lower one shares the clock row's and holds vbn's. The vbn filter lies
# over both.
progress "bias and filters"
leftrow bias $yF
pair [devicesize diode] {} {iring vss} {} iring {}
pair [devicesize topstack] {} [strips topstack vss stack] {} iring {}
pair [devicesize topbias] [devicesize diodeP] [strips topbias vbpd stack] [strips diodeP vbpd vdd] iring vbpd

# join vbp to its diode while held
pair [devicesize lineN] [devicesize lineP] {vbpd vbp vbpd} {vbpd vbp vbpd} holdn busy

# route the upper row
set xVbp [expr {$leftWidth - 2.9}]
set xLand [expr {$leftWidth - 1.5}]
set exits [list iring 0.5 iring $xIring vbp $xVbp holdn $xHoldnFeed busy $xBusyFeed]
set bias [routerow bias $exits]
vwire m4 $xIring [dict get $logic3 iring] [dict get $bias iring]
via via3 $xIring [dict get $bias iring] h v
exitwire $bias vbp $xVbp $yVbp
via via3 $xVbp $yVbp h v
portlabel iring m3 0.5 [dict get $bias iring]

# draw the vbn chain
# Its devices stand right of the middle, near the metal4 columns that bring
# iring, holdn and busy up from the logic.
leftrow vbnbias $yC
set cursor 14.2
pair [devicesize quietstack] {} {vss quiet} {} iring {}
pair [devicesize quietbias] [devicesize quietdiode] {quiet vbq} {vdd vbq} iring vbq
pair [devicesize diodeN] [devicesize feed] [strips diodeN vss vbnd] [strips feed vbnd vdd] vbnd vbq

# join vbn to its diode while held
pair [devicesize lineN] [devicesize lineP] {vbnd vbn vbnd} {vbnd vbn vbnd} holdn busy

# route the lower row
# The hold lines of the clock row run through it on tracks 4 and 6 from the
# feeds onwards, so holdn and busy keep those tracks here.
set xVbnLink [expr {$leftWidth - 3.7}]
set holdTracks [list [list holdn 4 [firstpin vbnbias holdn] $xHoldnFeed] \
    [list busy 6 [firstpin vbnbias busy] $xBusyFeed]]
set vbnBias [routerow vbnbias [list iring $xIring vbn $xVbnLink vbn $xLand] $holdTracks]
via via3 $xIring [dict get $vbnBias iring] h v
exitwire $vbnBias vbn $xVbnLink $yVbn
via via3 $xVbnLink $yVbn h v

# carry holdn and busy on up from the hold lines
foreach {net xfeed} [list holdn $xHoldnFeed busy $xBusyFeed] {
    vwire m4 $xfeed [tcl::mathfunc::max {*}[dict get $holdLines $net]] [dict get $bias $net]
    via via3 $xfeed [dict get $bias $net] h v
}

# place the filters
lassign [devicesize filter] fw fl
set plate [expr {$fw/2.0 + 0.6}]
set xFilter [expr {$leftWidth - 29.5 + $plate}]
set yFilterN [expr {$yF + $rowHeight/2.0}]
set yFilterP [expr {$yFilterN - $fl - 2.6}]

# tie the vbn filter
capacitor $fw $fl $xFilter $yFilterN
set y [dict get $vbnBias vbn]
topplate $xFilter $yFilterN $xLand [expr {$y + 0.6}]
via via3 $xLand $y h v
rect m5 0.3 [expr {$yFilterN - 0.5}] [expr {$xFilter - $plate + 0.1}] [expr {$yFilterN + 0.5}]
via via4 0.6 $yFilterN
vwire m4 0.6 $yF $yFilterN
stack 0.6 $yF 1 4

# tie the vbp filter
capacitor $fw $fl $xFilter $yFilterP
set yv [expr {$yLogic3 + $logicHeight}]
topplate $xFilter $yFilterP $xLand $yFilterP
vwire m4 $xLand $yv [expr {$yFilterP - 0.6}]
stack $xLand $yv 1 4
set yt [expr {$yFilterP + $plate}]
rect m5 [expr {$xVbp - 0.3}] [expr {$yt - 0.1}] [expr {$xVbp + 0.3}] [expr {$yt + 0.6}]
via via4 $xVbp [expr {$yt + 0.35}]
exitwire $bias vbp $xVbp [expr {$yt + 0.35}]

# strap the rails
progress "supplies"
set xLatch1 [expr {$xLatch0 - 0.3}]
set railYs [list vdd [expr {$yS + $rowHeight}] vss $yK vdd [expr {$yK + $rowHeight}] \
    vss $yC vdd [expr {$yC + $rowHeight}] vss $yF vdd [expr {$yF + $rowHeight}] \
    vss $yArrays vss $ySinkTop vdd $ySource vdd $yArrayTop]
foreach {net y} $railYs {
    tap [expr {$net eq "vss" ? "p" : "n"}] $xRails [expr {$xMax - 0.3}] $y
    if {$net eq "vdd"} { rect nwell [expr {$xRails - 0.3}] [expr {$y - 0.45}] $xMax [expr {$y + 0.45}] }
}
set latchYs [list vdd $yLatchA]
foreach y [list $yLatchB $yLatchC $yLatchD] { lappend latchYs vss $y vdd [expr {$y + $rowHeight}] }
foreach {net y} $latchYs {
    tap [expr {$net eq "vss" ? "p" : "n"}] $xLatch1 [expr {$xMax - 0.3}] $y
    if {$net eq "vdd"} { rect nwell [expr {$xLatch1 - 0.3}] [expr {$y - 0.45}] $xMax [expr {$y + 0.45}] }
}
rect nwell [expr {$xLatch1 - 0.3}] [expr {$yLatchA - $rowGap}] $xMax $yLatchA
set leftYs {}
foreach y [list $yLogic1 $yLogic2 $yLogic3] { lappend leftYs vss $y vdd [expr {$y + $logicHeight}] }
foreach {x net ys} [list $xVss vss [concat $railYs $leftYs] $xVdd vdd [concat $railYs $leftYs] \
                         $xVssRight vss [concat $railYs $latchYs] $xVddRight vdd [concat $railYs $latchYs]] {
    vwire m2 $x 0.3 [expr {$yTop - 0.3}]
    foreach {railnet y} $ys {
        if {$railnet eq $net} { via via1 $x $y h v }
    }
}
portlabel vss m2 $xVssRight 0.5
portlabel vdd m2 $xVddRight 0.5

# write the layout
progress "writing build/layout/hpw_core.gds"
select top cell
writeall force
gds write hpw_core.gds
quit -noprompt
