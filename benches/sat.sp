AUTIR sat: the smallest Vds - Vdsat on the squarer's and integrator's signal path (F2, G1)
* The LNA (spice/lna.spice), squarer, integrator and trim DAC (code 32, CAL low) as in the
* receiver, biased by the bias block from the bench's 50 uA reference on its own supply,
* with EN high. The devices checked: the squarer's lower pair and quad, the integrator's
* sources MP, cascodes MC, fixed sinks MF and auto-zeroed sinks MA, and the trim DAC's
* current cells (every cell on iop/ion or its buses), each |Vds| - |Vdsat| (PSP's vdss).
*   sat_rest_mv   the smallest at rest, in the auto-zero state (GATE low)
*   sat_shift_mv  the smallest with a 70 mV pulse train's bias shift: a transient with a
*                 70 mV '1' in each of cycles 2 to 13 (benches/sat_stimulus.inc, centred in
*                 the gate as in rx) moves the squarer's gate networks (their 10 kOhm and
*                 400 fF rectify the strong pulses); the four gates' mean over cycle 13 is
*                 then forced on them (ideal sources through 1 ohm) for a second operating
*                 point in the auto-zero state
*   sat_min_mv    the smaller of the two (row sat_min, at least 50 mV at every corner)
* The device of each minimum is echoed by name. The gates' shifts are printed (mV).
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice
.include $ROOT/benches/sat_stimulus.inc
* the board's supply; the blocks reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), with the macro's decoupling (spice/supply.spice)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Xsup vdd vss vss2 supply
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Ven en 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Vdump dump 0 PULSE(0 {vdd} 6n 50p 50p 3.95n 10n)
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt0 tlo 0 0
Rs rf_open brd_rfin 50
Xbias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vdd vss bias
Rcmp nb_cmp vss 20k
Xlna rfin sq_in nb_lna vdd_lna vss lna
Xsq sq_in iop ion nb_sq vdd vss squarer
Xint iop ion vip vin gate dump nb_int vdd vss integrator
Xdac tlo tlo tlo tlo tlo t5 cal gate iop ion nb_dac vdd vss trim_dac
* the second operating point's forced gates
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Rf1 xsq.g1 f1 1e12
Rf2 xsq.g2 f2 1e12
Rf3 xsq.g3 f3 1e12
Rf4 xsq.g4 f4 1e12
.save v(xsq.g1) v(xsq.g2) v(xsq.g3) v(xsq.g4)

.control
* at rest, auto-zero state
alter Vgate dc = 0
op
let sat_rest_mv = 1e9
let m = (abs(@n.xsq.xm1.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xsq.xm1"
end
let m = (abs(@n.xsq.xm2.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xsq.xm2"
end
let m = (abs(@n.xsq.xm3.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xsq.xm3"
end
let m = (abs(@n.xsq.xm4.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xsq.xm4"
end
let m = (abs(@n.xsq.xm5.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xsq.xm5"
end
let m = (abs(@n.xsq.xm6.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm6.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xsq.xm6"
end
let m = (abs(@n.xint.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xint.xmfp.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmfp"
end
let m = (abs(@n.xint.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xint.xmfn.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmfn"
end
let m = (abs(@n.xint.xmap.nsg13_lv_nmos[vds]) - abs(@n.xint.xmap.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmap"
end
let m = (abs(@n.xint.xman.nsg13_lv_nmos[vds]) - abs(@n.xint.xman.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xman"
end
let m = (abs(@n.xdac.xma0.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma0.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xma0"
end
let m = (abs(@n.xdac.xmb0.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb0.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmb0"
end
let m = (abs(@n.xdac.xma1.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xma1"
end
let m = (abs(@n.xdac.xmb1.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmb1"
end
let m = (abs(@n.xdac.xma2.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xma2"
end
let m = (abs(@n.xdac.xmb2.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmb2"
end
let m = (abs(@n.xdac.xma3.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xma3"
end
let m = (abs(@n.xdac.xmb3.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmb3"
end
let m = (abs(@n.xdac.xma4.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xma4"
end
let m = (abs(@n.xdac.xmb4.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmb4"
end
let m = (abs(@n.xdac.xma5.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xma5"
end
let m = (abs(@n.xdac.xmb5.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmb5"
end
let m = (abs(@n.xdac.xmf.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmf.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmf"
end
let m = (abs(@n.xdac.xmr.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmr.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xdac.xmr"
end
let m = (abs(@n.xint.xmpp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmpp.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmpp"
end
let m = (abs(@n.xint.xmpn.nsg13_lv_pmos[vds]) - abs(@n.xint.xmpn.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmpn"
end
let m = (abs(@n.xint.xmcp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmcp.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmcp"
end
let m = (abs(@n.xint.xmcn.nsg13_lv_pmos[vds]) - abs(@n.xint.xmcn.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_rest_mv
  let sat_rest_mv = m
  set sat_rest_mv_dev = "xint.xmcn"
end
set rest = "$&sat_rest_mv"
set restdev = "$sat_rest_mv_dev"
let g1r = v(xsq.g1)
let g3r = v(xsq.g3)
set g1rs = "$&g1r"
set g3rs = "$&g3r"
* the pulse train
tran 10p 140n 0 50p
meas tran g1m avg v(xsq.g1) from=130n to=140n
meas tran g2m avg v(xsq.g2) from=130n to=140n
meas tran g3m avg v(xsq.g3) from=130n to=140n
meas tran g4m avg v(xsq.g4) from=130n to=140n
let g1_shift_mv = (g1m - $g1rs) * 1e3
let g3_shift_mv = (g3m - $g3rs) * 1e3
print g1_shift_mv g3_shift_mv
alter Vf1 dc = $&g1m
alter Vf2 dc = $&g2m
alter Vf3 dc = $&g3m
alter Vf4 dc = $&g4m
alter Rf1 = 1
alter Rf2 = 1
alter Rf3 = 1
alter Rf4 = 1
op
let sat_shift_mv = 1e9
let m = (abs(@n.xsq.xm1.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xsq.xm1"
end
let m = (abs(@n.xsq.xm2.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xsq.xm2"
end
let m = (abs(@n.xsq.xm3.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xsq.xm3"
end
let m = (abs(@n.xsq.xm4.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xsq.xm4"
end
let m = (abs(@n.xsq.xm5.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xsq.xm5"
end
let m = (abs(@n.xsq.xm6.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm6.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xsq.xm6"
end
let m = (abs(@n.xint.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xint.xmfp.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmfp"
end
let m = (abs(@n.xint.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xint.xmfn.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmfn"
end
let m = (abs(@n.xint.xmap.nsg13_lv_nmos[vds]) - abs(@n.xint.xmap.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmap"
end
let m = (abs(@n.xint.xman.nsg13_lv_nmos[vds]) - abs(@n.xint.xman.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xman"
end
let m = (abs(@n.xdac.xma0.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma0.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xma0"
end
let m = (abs(@n.xdac.xmb0.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb0.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmb0"
end
let m = (abs(@n.xdac.xma1.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xma1"
end
let m = (abs(@n.xdac.xmb1.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmb1"
end
let m = (abs(@n.xdac.xma2.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xma2"
end
let m = (abs(@n.xdac.xmb2.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmb2"
end
let m = (abs(@n.xdac.xma3.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xma3"
end
let m = (abs(@n.xdac.xmb3.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmb3"
end
let m = (abs(@n.xdac.xma4.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xma4"
end
let m = (abs(@n.xdac.xmb4.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmb4"
end
let m = (abs(@n.xdac.xma5.nsg13_lv_nmos[vds]) - abs(@n.xdac.xma5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xma5"
end
let m = (abs(@n.xdac.xmb5.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmb5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmb5"
end
let m = (abs(@n.xdac.xmf.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmf.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmf"
end
let m = (abs(@n.xdac.xmr.nsg13_lv_nmos[vds]) - abs(@n.xdac.xmr.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xdac.xmr"
end
let m = (abs(@n.xint.xmpp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmpp.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmpp"
end
let m = (abs(@n.xint.xmpn.nsg13_lv_pmos[vds]) - abs(@n.xint.xmpn.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmpn"
end
let m = (abs(@n.xint.xmcp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmcp.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmcp"
end
let m = (abs(@n.xint.xmcn.nsg13_lv_pmos[vds]) - abs(@n.xint.xmcn.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_shift_mv
  let sat_shift_mv = m
  set sat_shift_mv_dev = "xint.xmcn"
end
echo "sat_rest device: $restdev"
echo "sat_shift device: $sat_shift_mv_dev"
let sat_rest_mv = $rest
let sat_min_mv = min(sat_rest_mv, sat_shift_mv)
print sat_rest_mv sat_shift_mv sat_min_mv
.endc
.end
