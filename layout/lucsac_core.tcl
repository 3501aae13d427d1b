# ============================================================================
# lucsac_core.tcl    Compact Magic layout of the sensing core
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Devices drawn in parts are split into equal fingers; LVS adds them back.
#   key      type  w     l     parts
set sizes {
    write    n     0.60  0.13  1
    wdrive   n     1.20  0.13  1
    read     p     1.00  0.13  1
    pre      p     0.30  0.13  1
    iso      p     0.60  0.13  1
    equ      p     0.30  0.13  1
    latch_p  p     2.00  0.13  2
    pair     n     1.50  0.26  1
    tail     n     1.25  0.13  1
    lp_p     p     0.30  0.13  1
    lp_n     n     0.15  0.13  1
    buf_p    p     0.60  0.13  1
    buf_n    n     1.20  0.13  1
    sr_p     p     0.80  0.13  1
    sr_n     n     0.30  0.13  1
    out_p    p     1.20  0.13  1
    out_n    n     0.60  0.13  1
    clamp    n     0.30  0.13  1
    unit_p   p     0.15  0.13  1
    unit_n   n     0.15  0.60  1
    trim_p   p     0.30  0.13  1
    trim_n   n     0.15  0.13  1
    reset    p     0.50  0.13  1
}

# ----------------------------------------------------------------------------
# Placement (nm)
# ----------------------------------------------------------------------------

# Gate x, channel bottom y and the side of the kit gate contact. Devices
# without one get their gate poly and contact drawn below. Fingers one
# contact pitch apart share a diffusion strip.

# Input pair ABBA with dummies, latch pFETs and their side devices
#   instance  size     x      y       contact
set core {
    MS1A      pair     -960   -750    down
    MS2A      pair     -320   -750    up
    MS2B      pair      320   -750    up
    MS1B      pair      960   -750    down
    DNL       pair    -2130   -750    up
    DNR       pair     2130   -750    up

    MS4A      latch_p  -765   1670    down
    MS3A      latch_p  -255   1670    up
    MS3B      latch_p   255   1670    up
    MS4B      latch_p   765   1670    down
    MSE       equ     -1785   1670    up
    MS5       iso     -2805   1770    up
    MS6       iso      2805   1770    up

    MS7       tail      385  -2540    down
}

# LP gate and sense-line precharge
set control {
    MNLPN     lp_n    -2550  -3950    none
    MNLPA     lp_n    -1980  -3950    none
    MNLPB     lp_n    -1410  -3950    none
    MPLPN     lp_p    -2550  -6500    none
    MPLPA     lp_p    -2040  -6500    none
    MPLPB     lp_p    -1530  -6500    none
    MPST      pre      -510  -6500    none
    MPSE      pre         0  -6500    none
    MPSC      pre       510  -6500    none
}

# Node buffers, set-reset latch, output and clamp
set logic {
    MPBT      buf_p   -2045   4500    none
    MPSRQA    sr_p    -1025   4300    none
    MPSRQB    sr_p     -515   4300    none
    MPSRBB    sr_p      515   4300    none
    MPSRBA    sr_p     1025   4300    none
    MPBC      buf_p    2045   4500    none
    MPOUT     out_p    3065   3900    none
    MNBT      buf_n   -2045   6900    none
    MNSRQA    sr_n    -1025   6900    none
    MNSRQB    sr_n     -515   6900    none
    MNSRBB    sr_n      515   6900    none
    MNSRBA    sr_n     1025   6900    none
    MNBC      buf_n    2045   6900    none
    MNOUT     out_n    3065   6900    none
    MCLAMP    clamp    4085   6900    none
}

# Read and write legs at the bitline edge
set legs {
    MRT3      read    -2550 -10720    up
    MRT2      read    -2040 -10720    up
    MRT1      read    -1020 -10720    up
    MRT0      read     -510 -10720    up
    MRC0      read      510 -10720    up
    MRC1      read     1020 -10720    up
    MRC2      read     2040 -10720    up
    MRC3      read     2550 -10720    up
    MWT3      write   -2550 -12020    down
    MWT2      write   -2040 -12020    down
    MWT1      write   -1020 -12020    down
    MWT0      write    -510 -12020    down
    MWC0      write     510 -12020    down
    MWC1      write    1020 -12020    down
    MWC2      write    2040 -12020    down
    MWC3      write    2550 -12020    down
    MWDT      wdrive  -3570 -12620    up
    MWDC      wdrive   3570 -12620    up
}
set devices [concat $core $control $logic $legs]

# ----------------------------------------------------------------------------
# Trim array
# ----------------------------------------------------------------------------

# Each side is drawn in its own frame: u runs outward from the inner edge
# x0, w runs along the array from the bus end. T is the mirror image of C.
# The frame is flipped in y so that the buses sit between the SO_T and SO_C
# stubs, which keeps the two nodes' riser lengths equal.
set trim_x0 5000
set trim_y0 160

# Unit rows, 0.85 um apart. Column A is the inner pFET pair and nFET, column
# B the outer one. B leaves row 5 empty for the bit 0 gate contacts.
#   column  row  bit  unit
set trim_units {}
for {set row 0} {$row < 8} {incr row} { lappend trim_units A $row 3 $row }
foreach row {0 1 2 3} { lappend trim_units B $row 2 $row }
lappend trim_units B 4 0 0  B 6 1 0  B 7 1 1

#   column  nFET gate  switch gate  park gate
set trim_columns {
    A        670       2475         3045
    B       5990       4185         3615
}

# The latch-node reset (two fingers) and half the tail precharge share one
# diffusion beyond the far buffers: VVDD, SO_D, VVDD, TAIL at 995, 1505,
# 2015 and 2525, channel 8.5 to 9.0 um, gates on LP_N. Its well starts at
# u = 0.52 um to stay 1.8 um from the VDDP well of the read legs (NW.b1).

# Bit buffers, first and second inverter: bit, block, gate u, orientation
# (1 puts the output on the +u strip)
set trim_buffers {
    3  bottom  1680  2780   1
    2  bottom  4980  3880  -1
    1  top     4470  3370  -1
    0  top     5700  6800   1
}
#   block   vdd rail  pFET  gate contacts  nFET  vss rail
set trim_blocks {
    bottom  -1350    -2000  -2650         -3250  -3900
    top      8010     8660   9310          9910  10560
}

# Stubs from the core, mirrored about the centre line
#   net    y      first x
set trim_stubs {
    SO_T    1210   1260
    TAIL      80      0
    SO_C   -1010   1100
}
set trim_inner 4100

proc unit_row {row} { return [expr {1000 + 850 * $row}] }

foreach side {T C} sign {-1 1} {
    foreach {column row bit unit} $trim_units {
        lassign [lrange $trim_columns [expr {[lsearch $trim_columns $column] + 1}] end] gate_n gate_s gate_k
        set y [expr {$trim_y0 - [unit_row $row]}]
        foreach {kind size u} [list U unit_n $gate_n TS unit_p $gate_s TK unit_p $gate_k] {
            lappend devices M$kind$side${bit}_$unit $size [expr {$sign * ($trim_x0 + $u)}] [expr {$y - 75}] none
        }
    }
    foreach {name u} [list MRS${side}A 1250 MRS${side}B 1760 MSP$side 2270] {
        lappend devices $name reset [expr {$sign * ($trim_x0 + $u)}] [expr {$trim_y0 - 9000}] none
    }
    foreach {bit block first second orient} $trim_buffers {
        lassign [lrange $trim_blocks [expr {[lsearch $trim_blocks $block] + 1}] end] vdd p gc n vss
        foreach {stage u} [list N $first B $second] {
            set x [expr {$sign * ($trim_x0 + $u)}]
            lappend devices MPT$stage$side$bit trim_p $x [expr {$trim_y0 - $p - 150}] none
            lappend devices MNT$stage$side$bit trim_n $x [expr {$trim_y0 - $n - 75}] none
        }
    }
}

# Metal1 levels between the pFET and nFET rows of the two logic blocks
set level(top)     {5600 6020 6440}
set level(control) {-4500 -4920 -5340 -5760}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {nm} { return [format %.3fum [expr {$nm / 1000.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Wire between two points on one axis, with square ends
proc wire {layer x1 y1 x2 y2 {width 200}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack from metal $from to metal $to with 0.29 um pads. Pads between
# the end layers are stretched by $reach along y, and a metal1 pad by
# $stretch the same way, to meet the minimum areas. Vias on a level line of
# the logic gaps need no stretch, and must not have one, as the lines are
# at the minimum pitch.
proc via {x y from to {reach 210} {stretch 40}} {
    for {set level $from} {$level <= $to} {incr level} {
        set low  [expr {$y - 145}]
        set high [expr {$y + 145}]
        if {$level > $from && $level < $to} {
            set low  [expr {$low + min($reach, 0)}]
            set high [expr {$high + max($reach, 0)}]
        } elseif {$level == 1} {
            set low  [expr {$low - ($reach < 0 ? $stretch : 0)}]
            set high [expr {$high + ($reach < 0 ? 0 : $stretch)}]
        }
        rect metal$level [expr {$x - 145}] $low [expr {$x + 145}] $high
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    label $name c $layer
}

# Tie under a metal1 rail
proc tie {net x1 x2 y {rail_x1 ""} {rail_x2 ""}} {
    set kind [expr {$net eq "VSS" ? "p" : "n"}]
    rect ${kind}sc $x1 [expr {$y - 80}] $x2 [expr {$y + 80}]
    rect ${kind}sd [expr {$x1 - 70}] [expr {$y - 150}] [expr {$x2 + 70}] [expr {$y + 150}]
    if {$rail_x1 eq ""} { lassign [list $x1 $x2] rail_x1 rail_x2 }
    rect metal1 [expr {min($x1 - 50, $rail_x1)}] [expr {$y - 100}] \
                [expr {max($x2 + 50, $rail_x2)}] [expr {$y + 100}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Kit device in its own cell, read back in nm about the channel bottom
proc kit_cell {size contact} {
    global sizes cell_info
    set index [lsearch -exact $sizes $size]
    lassign [lrange $sizes $index+1 $index+4] type w l parts
    set name [string map {. p} dev_${size}_$contact]
    if {[info exists cell_info($name)]} { return $name }

    load $name -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}mos_draw [dict merge [sg13g2::sg13_lv_${type}mos_defaults] \
        [list w [expr {$w / $parts}] l $l guard 0 viagate 0 viasrc 0 viadrn 0 doports 0 \
             topc [expr {$contact eq "up"}] botc [expr {$contact eq "down"}]]]
    save $name

    set handle [open $name.mag]
    set layer ""
    set strips {}
    set gate_y 0
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 5}}] x1 y1 x2 y2
        switch $layer {
            nmos - pmos     { set channel [list $y1 $y2] }
            ndiffc - pdiffc { lappend strips [list $x1 $y1 $x2 $y2] }
            polycont        { set gate_y [expr {($y1 + $y2) / 2}] }
        }
    }
    close $handle
    lassign $channel bottom top
    lassign [lindex [lsort -integer -index 0 $strips] 1] x1 y1 x2 y2
    set cell_info($name) [list $bottom [expr {($x1 + $x2) / 2}] [expr {$y1 - $bottom}] \
                              [expr {$y2 - $bottom}] [expr {$gate_y - $bottom}] [expr {$top - $bottom}]]
    return $name
}

# Every kit cell is drawn before the core is opened, because drawing one
# makes it the edit cell
foreach {instance size x y contact} $devices { kit_cell $size $contact }

load lucsac_core_placed -silent
foreach {instance size x y contact} $devices {
    set name [kit_cell $size $contact]
    lassign $cell_info($name) bottom sd_x low high gate_y height
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um [expr {$y - $bottom}]]
    set dev($instance) [dict create x $x sd $sd_x low [expr {$y + $low}] high [expr {$y + $high}] \
                            gate [expr {$y + $gate_y}] bottom $y top [expr {$y + $height}]]
}

proc get {instance key} { return [dict get $::dev($instance) $key] }

# Left (L) or right (R) contact strip
proc sx {instance side} {
    set sign [expr {$side eq "L" ? -1 : 1}]
    return [expr {[get $instance x] + $sign * [get $instance sd]}]
}

# Strip metal1 carried on to y
proc extend {instance side y} {
    set x [sx $instance $side]
    rect metal1 [expr {$x - 130}] [expr {min($y, [get $instance low])}] \
                [expr {$x + 130}] [expr {max($y, [get $instance high])}]
}

# Via stack at the top (T) or bottom (B) end of a strip
proc strip_via {instance side end to} {
    set y [expr {$end eq "T" ? [get $instance high] - 80 : [get $instance low] + 80}]
    if {[get $instance high] - [get $instance low] < 300} {
        set y [expr {([get $instance high] + [get $instance low]) / 2}]
    }
    via [sx $instance $side] $y 1 $to
    return $y
}

# Gate poly from the device edge to a contact at (x, y)
proc poly_contact {instance y {x ""}} {
    set gx [get $instance x]
    if {$x eq ""} { set x $gx }
    set edge [expr {$y > [get $instance top] ? [get $instance top] : [get $instance bottom]}]
    rect poly [expr {$gx - 65}] $edge [expr {$gx + 65}] $y
    rect poly [expr {min($gx - 65, $x - 150)}] [expr {$y - 150}] [expr {max($gx + 65, $x + 150)}] [expr {$y + 150}]
    rect polycont [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
    rect metal1 [expr {$x - 130}] [expr {$y - 80}] [expr {$x + 130}] [expr {$y + 80}]
}

# Poly from a pFET gate to the nFET gate above it
proc poly_link {lower upper} {
    set gx [get $lower x]
    rect poly [expr {$gx - 65}] [get $lower top] [expr {$gx + 65}] [get $upper bottom]
}

# ----------------------------------------------------------------------------
# Latch and input pair
# ----------------------------------------------------------------------------

# SO_T is one metal1 plate between the pair and the latch, holding the
# gate contacts of both. SO_C has a plate under the pair and one over the
# latch, joined by a metal2 riser on the centre line.
rect metal1 -1410 890 1410 1530
extend MS1A L 890
extend MS1B R 890
extend MS3A R 1530

rect metal1 -1245 -1050 1245 -890
extend MS2A R -890
rect metal1 -1150 2810 1150 2970
extend MS4A L 2810
extend MS4B R 2810

via 0 540 1 2 0 0
via 0 2940 1 2 0 0
wire metal2 0 540 0 2940

# MSE and MS5 reach SO_T on a plate extension, MSE and MS6 reach SO_C on
# jumpers from the latch's outer strips. The extension is repeated on the
# right, where nothing needs it, because SO_C otherwise carries 0.35 fF
# more wiring than SO_T.
rect metal1 -2680 1370 -1410 1530
rect metal1 1410 1370 2680 1530
extend MSE L 1530
extend MS5 R 1530
rect metal1 -1660 1740 -1020 1900
rect metal1 1020 1840 2680 2000

# Dummies to VSS
rect metal1 -2580 890 -1680 1050
rect metal1 1680 890 2580 1050
foreach {instance} {DNL DNR} {
    extend $instance L 1050
    extend $instance R 1050
}
extend DNL L -3300
extend DNR R -3300

# Latch sources
foreach x {-510 510} {
    via $x 2170 1 3
    wire metal3 $x 2170 $x 3400
    via $x 3400 1 3 -210
}

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

# The riser from MS7 runs up a TAIL strip of the pair, clear of SO_C
via -640 80 1 2 0 0
via 640 80 1 2 0 0
via 640 -1500 1 2
wire metal2 640 -1500 640 80

# MS7 source and gate
via 130 -1900 1 2
wire metal2 130 -1900 130 -3300
via 130 -3300 1 2 0 0
rect metal1 -630 -2840 515 -2680
via -500 -2760 1 2
wire metal2 -500 -4500 -500 -2760

# ----------------------------------------------------------------------------
# Trim stubs
# ----------------------------------------------------------------------------

# Stubs, mirrored about the centre line
foreach {net y start} $trim_stubs {
    foreach sign {-1 1} {
        if {$start > 0} { via [expr {$sign * $start}] $y 1 2 [expr {$y < 0 ? -210 : 210}] }
        wire metal2 [expr {$sign * $start}] $y [expr {$sign * $trim_inner}] $y
    }
}

# ----------------------------------------------------------------------------
# Control block: LP gate and sense-line precharge
# ----------------------------------------------------------------------------

lassign $level(control) sae_y lp_y pcs_y lpn_y

# Gate contacts. The 0.15 um nFETs keep the wider contact pitch of their
# dog-bone diffusion, so each of their gates meets its pFET gate on a
# contact between the two.
foreach {lower upper y x} [list MPLPN MNLPN $lp_y -2550  MPLPA MNLPA $pcs_y -2010 \
                               MPLPB MNLPB $sae_y -1470] {
    poly_contact $lower $y $x
    poly_contact $upper $y $x
}
foreach instance {MPST MPSE MPSC} { poly_contact $instance $pcs_y }

# Level lines and drains
rect metal1 -1600 [expr {$sae_y - 80}] -355 [expr {$sae_y + 80}]
rect metal1 -2680 [expr {$lp_y - 80}] -1130 [expr {$lp_y + 80}]
rect metal1 -2140 [expr {$pcs_y - 80}] 640 [expr {$pcs_y + 80}]
rect metal1 -2965 [expr {$lpn_y - 80}] -2100 [expr {$lpn_y + 80}]

via -500 $sae_y 1 2 0 0

set top [strip_via MNLPN L B 2]
set bottom [strip_via MPLPN L T 2]
rect metal2 -2930 $bottom -2710 $top
via -2820 $lpn_y 1 2 0 0

set top [strip_via MNLPA R B 2]
set bottom [strip_via MPLPB R T 2]
set jog [expr {$lp_y + 210}]
wire metal2 -1695 $jog -1695 $top
wire metal2 -1695 $jog -1275 $jog
wire metal2 -1275 $bottom -1275 $jog
via -1275 $lp_y 1 2 0 0

# The LP_X strip takes more metal1 for the minimum area
extend MPLPA R [expr {[get MPLPA high] + 220}]

# Sources
foreach {instance side} {MNLPN R MNLPB R} { extend $instance $side -3300 }
foreach {instance side} {MPLPN R MPST L MPSC R} { extend $instance $side -7150 }

# Sense lines to their risers
set y [strip_via MPST R T 3]
wire metal3 -3060 $y -255 $y
set y [strip_via MPSE R T 3]
wire metal3 255 $y 3060 $y

# LP_N to the equalizer
via -2300 $lpn_y 1 4 210 0
wire metal4 -2300 $lpn_y -2300 1800
wire metal4 -2300 1800 -1785 1800
wire metal4 -1785 1800 -1785 2290
via -1785 2290 1 4 -210

# LP_N to the reset groups of the trim array, on metal5 over everything
via -2300 $lpn_y 4 5
set reset_contact [list [expr {$trim_x0 + 1760}] [expr {$trim_y0 - 9400}]]
lassign $reset_contact x y
wire metal5 -$x $lpn_y $x $lpn_y
foreach sign {-1 1} {
    wire metal5 [expr {$sign * $x}] $lpn_y [expr {$sign * $x}] $y
    via [expr {$sign * $x}] $y 1 5 -210
}

# ----------------------------------------------------------------------------
# Isolation gates and latch-node risers
# ----------------------------------------------------------------------------

# Stacks on kit gate contacts sit 0.1 um off them, away from the diffusion,
# to keep their pads clear of the contact strips
via -2805 2690 1 4
via 2805 2690 1 4
wire metal4 -2805 2800 2805 2800

lassign $level(top) so_y st_y qb_y

# Latch nodes to the buffer gates
via -2300 1450 1 2
wire metal2 -2300 1450 -2300 $so_y
via -2300 $so_y 1 2 0 0
via 2300 1920 1 2
wire metal2 2300 1920 2300 $so_y
via 2300 $so_y 1 2 0 0

# ----------------------------------------------------------------------------
# Node buffers, set-reset latch and output
# ----------------------------------------------------------------------------

# Gates
foreach {lower upper} {MPBT MNBT MPSRQA MNSRQA MPSRQB MNSRQB MPSRBB MNSRBB
                       MPSRBA MNSRBA MPBC MNBC MPOUT MNOUT} {
    poly_link $lower $upper
}
poly_contact MPBT   $so_y
poly_contact MPSRQA $st_y
poly_contact MPSRQB $qb_y
poly_contact MPSRBB $so_y
poly_contact MPSRBA $st_y
poly_contact MPBC   $so_y
poly_contact MPOUT  $qb_y 2765
poly_contact MCLAMP $qb_y 4385

# Level lines
foreach {x1 x2 y} [list -2445 -1915 $so_y  -915 645 $so_y  1915 2445 $so_y \
                        -1935 -895 $st_y   895 1935 $st_y  3190 3960 $st_y \
                        -645 2895 $qb_y] {
    rect metal1 $x1 [expr {$y - 80}] $x2 [expr {$y + 80}]
}

# Drains
foreach {lower upper side y} [list MPBT MNBT R $st_y  MPBC MNBC L $st_y] {
    set bottom [strip_via $lower $side T 2]
    set top [strip_via $upper $side B 2]
    wire metal2 [sx $lower $side] $bottom [sx $lower $side] $top
    via [sx $lower $side] $y 1 2 0 0
}
foreach {instance side end y} [list MPSRQB R T $so_y  MNSRQA R B $so_y \
                                    MPSRBB L T $qb_y  MNSRBB R B $qb_y] {
    set from [strip_via $instance $side $end 2]
    wire metal2 [sx $instance $side] $from [sx $instance $side] $y
    via [sx $instance $side] $y 1 2 0 0
}

# Output, clamp and sources
extend MPOUT R [get MNOUT low]
extend MNOUT R $st_y
extend MCLAMP L $st_y
rect metal1 4255 [expr {$qb_y - 80}] 4515 [expr {$qb_y + 280}]

foreach {instance side} {MPBT L MPSRQA L MPSRBA R MPBC R MPOUT L} { extend $instance $side 3400 }
foreach {instance side} {MNBT L MNSRQA L MNSRQB R MNSRBB L MNSRBA R MNBC R MNOUT L MCLAMP R} {
    extend $instance $side 8700
}

# ----------------------------------------------------------------------------
# Read and write legs
# ----------------------------------------------------------------------------

# Bitlines
foreach {write read} {MWT0 MRT0 MWT1 MRT1 MWT2 MRT2 MWT3 MRT3
                      MWC0 MRC0 MWC1 MRC1 MWC2 MRC2 MWC3 MRC3} {
    set side [expr {[get $write x] in {-510 -2040 1020 2550} ? "R" : "L"}]
    extend $write $side [get $read low]
    set bitline([string map {MW BL} $write]) [sx $write $side]
}

# Sense lines and write data lines
foreach sign {-1 1} {
    set far [expr {$sign * 3060}]
    foreach x {765 2295} { via [expr {$sign * $x}] -10220 1 2 }
    wire metal2 [expr {$sign * 765}] -10220 $far -10220
    via $far -10220 2 3
    wire metal3 $far -10220 $far 2070
    via $far 2070 1 3 -210

    foreach x {765 2295 3315} { via [expr {$sign * $x}] -11720 1 2 }
    wire metal2 [expr {$sign * 765}] -11720 [expr {$sign * 3315}] -11720
}
# Write drivers
extend MWDT L -13320
extend MWDC R -13320
rect metal1 -3700 -11280 -3440 -10920
rect metal1 3440 -11280 3700 -10920

# Select lines, one metal level per leg pair
foreach {name y reach} {RSEL_N -9400 210 WSEL -12340 -210} {
    rect metal1 -640 [expr {$y - 80}] 640 [expr {$y + 80}]
    foreach x {1020 2040 2550} metal {2 3 4} {
        via -$x $y 1 $metal $reach
        via $x $y 1 $metal $reach
        wire metal$metal -$x $y $x $y
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

#   net   tie from  tie to  y       rail from  rail to
set rails {
    VSS   -3900     3900   -13320   -3900      3900
    VVDD  -3000     1500    -7150   -3000      3900
    VSS   -2600     2600    -3300   -3900      2600
    VVDD  -3000     3000     3400   -3000      3900
    VSS   -2600     4500     8700   -3900      4500
}
foreach {net x1 x2 y rail1 rail2} $rails {
    tie $net $x1 $x2 $y $rail1 $rail2
}

#   x1     y1      x2     y2
set wells {
    -3705  -11030  3705  -9410
    -3400   -7550  1900   -5890
    -3600    1360  3800    5500
}
foreach {x1 y1 x2 y2} $wells { rect nwell $x1 $y1 $x2 $y2 }

# VDDP well ties at the row ends, clear of the select stacks
foreach x {-3315 3315} {
    rect nsc [expr {$x - 80}] -10620 [expr {$x + 80}] -9820
    rect nsd [expr {$x - 150}] -10690 [expr {$x + 150}] -9750
    rect metal1 [expr {$x - 130}] -10670 [expr {$x + 130}] -9770
}

# Spines
foreach y {-13320 -3300 8700} { via -3600 $y 1 4 }
wire metal4 -3600 -13320 -3600 8700 600
foreach y {-7150 3400} { via 3600 $y 1 4 }
wire metal4 3600 -7150 3600 3400 600

# ----------------------------------------------------------------------------
# Trim array wiring
# ----------------------------------------------------------------------------

# Frame helpers, set to one side at a time
proc tx {u} { return [expr {$::side_sign * ($::trim_x0 + $u)}] }
proc ty {w} { return [expr {$::trim_y0 - $w}] }
proc trect {layer u1 w1 u2 w2} { rect $layer [tx $u1] [ty $w1] [tx $u2] [ty $w2] }
proc twire {layer u1 w1 u2 w2 {width 200}} { wire $layer [tx $u1] [ty $w1] [tx $u2] [ty $w2] $width }
proc tvia {u w from to {reach 210} {stretch 40}} { via [tx $u] [ty $w] $from $to [expr {-$reach}] $stretch }

# Metal2 path through a list of u w corners, with vias to metal1 at both ends
proc tpath {points} {
    foreach {u1 w1} [lrange $points 0 end-2] {u2 w2} [lrange $points 2 end] {
        if {$u2 eq ""} break
        twire metal2 $u1 $w1 $u2 $w2
    }
    tvia {*}[lrange $points 0 1] 1 2
    tvia {*}[lrange $points end-1 end] 1 2
}

# Gate poly contact at (cu, w) on a gate at gu of half length half
proc tcontact {gu w cu {half 65}} {
    trect poly [expr {min($gu - $half, $cu - 150)}] [expr {$w - 150}] [expr {max($gu + $half, $cu + 150)}] [expr {$w + 150}]
    trect polycont [expr {$cu - 80}] [expr {$w - 80}] [expr {$cu + 80}] [expr {$w + 80}]
    trect metal1 [expr {$cu - 130}] [expr {$w - 80}] [expr {$cu + 130}] [expr {$w + 80}]
}

set first_row [unit_row 0]
set last_row [unit_row 7]
set slot [unit_row 5]
set far_contact 7460

#   net    u      bus
set trim_lines {
    SO_D    150   540
    TAIL   2190    80
    SO_D   3330   540
    TAIL   4470    80
    SO_D   6510   540
}
# Bit 0 contacts in the empty slot of column B
#   gate  contact u  w
set slot_contacts [list 3615 3790 [expr {$slot - 330}]  4185 4010 [expr {$slot + 180}]]

foreach side {T C} sign {-1 1} {
    set side_sign $sign

    # Strip lines down to their buses, narrowed between the contacts to
    # keep the drain and tail nodes light
    foreach {net u bus} $trim_lines {
        trect metal1 [expr {$u - 80}] $bus [expr {$u + 80}] [expr {$last_row + 80}]
        if {$net eq "SO_D"} { tvia $u $bus 1 2 }
    }

    # Source nodes
    foreach {column row bit unit} $trim_units {
        set w [unit_row $row]
        set pair [expr {$column eq "A" ? {1190 2760} : {5470 3900}}]
        foreach u $pair { tvia $u $w 1 2 }
        twire metal2 {*}[lindex $pair 0] $w [lindex $pair 1] $w
    }

    # Unit gates, one poly column per nFET column
    foreach u {670 5990} {
        trect poly [expr {$u - 100}] -380 [expr {$u + 100}] $last_row
        tcontact $u -380 $u 100
        tvia $u -380 1 2 -210
    }

    # Switch and park gates: bit 3 and bit 2 at the bus end, bit 1 at the
    # far end, bit 0 in the slot
    foreach u {2475 3045} { trect poly [expr {$u - 65}] -850 [expr {$u + 65}] $last_row }
    foreach u {3615 4185} {
        trect poly [expr {$u - 65}] -850 [expr {$u + 65}] [unit_row 3]
        trect poly [expr {$u - 65}] [unit_row 6] [expr {$u + 65}] $far_contact
        tcontact $u $far_contact $u
    }
    foreach u {2475 3045 3615 4185} { tcontact $u -850 $u }
    foreach {gate u w} $slot_contacts {
        trect poly [expr {$gate - 65}] [unit_row 4] [expr {$gate + 65}] $w
        tcontact $gate $w $u
    }

    # Buses and the risers to the stubs. The drain bus takes the riser at
    # 4.3 um, the gate bus the one at 4.8 um, on both sides. TAIL runs on
    # metal1 between the two metal2 buses, which halves its coupling to
    # them.
    set drain [expr {$side eq "T" ? "SO_T" : "SO_C"}]
    set gate [expr {$side eq "T" ? "SO_C" : "SO_T"}]
    set stub_y(SO_T) 1210
    set stub_y(SO_C) -1010
    twire metal1 -1150 80 4470 80
    tvia -1150 80 1 2
    twire metal2 -700 540 6510 540
    twire metal2 -200 -380 5990 -380
    foreach {net u bus} [list $drain -700 540  $gate -200 -380] {
        set y $stub_y($net)
        via [tx $u] $y 2 3
        via [tx $u] [ty $bus] 2 3
        wire metal3 [tx $u] $y [tx $u] [ty $bus]
        wire metal2 [expr {$sign * $trim_inner}] $y [tx $u] $y
    }

    # Bit buffers
    foreach {bit block first second orient} $trim_buffers {
        lassign [lrange $trim_blocks [expr {[lsearch $trim_blocks $block] + 1}] end] vdd p gc n vss
        foreach g [list $first $second] {
            set out [expr {$g + $orient * 270}]
            trect metal1 [expr {$g + $orient * 110}] $p [expr {$g + $orient * 430}] $n
            trect poly [expr {$g - 65}] $p [expr {$g + 65}] $n
            tcontact $g $gc [expr {$g - $orient * 300}]
            trect metal1 [expr {$g - $orient * 385}] $p [expr {$g - $orient * 125}] $vdd
            trect metal1 [expr {$g - $orient * 415}] $n [expr {$g - $orient * 155}] $vss
        }
        trect metal1 [expr {$first + $orient * 270}] [expr {$gc - 80}] [expr {$second - $orient * 300}] [expr {$gc + 80}]
        set input [expr {$first - $orient * 300}]
        trect metal1 [expr {$input - 130}] [expr {$gc - 200}] [expr {$input + 130}] [expr {$gc + 200}]
        set output($bit,N) [expr {$first + $orient * 270}]
        set output($bit,B) [expr {$second + $orient * 270}]
        set trim_pin(TRIM_$side$bit) [list metal1 [tx $input] [ty $gc]]
    }

    # Buffer outputs to the gates
    set bottom_via -2300
    set top_via 8910
    set jog [expr {$far_contact + 460}]
    tpath [list 3045 -850 3045 $bottom_via]
    tpath [list 3615 -850 3615 $bottom_via]
    tpath [list 2475 -850 2475 -1310 $output(3,N) -1310 $output(3,N) $bottom_via]
    tpath [list 4185 -850 4185 -1310 $output(2,N) -1310 $output(2,N) $bottom_via]
    tpath [list 4185 $far_contact 4185 $top_via]
    tpath [list 3615 $far_contact 3615 $jog $output(1,B) $jog $output(1,B) $top_via]
    lassign $slot_contacts - tb_u tb_w - tn_u tn_w
    tpath [list $tn_u $tn_w $output(0,N) $tn_w $output(0,N) $top_via]
    tpath [list $tb_u $tb_w $output(0,B) $tb_w $output(0,B) $top_via]

    # Supplies: rails with ties, joined to the core rails by metal1 tabs
    #   net   tie from  tie to  w      rail from
    foreach {net from to w rail} {
        VVDD  1100  5550  -1350  -580
        VVDD  3000  7000   8010  -580
        VSS   1000  5600  -3900   170
        VSS   2800  7400  10560   170
    } {
        lassign [lsort -integer [list [tx $from] [tx $to]]] x1 x2
        lassign [lsort -integer [list [tx $rail] [tx $to]]] rail1 rail2
        tie $net $x1 $x2 [ty $w] $rail1 $rail2
    }
    trect metal1 -580 -1350 -320 [ty 3400]
    trect metal1 -580 8010 -320 [ty -7150]
    trect metal1 170 -3900 430 [ty 8700]
    trect metal1 170 10560 430 [ty -13320]
    foreach y {3400 -7150 8700 -13320} {
        rect metal1 [expr {$sign * 2900}] [expr {$y - 100}] [tx [expr {$y in {3400 -7150} ? -320 : 430}]] [expr {$y + 100}]
    }

    # Reset group: SO_D on a jumper over the VVDD rail, TAIL from the
    # nearest TAIL line, gates joined beyond the channel
    trect metal1 2110 $last_row 2270 7600
    tpath [list 150 [expr {$last_row + 80}] 150 7500 1505 7500 1505 8750]
    tvia 2190 7450 1 2
    twire metal2 2190 7450 2525 7450 290
    twire metal2 2525 7450 2525 8750
    tvia 2525 8750 1 2
    foreach u {995 2015} { trect metal1 [expr {$u - 130}] 8010 [expr {$u + 130}] 8750 }
    foreach u {1250 1760 2270} { trect poly [expr {$u - 65}] 9000 [expr {$u + 65}] 9310 }
    trect poly 1185 9180 2335 9310
    tcontact 1760 9400 1760

    # Wells
    trect nwell 520 7500 7520 9400
    trect nwell 1730 -2460 4930 9120
    trect nwell 700 -2460 5950 -900
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
flatten lucsac_core
load lucsac_core

# Ports
set pins [list \
    VSS metal1 0 8700  VVDD metal1 -1000 3400  VDDP metal1 -3315 -10220 \
    ISO metal4 0 2800  PCS_N metal1 -760 $pcs_y  SAE_I metal2 -500 -3600 \
    DOUT metal1 3320 5800  PD metal1 4385 $qb_y \
    WD_T metal1 -3570 -11200  WD_C metal1 3570 -11200]
foreach i {0 1 2 3} layer {metal1 metal2 metal3 metal4} {
    lappend pins RSEL_N$i $layer 0 -9400 WSEL$i $layer 0 -12340
    lappend pins BLT$i metal1 $bitline(BLT$i) -11070 BLC$i metal1 $bitline(BLC$i) -11070
}

# Trim inputs on the first buffer gates
foreach name [array names trim_pin] { lappend pins $name {*}$trim_pin($name) }

set ports {
    BLT0 BLT1 BLT2 BLT3 BLC0 BLC1 BLC2 BLC3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
    WSEL0 WSEL1 WSEL2 WSEL3 WD_T WD_C PCS_N ISO SAE_I
    TRIM_T0 TRIM_T1 TRIM_T2 TRIM_T3 TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3
    PD DOUT VVDD VDDP VSS
}
foreach {name layer x y} $pins { set pin_at($name) [list $layer $x $y] }
set index 0
foreach name $ports {
    pin $name {*}$pin_at($name)
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lucsac_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
save lucsac_core
gds write lucsac_core
quit -noprompt
