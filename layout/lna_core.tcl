# lna_core: the LNA's drawn core (spice/lna_core.spice), from the kit's Magic device
# generators. Run by `make layout` from the project's root (Magic in batch, the kit's
# magicrc); writes build/layout/lna_core.gds. Coordinates in um.
#
# Floor plan, left to right on one row 30 um high:
#   CC (gate coupling MIM) | M1 in an M2 gate ring, the cascode M2 above it, RB and the
#   replica MB beside M1 | RL (two rsil strips in series) | CDEC (two MIMs)
# M1: 58 fingers of 5 um, poly contacted at both ends (conn_gates: the generator's M1 and
#   M2 bars along both rows of gate contacts), the two bars joined by an M2 ring that the
#   CC bottom plate feeds at its left side through a via stack.
# Straps: each device's sources and drains go up from the generator's M2 finger strips
#   through Via2 to an M3 + M4 strap, sources in the lower half, drains in the upper half
#   (2.17 um of M3 and of M4: 8.7 mA at 2 mA/um, against about 6 mA at fast_hot). The
#   generator puts Via1 and M2 on a source strip in its lower 45 % only and on a drain
#   strip in its upper 45 % only (viasrc +45, viadrn -45), so no source M2 runs beside a
#   drain M2 (the M1 strips stay whole for the contacts): this halved the drain-source
#   wiring capacitance (notes/lna-extracted-gain-loss.md). M1's drain strap and the
#   cascode's source strap are one M3 + M4 plate (dm); M1's source strap runs down to the
#   src port; the cascode's drain strap runs right to RL (out).
# Matching: MB, the 1/58 bias replica, is one finger of the same geometry (5 um x 0.13 um,
#   both gate ends contacted, same orientation and y) 6 um right of M1's last finger.
# Substrate: a tap rail under the row (vss, M1 + M2) and a tap strip left of M1; RB keeps
#   its generator's tap ring, RL's strips have none (its ring sits too close to the rsil's
#   EXTBlock, rule EXTB.c; notes/lna-core-first-drc.md).
# Ports, labelled on metal in this cell: in (TM1 on CC), src (M4), pk (M4), out (M4),
#   nb_lna (M2), vdd (TM1), vss (M2).
# Antennas (not checked by the deck): M1's gate reaches MB's drain diffusion through RB
#   at Metal2, before any wide metal joins it; the cascode's gate meets only its own
#   Metal1/2 bars below TopMetal1, whose vdd rail and CDEC plates are about 110 times its
#   gate area (the kit's Magic antenna rules allow 200). No antenna diode is drawn.
# Magic writes rppd without EXTBlock: `make layout` adds it (layout/extblock.py).

set out_dir build/layout
file mkdir $out_dir
cellname create lna_core
load lna_core
units microns
drc off

# paint LAYER over the rectangle x1 y1 x2 y2
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a generated device NAME placed with its cell's lower left at x y
proc device {name gen x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell $gen $name {*}$args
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

# --- devices ------------------------------------------------------------------------------
set pitch 0.51          ;# the generator's finger pitch at l = 0.13, 5 um fingers
set X1 34.0; set Y1 8.0                 ;# M1
set X2 42.67; set Y2 16.0               ;# cascode M2, centred over M1
set XB 70.0                             ;# MB, same y as M1
set XRB 66.5; set YRB 7.0               ;# RB
set XR2 73.5; set XR1 82.5; set YR 2.5  ;# RL2 (out side), RL1 (pk side)
set XC1 92.0; set XC2 120.5; set YC 2.5 ;# CDEC

device xcc  sg13g2::cap_cmim 0 0 w 28.3 l 28.3
device xm1  sg13g2::sg13_lv_nmos $X1 $Y1 w 5 l 0.13 nf 58 conn_gates 1 guard 0 viasrc +45 viadrn -45
device xm2  sg13g2::sg13_lv_nmos $X2 $Y2 w 5 l 0.13 nf 24 conn_gates 1 guard 0 viasrc +45 viadrn -45
device xmb  sg13g2::sg13_lv_nmos $XB $Y1 w 5 l 0.13 nf 1 guard 0
device xrb  sg13g2::rppd $XRB $YRB w 0.5 l 5.5 bar 0
device xrl2 sg13g2::rsil $XR2 $YR w 8 l 24.2 bar 0 guard 0
device xrl1 sg13g2::rsil $XR1 $YR w 8 l 24.2 bar 0 guard 0
device xcdec1 sg13g2::cap_cmim $XC1 $YC w 25.8 l 25.8
device xcdec2 sg13g2::cap_cmim $XC2 $YC w 25.8 l 25.8

# --- M1: gate ring (g) -----------------------------------------------------------------------
set M1R [expr {$X1 + 58*$pitch + 0.3}]  ;# right edge of M1's diffusion = X1 + 29.88
rect m2 [expr {$X1-1.6}] [expr {$Y1-1.4}] [expr {$M1R+1.6}] [expr {$Y1+0.295}]
rect m2 [expr {$X1-1.6}] [expr {$Y1+5.445}] [expr {$M1R+1.6}] [expr {$Y1+7.14}]
rect m2 29.8 [expr {$Y1-1.4}] [expr {$X1-0.3}] [expr {$Y1+7.14}]
rect m2 [expr {$M1R+0.3}] [expr {$Y1-1.4}] [expr {$M1R+1.6}] [expr {$Y1+7.14}]
# feed: CC's bottom plate (M5) across to a via stack over the ring's whole left side
# (3.5 x 8.3 um, 136 cuts a layer: 0.066 ohm a layer at 9 ohm a via; spice/lna.spice, RG)
rect m5 29.0 [expr {$Y1-1.4}] [expr {$X1-0.3}] [expr {$Y1+7.14}]
foreach v {via2 via3 via4} {cut $v 29.9 [expr {$Y1-1.3}] [expr {$X1-0.4}] [expr {$Y1+7.04}]}

# --- source and drain straps of a finger row ----------------------------------------------------
# strips i = 0..nf at x0 + 0.05 + i*pitch (0.2 um of M2); even strips are drains
proc straps {x0 y0 nf} {
    set xr [expr {$x0 + $nf*0.51 + 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + 0.05 + $i*0.51}]
        if {$i % 2} {
            cut via2 $xs [expr {$y0+0.65}] [expr {$xs+0.2}] [expr {$y0+2.62}]
        } else {
            cut via2 $xs [expr {$y0+3.12}] [expr {$xs+0.2}] [expr {$y0+5.09}]
        }
    }
    foreach {ya yb} {0.55 2.72 3.02 5.19} {
        rect m3 $x0 [expr {$y0+$ya}] $xr [expr {$y0+$yb}]
        cut via3 [expr {$x0+0.1}] [expr {$y0+$ya+0.1}] [expr {$xr-0.1}] [expr {$y0+$yb-0.1}]
    }
}
straps $X1 $Y1 58
straps $X2 $Y2 24
set M2R [expr {$X2 + 24*$pitch + 0.3}]
# src: M1's source strap down to the port below the gate ring
rect m3 $X1 3.0 $M1R [expr {$Y1+2.72}]
rect m4 $X1 3.0 $M1R [expr {$Y1+2.72}]
pin src m4 $X1 3.0 $M1R 5.0
# dm: M1's drain strap up to the cascode's source strap
rect m3 $X2 [expr {$Y1+3.02}] $M2R [expr {$Y2+2.72}]
rect m4 $X2 [expr {$Y1+3.02}] $M2R [expr {$Y2+2.72}]
# out: the cascode's drain strap right to RL2's top end
rect m3 $X2 [expr {$Y2+3.02}] [expr {$XR2+7.93}] [expr {$Y2+5.19}]
rect m4 $X2 [expr {$Y2+3.02}] [expr {$XR2+7.93}] [expr {$Y2+5.19}]
pin out m4 [expr {$M2R+1.0}] [expr {$Y2+3.02}] [expr {$M2R+4.0}] [expr {$Y2+5.19}]

# --- cascode gate: vdd, from TM1 down to its top gate bar --------------------------------------
rect m2 [expr {$X2+0.15}] [expr {$Y2+5.445}] [expr {$M2R-0.15}] [expr {$Y2+7.5}]
foreach v {via2 via3 via4} {cut $v [expr {$X2+1.0}] [expr {$Y2+5.9}] [expr {$M2R-1.0}] [expr {$Y2+7.3}]}
cut via5 [expr {$X2+1.0}] [expr {$Y2+6.2}] [expr {$M2R-1.0}] [expr {$Y2+7.0}]
rect m6 [expr {$X2+0.5}] [expr {$Y2+5.7}] [expr {$M2R-0.5}] 29.5
pin vdd m6 [expr {$X2+0.5}] 26.0 [expr {$XC2+25.0}] 29.5

# --- RB (g to nb_lna) and MB (nb_lna diode, source on vss) -------------------------------------
# RB's bottom end (M2 at 0.63..0.99, 0.565..0.935 in the cell) to the ring's right side
rect m2 [expr {$M1R+1.5}] [expr {$YRB+0.565}] [expr {$XRB+0.99}] [expr {$YRB+0.935}]
# RB's top end to MB's top gate pad and drain strip (nb_lna)
set ytop [expr {$YRB+6.545}]
rect m2 [expr {$XRB+0.63}] $ytop [expr {$XB+0.505}] [expr {$YRB+6.915}]
rect m2 [expr {$XB+0.05}] [expr {$Y1+5.2}] [expr {$XB+0.25}] [expr {$Y1+5.735}]
rect m2 [expr {$XB+0.05}] [expr {$Y1+5.445}] [expr {$XB+0.505}] [expr {$Y1+5.735}]
pin nb_lna m2 [expr {$XRB+1.2}] $ytop [expr {$XRB+2.8}] [expr {$YRB+6.915}]
# MB's bottom gate pad, grown to the minimum M2 area
rect m2 [expr {$XB+0.305}] [expr {$Y1-0.5}] [expr {$XB+0.505}] [expr {$Y1+0.295}]
# MB's source strip to the vss rail: Via2 on the strip, M3 right and down
cut via2 [expr {$XB+0.56}] [expr {$Y1+1.0}] [expr {$XB+0.76}] [expr {$Y1+4.5}]
rect m3 [expr {$XB+0.515}] [expr {$Y1+1.0}] [expr {$XB+2.5}] [expr {$Y1+4.5}]
rect m3 [expr {$XB+1.5}] 0.3 [expr {$XB+2.5}] [expr {$Y1+4.5}]
cut via2 [expr {$XB+1.5}] 0.4 [expr {$XB+2.5}] 1.6

# --- RL: RL2 (out to rlm) and RL1 (rlm to pk) --------------------------------------------------
# an rsil cell (no tap ring) starts at its poly; its ends are M2 bars at x 0.07..7.93,
# y 0.005..0.295 (bottom) and 24.605..24.895 (top) in the cell
set hb [expr {$YR+0.005}]; set ht [expr {$YR+24.605}]
foreach {x y} [list $XR2 $hb $XR1 $hb $XR2 $ht $XR1 $ht] {
    cut via2 [expr {$x+0.07}] $y [expr {$x+7.93}] [expr {$y+0.29}]
}
# bottom ends joined (rlm)
foreach l {m3 m4} {rect $l [expr {$XR2+0.07}] $hb [expr {$XR1+7.93}] [expr {$YR+3.0}]}
cut via3 [expr {$XR2+0.17}] [expr {$hb+0.1}] [expr {$XR1+7.83}] [expr {$YR+2.9}]
# RL2's top end: the out strap comes down onto it
foreach l {m3 m4} {rect $l [expr {$XR2+0.07}] [expr {$Y2+3.02}] [expr {$XR2+7.93}] [expr {$ht+0.29}]}
cut via3 [expr {$XR2+0.17}] [expr {$Y2+3.12}] [expr {$XR2+7.83}] [expr {$ht+0.19}]
# RL1's top end: the pk port
rect m3 [expr {$XR1+0.07}] [expr {$YR+21.5}] [expr {$XR1+7.93}] [expr {$ht+0.29}]
cut via3 [expr {$XR1+0.17}] [expr {$YR+21.6}] [expr {$XR1+7.83}] [expr {$ht+0.19}]
pin pk m4 [expr {$XR1+0.07}] [expr {$YR+21.5}] [expr {$XR1+7.93}] [expr {$ht+0.29}]

# --- vss: substrate tap rail and strip, CDEC bottom plates ---------------------------------------
set XE [expr {$XC2 + 27.0}]
box 30.5um 0.5um ${XE}um 1.5um
sg13g2::subconn_draw
box 30.6um 0.5um 31.4um [expr {$Y1+7.0}]um
sg13g2::subconn_draw
rect m1 30.3 0.0 $XE 2.0
pin vss m2 30.3 0.0 $XE 2.0
cut via1 30.5 0.3 [expr {$XE-0.2}] 1.7
foreach x [list $XC1 $XC2] {
    rect m5 [expr {$x+1.0}] 0.0 [expr {$x+26.0}] [expr {$YC+0.6}]
    foreach v {via2 via3 via4} {cut $v [expr {$x+1.2}] 0.3 [expr {$x+25.8}] 1.7}
}

# --- in: CC's top plate -----------------------------------------------------------------------
pin in m6 2.0 2.0 27.5 27.5

select top cell
puts "lna_core bbox (um): [box values]"
gds write $out_dir/lna_core.gds
quit -noprompt
