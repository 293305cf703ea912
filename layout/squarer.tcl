# squarer: the Gilbert-cell squarer (spice/squarer.spice), from the kit's Magic device
# generators. Run by `make layout` from the project's root (Magic in batch, the kit's
# magicrc); writes build/layout/squarer.gds. Coordinates in um. The sizes that may still
# move (finger widths from each device's w, MBT, RSU, the gate resistors, the caps) are
# the variables under "sizes"; the floor plan follows them.
#
# Floor plan, left to right:
#   four cap_cmim, alike, in a 2 x 2 block: CG4 (vss/g4) and CC3 (sq_in/g3) on top, CG2
#   (vss/g2) and CC1 (sq_in/g1) below, the coupling caps CC next to the devices. Every gate
#   net is a bottom plate (Metal5), so the four gates carry the same plate parasitics. Each
#   bottom plate sends a Metal5 tab into the channel between the cap rows (CC's at their
#   inner edges, CG's mirrored at their outer edges), where the four gate buses (Metal3)
#   run right to the devices: g4, g3, g1, g2 from the top, the driven g3 and g1 in the
#   middle. sq_in joins the CC top plates on TopMetal1 over their plates; vss joins the CG
#   top plates at their outer edge and goes down to the rail.
#   | the resistors: RU4 RU3 RL1 RL2 (rhigh, alike, same orientation, gate end up) under
#   the channel, RSU (rppd) under RU3
#   | the devices in two rows, each with a dummy at both ends (its row's own unit, every
#   terminal on vss) and a substrate tap column at both ends:
#     quad (top):    D 3 4 5 6 6 5 4 3 D   units of two 6 um fingers (XM3..XM6 have 4 each),
#                    drain, source, drain; each device's centroid at the row's centre
#                    (common centroid); gates from the bottom
#     pair (bottom): D 1 2 B 2 1 D         units of two 8 um fingers (XM1, XM2 have 4 each),
#                    source, drain, source; common centroid; gates from the top. B is MBT,
#                    the pair's replica, at the row's centre: one finger of the pair's L,
#                    orientation and gate contacts (both ends), its diffusion's lower edge on
#                    the pair's; 5.3 um wide (1/6 of a pair device, so not one of the pair's
#                    8 um fingers: the ratio keeps the model's narrow-width difference, which
#                    the extracted netlist simulates)
#   The gate buses of quad and pair share the channel between the rows.
# Units: a generated device with its Via1 and Metal2 on each source or drain strip in the
#   strip's lower or upper 45 % only (viasrc, viadrn), so that the Metal3 straps over one
#   half meet only the strips of their own nets through Via2: quad, d1 and d2 below, ion and
#   iop above; pair, vss below, d1 and d2 above. The straps are narrow bands at the strips'
#   outer ends, d1's and d2's short and never side by side. Metal4 risers join the rows: d1
#   twice, mirrored about the axis and joined below d2's riser on it.
# Bias: nbl leaves MBT's top gate pad on a Metal3 track between MBT and the pair's d bands,
#   left to a Metal4 riser that joins RSU's bottom and the bias ends of RL1 and RL2.
# Outputs: ion and iop leave the quad's straps to the right edge (Metal3), toward the
#   integrator; the LNA reaches sq_in from above (TopMetal1 strip between the cap columns).
# Ports, labelled on metal in this cell: sq_in (TopMetal1), iop, ion (Metal3), nb_sq
#   (Metal4, bottom edge), vdd (TopMetal2 rail along the top; no device here uses it), vss
#   (Metal2 rail along the bottom, with the substrate tap).
# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD: `make layout` adds
#   them (layout/extblock.py).

set out_dir build/layout
file mkdir $out_dir
cellname create squarer
load squarer
units microns
drc off

# --- sizes (spice/squarer.spice) -----------------------------------------------------------
set w_quad 24.0;  set ng_quad 4     ;# XM3..XM6
set w_pair 32.0;  set ng_pair 4     ;# XM1, XM2
set w_bt 5.3                        ;# XMBT, one finger
set l_rsu 9.6                       ;# XRSU, rppd w 0.5
set l_rg 3.1                        ;# XRL1, XRL2, XRU3, XRU4, rhigh w 0.5
set c_side 16.0                     ;# XCC1, XCC3, XCG2, XCG4, square cap_cmim

if {$ng_quad != 4 || $ng_pair != 4} {
    error "squarer.tcl: the unit patterns are drawn for 4 fingers a device"
}
# finger widths on a 10 nm grid
proc fw {w ng} {expr {round(100.0*$w/$ng)/100.0}}
set wq [fw $w_quad $ng_quad]
set wp [fw $w_pair $ng_pair]
if {$w_bt > $wp} {error "squarer.tcl: MBT is drawn inside the pair's finger height"}

# paint LAYER over the rectangle x1 y1 x2 y2
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a contact area of TYPE over x1 y1 x2 y2 (Magic fills it with cuts)
proc cut {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}
# a port: label NAME on LAYER at the rectangle, painted here
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
}
# a generated device NAME with its bounding box (poly, diffusion, metal) centred at cx cy
proc device {name gen cx cy args} {
    box 0um 0um 0um 0um
    magic::gencell $gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2-$x1)/2.0}]um [expr {$cy - ($y2-$y1)/2.0}]um
    select clear
}
# a resistor's head (Metal2, 0.36 x 0.37 um) grown to the minimum Metal2 area
proc pad2 {x y1 y2} {rect m2 [expr {$x-0.2}] [expr {$y1-0.02}] [expr {$x+0.2}] [expr {$y2+0.02}]}
# a Metal3 strap over x1..x2, y1..y2
proc strap {x1 y1 x2 y2} {rect m3 $x1 $y1 $x2 $y2}
# Via2 from the Metal2 strip centred at x onto the strap y1..y2
proc tap2 {x y1 y2} {cut via2 [expr {$x-0.1}] [expr {$y1+0.06}] [expr {$x+0.1}] [expr {$y2-0.06}]}
# Via3 over x1..x2 within the strap y1..y2
proc tap3 {x1 x2 y1 y2} {cut via3 $x1 [expr {$y1+0.06}] $x2 [expr {$y2-0.06}]}

# The generator's unit, relative to its centre (w the finger width, hw = w/2):
#   strips (Metal2, 0.2 um) at -0.51, 0, +0.51 (two fingers; the generator's drain,
#   source, drain) or -0.255, +0.255 (one finger: drain, source); a strip whose Via1 is
#   placed at -45 spans y from hw-0.235 down by 0.45 (w - 0.156), one placed at +45 the
#   mirror image; gate bars (two fingers, Metal2, x +-0.51) or pads (one finger, x +-0.1)
#   at y +-(hw+0.075 .. hw+0.365).
proc halves {w} {
    set hi [expr {$w/2.0 - 0.235}]
    set lo [expr {$hi - 0.45*($w - 0.156)}]
    return [list $lo $hi]
}

# --- floor plan ---------------------------------------------------------------------------
set PQ 1.7; set PP 1.7                      ;# unit pitch in the quad and pair rows
set bus_w 0.5                               ;# gate buses: width
set cw [expr {$c_side + 1.2}]               ;# a cap_cmim cell (Metal5 plate) side
set hP [expr {$wp + 0.74}]; set hQ [expr {$wq + 0.74}]
# y, from the channel between the rows: the cap block below it sets its height (the
# lower caps' bottom edge 2.3 um above the cell's, over the vss rail and its via stack);
# the pair row and the resistor column fit under it with room to spare
set ch_lo [expr {max(2.3 + $cw + 0.5, 3.0 + $hP + 0.45, 2.6 + $l_rsu + 0.86 + $l_rg + 0.86 + 1.5)}]
set yP [expr {$ch_lo - 0.45 - $hP/2.0}]
# g2, g1, g3, g4 from the bottom: the driven g1 and g3 side by side in the middle, each
# 1.0 um from its idle neighbour (0.6 um between the two driven ones)
foreach g {g2 g1 g3 g4} y {0 1.5 2.6 4.1} {
    set blo($g) [expr {$ch_lo + $y}]
    set bhi($g) [expr {$blo($g) + $bus_w}]
}
set yQ [expr {$bhi(g4) + 0.45 + $hQ/2.0}]
# caps: the channel between their rows holds the four buses
set ycb_top [expr {$blo(g2) - 0.5}]         ;# bottom row's upper edge
set yct_bot [expr {$bhi(g4) + 0.5}]         ;# top row's lower edge
set CX0 [expr {0.5 + $cw/2.0}]              ;# left column (CG2, CG4)
set CX1 [expr {$CX0 + $cw + 2.0}]           ;# right column (CC1, CC3), next to the devices
set CYB [expr {$ycb_top - $cw/2.0}]
set CYT [expr {$yct_bot + $cw/2.0}]
# resistor columns: RU4 RU3 | RL1 RL2, RSU under RU3
set c0 [expr {$CX1 + $cw/2.0 + 1.8}]
set c1 [expr {$c0 + 1.5}]; set c2 [expr {$c0 + 4.0}]; set c3 [expr {$c0 + 5.5}]
set x_nbl [expr {$c0 + 2.75}]               ;# nbl riser (Metal4)
set x_nbq [expr {$c0 + 0.75}]               ;# nb_sq down to the port (Metal4)
# devices: rows centred on XC, tap columns at +-XTC, 1.2 um outside the quad's row
set XTC [expr {(10-1)*$PQ/2.0 + 0.61 + 1.2}]
set XC [expr {$c3 + 3.0 + $XTC}]
set x_right [expr {$XC + $XTC + 1.6}]       ;# the cell's right edge

# --- caps ---------------------------------------------------------------------------------
device xcg4 sg13g2::cap_cmim $CX0 $CYT w $c_side l $c_side
device xcc3 sg13g2::cap_cmim $CX1 $CYT w $c_side l $c_side
device xcg2 sg13g2::cap_cmim $CX0 $CYB w $c_side l $c_side
device xcc1 sg13g2::cap_cmim $CX1 $CYB w $c_side l $c_side
# bottom-plate tabs into the channel, each with a Via4 + Via3 stack onto its bus, 2 um wide
# at the plate's inner edge for CC1, CC3 (short driven buses) and, mirrored, at the outer
# edge for CG2, CG4
set half [expr {$cw/2.0}]
proc tab {xt yedge g dir} {
    global blo bhi
    if {$dir > 0} {set y1 $yedge; set y2 $bhi($g)} else {set y1 $blo($g); set y2 $yedge}
    rect m5 [expr {$xt-1.0}] $y1 [expr {$xt+1.0}] $y2
    foreach v {via4 via3} {cut $v [expr {$xt-0.9}] [expr {$blo($g)+0.05}] [expr {$xt+0.9}] [expr {$bhi($g)-0.05}]}
}
set xtg [expr {$CX0-$half+1.5}]             ;# CG2, CG4 tab centres
set xtc [expr {$CX1+$half-1.5}]             ;# CC1, CC3 tab centres
tab $xtg $yct_bot g4 -1
tab $xtc $yct_bot g3 -1
tab $xtc $ycb_top g1 +1
tab $xtg $ycb_top g2 +1
# top plates on TopMetal1: sq_in joins CC1 and CC3 over their plates' left parts (the plates
# shield it from the substrate but across the channel); vss joins CG2 and CG4 at their outer
# edge and goes down to the rail
set yv [expr {$CYT + $half + 1.0}]          ;# vdd rail (TopMetal2) along the top
set ytop_cell [expr {$yv + 2.5}]
pin sq_in m6 [expr {$CX1-$half+1.0}] $CYB [expr {$CX1-$half+3.0}] $CYT
rect m6 [expr {$CX0-$half}] 0.2 [expr {$CX0-$half+3.0}] $CYT
set xv1 [expr {$CX0-$half+0.1}]; set xv2 [expr {$CX0-$half+2.9}]
rect m5 [expr {$CX0-$half}] 0.2 [expr {$CX0-$half+3.0}] 1.8
cut via5 $xv1 0.3 $xv2 1.7
foreach v {via4 via3 via2} {cut $v $xv1 0.3 $xv2 1.7}

# --- gate resistors and bias chain --------------------------------------------------------
set rg_top [expr {$blo(g2) - 0.5}]          ;# rhigh poly top edge
set rg_h [expr {$l_rg + 0.86}]
set yrg [expr {$rg_top - $rg_h/2.0}]
foreach name {xru4 xru3 xrl1 xrl2} x [list $c0 $c1 $c2 $c3] {
    device $name sg13g2::rhigh $x $yrg w 0.5 l $l_rg bar 0 guard 0
}
# rhigh pads (Metal2 0.36 x 0.37) at y +-(h/2 - 0.375 .. h/2 - 0.005) from the centre
set pt_lo [expr {$rg_top - 0.375}]; set pt_hi [expr {$rg_top - 0.005}]
set pb_lo [expr {$rg_top - $rg_h + 0.005}]; set pb_hi [expr {$rg_top - $rg_h + 0.375}]
# gate ends up to the buses
foreach x [list $c0 $c1 $c2 $c3] g {g4 g3 g1 g2} {
    rect m2 [expr {$x-0.15}] $pt_lo [expr {$x+0.15}] $bhi($g)
    tap2 $x $blo($g) $bhi($g)
}
# bias ends: nb_sq (RU4, RU3), nbl (RL1, RL2)
set sb_lo [expr {$pb_lo - 0.05}]; set sb_hi [expr {$pb_hi + 0.05}]
rect m3 [expr {$c0-0.25}] $sb_lo [expr {$c1+0.25}] $sb_hi
rect m3 [expr {$x_nbl-0.35}] $sb_lo [expr {$c3+0.25}] $sb_hi
foreach x [list $c0 $c1 $c2 $c3] {
    pad2 $x $pb_lo $pb_hi
    cut via2 [expr {$x-0.13}] [expr {$pb_lo+0.03}] [expr {$x+0.13}] [expr {$pb_hi-0.03}]
}
# RSU (nb_sq to nbl) under RU3
set rr_top [expr {$rg_top - $rg_h - 1.0}]
set h [expr {$l_rsu + 0.86}]
device xrsu sg13g2::rppd $c1 [expr {$rr_top - $h/2.0}] w 0.5 l $l_rsu bar 0 guard 0
set rsu_bot [expr {$rr_top - $h}]
# top pad up to the nb_sq strap above
rect m3 [expr {$c1-0.25}] [expr {$rr_top-0.4}] [expr {$c1+0.25}] $sb_hi
pad2 $c1 [expr {$rr_top-0.375}] [expr {$rr_top-0.005}]
cut via2 [expr {$c1-0.13}] [expr {$rr_top-0.345}] [expr {$c1+0.13}] [expr {$rr_top-0.035}]
# bottom (nbl) right to the nbl riser
set y1 $rsu_bot
rect m3 [expr {$c1-0.25}] [expr {$y1-0.05}] [expr {$x_nbl+0.35}] [expr {$y1+0.425}]
pad2 $c1 [expr {$y1+0.005}] [expr {$y1+0.375}]
cut via2 [expr {$c1-0.13}] [expr {$y1+0.035}] [expr {$c1+0.13}] [expr {$y1+0.345}]
tap3 [expr {$x_nbl-0.25}] [expr {$x_nbl+0.25}] [expr {$y1-0.05}] [expr {$y1+0.425}]
tap3 [expr {$x_nbl-0.25}] [expr {$x_nbl+0.25}] $sb_lo $sb_hi
# nb_sq: from the RU4/RU3 strap down to the port at the bottom edge
rect m4 [expr {$x_nbq-0.35}] 0.0 [expr {$x_nbq+0.35}] $sb_hi
tap3 [expr {$x_nbq-0.25}] [expr {$x_nbq+0.25}] $sb_lo $sb_hi
pin nb_sq m4 [expr {$x_nbq-0.35}] 0.0 [expr {$x_nbq+0.35}] 1.5

# --- transistor rows ----------------------------------------------------------------------
# unit lists: device name (D a dummy) for each position, left to right
set quad {D 3 4 5 6 6 5 4 3 D}
set pair {D 1 2 B 2 1 D}
# nets: each strip's, left to right, then the gate's. The quad's units are drain, source,
# drain (its sources d1, d2 the shared middle strip); the pair's are source, drain, source
# (d1, d2 the shared middle strip: the least junction capacitance on d1 and d2, as the
# schematic's ad assumes); MBT's single finger source, drain.
array set net {
    3 {ion d1 ion g3}  4 {iop d1 iop g4}  5 {ion d2 ion g4}  6 {iop d2 iop g3}
    1 {vss d1 vss g1}  2 {vss d2 vss g2}  B {vss nbl nbl}
}
# strap bands (absolute y) by net, per row: narrow, at the outer ends of the strips, so that
# the straps of d1 and d2 sit far from those of ion and iop (their capacitance shunts the
# pair's signal current before the quad: notes/squarer-extracted-conversion.md)
lassign [halves $wq] lo hi
set bq(d1) [list [expr {$yQ-$hi+0.05}] [expr {$yQ-$hi+0.65}]]
set bq(d2) $bq(d1)
set bq(ion) [list [expr {$yQ+$hi-1.65}] [expr {$yQ+$hi-1.05}]]
set bq(iop) [list [expr {$yQ+$hi-0.65}] [expr {$yQ+$hi-0.05}]]
lassign [halves $wp] lo hi
set bp(vss) [list [expr {$yP-$hi+0.05}] [expr {$yP-$hi+1.05}]]
set bp(d1) [list [expr {$yP+$hi-0.65}] [expr {$yP+$hi-0.05}]]
set bp(d2) $bp(d1)
# MBT: its diffusion's lower edge on the pair's, so that its vss strip meets the vss band
set yB [expr {$yP - ($wp - $w_bt)/2.0}]
# the nbl track (Metal3): above MBT's top gate pad, below the pair's d bands
set nbl_lo [expr {$yB + $w_bt/2.0 + 0.9}]; set nbl_hi [expr {$nbl_lo + 0.5}]
if {$nbl_hi > [lindex $bp(d1) 0] - 0.3} {error "squarer.tcl: no room for the nbl track"}

# draw a row: its name, unit list, pitch, centre y, finger width, band array, gate side
# (+1 top, -1 bottom), the generator's Via1 placement on its source and drain strips (+45:
# the strip's lower 45 %, -45: its upper 45 %); returns the row's x extent. A unit B is
# MBT: one finger of width w_bt, its diffusion's lower edge on the row's.
proc row {rname units pitch yc w barr side vsrc vdrn} {
    global XC XTC net blo bhi w_bt yB nbl_lo nbl_hi
    upvar $barr band
    set n [llength $units]
    set x0 [expr {$XC - ($n-1)*$pitch/2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        set cx [expr {$x0 + $i*$pitch}]
        if {$u eq "B"} {
            set nf 1; set wu $w_bt; set yu $yB; set strips {-0.255 0.255}; set half 0.355
        } else {
            set nf 2; set wu $w; set yu $yc; set strips {-0.51 0 0.51}; set half 0.61
        }
        set hw [expr {$wu/2.0}]
        device ${rname}$i sg13g2::sg13_lv_nmos $cx $yu w $wu l 0.13 nf $nf conn_gates 1 guard 0 viasrc $vsrc viadrn $vdrn
        if {$u eq "D"} {
            # dummy: drains, source and gate shorted on Metal2, out to the tap column
            rect m2 [expr {$cx-$half}] [expr {$yu-$hw-0.365}] [expr {$cx+$half}] [expr {$yu+$hw+0.365}]
            if {$cx < $XC} {
                rect m2 [expr {$XC-$XTC-0.7}] [expr {$yu-$hw}] $cx [expr {$yu+$hw}]
            } else {
                rect m2 $cx [expr {$yu-$hw}] [expr {$XC+$XTC+0.7}] [expr {$yu+$hw}]
            }
            continue
        }
        set gn [lindex $net($u) end]
        foreach dx $strips nn [lrange $net($u) 0 end-1] {
            set xs [expr {$cx + $dx}]
            if {$nn eq "nbl"} {
                # MBT: drain (upper half of its strip) to its own top gate pad
                rect m2 [expr {$cx-0.1}] [expr {$yu+$hw-0.6}] [expr {$xs+0.1}] [expr {$yu+$hw+0.365}]
                continue
            }
            lassign $band($nn) y1 y2
            tap2 $xs $y1 $y2
        }
        # gate: a Metal2 stub from the bar (or pad) to its bus (the stub fills the bar's
        # notch between its two Via1 pads: +-0.155); MBT's to the nbl track
        set sw [expr {$nf == 2 ? 0.155 : 0.1}]
        if {$gn eq "nbl"} {set g1 $nbl_lo; set g2 $nbl_hi} else {set g1 $blo($gn); set g2 $bhi($gn)}
        if {$side > 0} {
            rect m2 [expr {$cx-$sw}] [expr {$yu+$hw+0.075}] [expr {$cx+$sw}] $g2
        } else {
            rect m2 [expr {$cx-$sw}] $g1 [expr {$cx+$sw}] [expr {$yu-$hw-0.075}]
        }
        cut via2 [expr {$cx-$sw}] [expr {$g1+0.06}] [expr {$cx+$sw}] [expr {$g2-0.06}]
        # a single finger's other gate pad, grown to the minimum Metal2 area
        if {$nf == 1} {
            if {$side > 0} {set ya [expr {$yu-$hw-0.465}]; set yb [expr {$yu-$hw-0.075}]} else {set ya [expr {$yu+$hw+0.075}]; set yb [expr {$yu+$hw+0.465}]}
            rect m2 [expr {$cx-0.255}] $ya [expr {$cx+0.255}] $yb
        }
    }
    return [list [expr {$x0 - 0.61}] [expr {$x0 + ($n-1)*$pitch + 0.61}]]
}
lassign [row xq $quad $PQ $yQ $wq bq -1 +45 -45] qx1 qx2
lassign [row xp $pair $PP $yP $wp bp +1 -45 +45] px1 px2

# d1 and d2: short straps, never side by side. Quad sources and pair drains are the units'
# middle strips: in the quad d1 over units 1-2 and 7-8, d2 over units 3-6; in the pair d1
# over unit 1 and unit 5 (each under its riser), d2 over units 2-4 (across MBT, which has
# no via there). Metal4 risers: d1 left and right of d2's (joined below it), d2 on the axis.
proc ux {k pitch n} {global XC; expr {$XC + ($k - ($n-1)/2.0)*$pitch}}
set xr1 [expr {([ux 2 $PQ 10] + [ux 3 $PQ 10])/2.0}]   ;# d1's left riser; the right one at 2 XC - xr1
foreach sgn {-1 1} {
    set xr [expr {$XC + $sgn*($XC - $xr1)}]
    set xa [expr {$XC + $sgn*($XC - [ux 1 $PQ 10] + 0.3)}]
    set xb [expr {$xr - $sgn*0.25}]
    lassign $bq(d1) y1 y2; strap [expr {min($xa,$xb)}] $y1 [expr {max($xa,$xb)}] $y2
    set xu [expr {$XC + $sgn*($XC - [ux 1 $PP 7])}]
    lassign $bp(d1) y1 y2; strap [expr {min($xr,$xu)-0.35}] $y1 [expr {max($xr,$xu)+0.35}] $y2
    lassign $bp(d1) y1 y2; lassign $bq(d1) y3 y4
    rect m4 [expr {$xr-0.25}] [expr {$yP+1.5}] [expr {$xr+0.25}] $y4
    tap3 [expr {$xr-0.2}] [expr {$xr+0.2}] $y1 $y2
    tap3 [expr {$xr-0.2}] [expr {$xr+0.2}] $y3 $y4
}
# the two d1 risers joined on Metal4 across the pair row's middle, below d2's riser and
# below the nbl track (Metal3)
set yj [expr {min($yP+1.5, $nbl_lo-0.8)}]
rect m4 [expr {$xr1-0.25}] $yj [expr {2*$XC-$xr1+0.25}] [expr {$yj+0.6}]
foreach sgn {-1 1} {
    set xr [expr {$XC + $sgn*($XC - $xr1)}]
    rect m4 [expr {$xr-0.25}] $yj [expr {$xr+0.25}] [expr {$yP+1.5}]
}
lassign $bq(d2) y1 y2; strap [expr {[ux 3 $PQ 10]-0.25}] $y1 [expr {[ux 6 $PQ 10]+0.25}] $y2
lassign $bp(d2) y1 y2; strap [expr {[ux 2 $PP 7]-0.35}] $y1 [expr {[ux 4 $PP 7]+0.35}] $y2
lassign $bp(d2) y1 y2; lassign $bq(d2) y3 y4
rect m4 [expr {$XC-0.25}] $y1 [expr {$XC+0.25}] $y4
tap3 [expr {$XC-0.2}] [expr {$XC+0.2}] $y1 $y2
tap3 [expr {$XC-0.2}] [expr {$XC+0.2}] $y3 $y4
# vss: the pair's sources and MBT's, a strap over the row's lower strip ends that reaches
# both tap columns (Via2 onto their Metal2)
lassign $bp(vss) y1 y2
strap [expr {$XC-$XTC-0.7}] $y1 [expr {$XC+$XTC+0.7}] $y2
foreach x [list [expr {$XC-$XTC-0.6}] [expr {$XC+$XTC+0.1}]] {cut via2 $x [expr {$y1+0.06}] [expr {$x+0.5}] [expr {$y2-0.06}]}
# gate buses: from the tabs to the last unit they feed
foreach g {g4 g3 g2 g1} x [list $xtg $xtc $xtg $xtc] k {7 8 4 5} p [list $PQ $PQ $PP $PP] n {10 10 7 7} {
    strap [expr {$x-1.0}] $blo($g) [expr {[ux $k $p $n]+0.4}] $bhi($g)
}
# nbl: the track from MBT left to the riser, which joins RSU's bottom and RL1's and RL2's
# bias ends on their way
strap [expr {$x_nbl-0.35}] $nbl_lo [expr {$XC+0.3}] $nbl_hi
rect m4 [expr {$x_nbl-0.35}] [expr {$rsu_bot-0.05}] [expr {$x_nbl+0.35}] $nbl_hi
tap3 [expr {$x_nbl-0.25}] [expr {$x_nbl+0.25}] $nbl_lo $nbl_hi

# --- vss: substrate tap rail and columns --------------------------------------------------
set ytop [expr {$yQ + $hQ/2.0 + 0.3}]
box 0.7um 0.5um [expr {$x_right-0.2}]um 1.5um
sg13g2::subconn_draw
foreach x [list [expr {$XC-$XTC-0.6}] [expr {$XC+$XTC}]] {
    box ${x}um 0.5um [expr {$x+0.6}]um ${ytop}um
    sg13g2::subconn_draw
    rect m1 [expr {$x-0.1}] 0.0 [expr {$x+0.7}] $ytop
    rect m2 [expr {$x-0.1}] 0.0 [expr {$x+0.7}] $ytop
    cut via1 $x 2.2 [expr {$x+0.6}] [expr {$ytop-0.1}]
}
rect m1 0.5 0.0 $x_right 2.0
pin vss m2 0.5 0.0 $x_right 2.0
cut via1 0.7 0.3 [expr {$x_right-0.2}] 1.7

# --- outputs and vdd ----------------------------------------------------------------------
foreach n {ion iop} {
    lassign $bq($n) y1 y2
    strap $qx1 $y1 $qx2 $y2
    pin $n m3 $qx2 $y1 $x_right $y2
}
pin vdd m7 0.5 $yv $x_right $ytop_cell

select top cell
puts "squarer bbox (um): [box values]"
gds write $out_dir/squarer.gds
quit -noprompt
