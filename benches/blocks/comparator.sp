comparator block bench: resolution, resolve time, kickback, current, threshold charge
* The cell sits in the environment the architecture gives it (Blocks and budgets; Timing):
* vip and vin each on 150 fF to vss, reset to the common mode while dump is high (an ideal
* switch of 1 kohm stands for the integrator's dump), and charged during GATE (1.5 to
* 2.5 ns) by ideal currents that stand for the integrator's signal: +a on vip, -a on vin,
* so a uA for 1 ns moves 2a fC of differential charge. Near a rail the currents are
* clamped 50 mV inside it (the saturated 70 mV case). CLK 100 MHz, rising at 0 and
* falling at 5 ns, 50 ps edges; dump high 6.0 to 10.1 ns. nb_cmp is fed 20 uA from an
* ideal source on its own supply, so idd_ua is the cell's own vdd pin.
* Runs (one transient each, in the control section):
*  A  cal high (threshold reference at vss), at input common modes 0.35 to 0.8 V: cycles of
*     +-0.5, +-1, +-2, +-5, +-20 mV, a window with vin pulled to the rail then a -1 mV
*     window, a window with vip pulled to the rail then a -1 mV window.
*  B  cal low, VTH = 0.3 V, common mode 0.6 V: empty windows (read 0), 1.5 and 0.5 times
*     the threshold charge (read 1 and 0), a saturated window, an empty window. C_th is
*     about 30 fF, so 0.3 V sets about 9 fC: a = 6.75 and 2.25 uA (13.5 and 4.5 fC).
*  D  power-down: nb_cmp pulled to vss, clk and dump held low; vdd current after settling.
* Printed figures:
*  min_input_mv        smallest |vip - vin| at the latch resolved right at both signs, cm 0.6 V
*  min_input_mv_cmNN   the same at common mode 0.NN V; decisions_ok_cmNN 1 when every window
*                      of run A decides right there; cm_lo_v, cm_hi_v the lowest and highest
*                      such common mode, cm_failures how many of the six do not
*  memory_mv_cmNN      how far a saturated window moves the next one: vip - vin at the latch
*                      in the two -1 mV windows after a rail (vin, then vip) minus that of
*                      the -1 mV window after +1 mV, the larger in size; memory_mv the largest
*                      over the common modes (positive pushes toward 1)
*  t_resolve_ns        CLK fall (50 %) to cmp settled (90 % or 10 % of vdd), +-1 mV windows, cm 0.6 V
*  t_resolve_max_ns    the worst over every window that changed cmp, every common mode
*  kickback_fc         largest charge moved onto vip or vin by the latch event (4.9 to 5.9 ns,
*                      droop of the ns before removed), +-0.5 to +-20 mV windows, cm 0.6 V
*  kickback_diff_fc    the same for the differential charge
*  preamp_gain         d(op - om) / d(vip - vin) between the +5 and -5 mV windows, cm 0.6 V;
*                      preamp_gain_cmNN at each common mode
*  idd_ua              average vdd current over ten linear windows, cm 0.6 V; idd_pd_na power-down
*  q_th_per_v_fc       differential charge injected at the dump's fall per volt of VTH (run B),
*                      referred through the measured node capacitance
*  th_ok               1 when every window of run B decides as expected
*  inj_cal_vip_fc, inj_cal_mismatch_fc  charge the threshold switches leave on vip, and vip
*                      minus vin (the dummy), with cal high (run A, cm 0.6 V)

.param vcm=0.6
Vdd    vdd  0 {vdd}
Vref   vddr 0 {vdd}
Inb    vddr nb 20u
Spd    nb 0 pdc 0 swpd
Vpdc   pdc 0 0
.model swpd sw vt=0.5 vh=0.1 ron=100 roff=1e12

* clock and dump, stopped low in power-down
Vclkr  clkr  0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vdmpr  dumpr 0 PULSE(0 {vdd} 6n 50p 50p 4.05n 10n)
Bclk   clk  0 V = v(clkr) * (v(pdc) < 0.5 ? 1 : 0)
Bdmp   dump 0 V = v(dumpr) * (v(pdc) < 0.5 ? 1 : 0)
Vcal   cal  0 {vdd}
Vth    vth  0 0.3
Vgate  gate 0 PULSE(0 1 1.5n 20p 20p 0.98n 10n)

* integrator stand-in: 150 fF a side, reset to vcm while dump is high (and before 0.1 ns)
Vcm    cmv  0 0.6
Vinit  init 0 PWL(0 1.2 0.1n 1.2 0.15n 0)
Brst   rst  0 V = max(v(dump), v(init))
Srp    vip cmv rst 0 swrst
Srn    vin cmv rst 0 swrst
.model swrst sw vt=0.6 vh=0.05 ron=1k roff=1e12
Cip    vip  0 150f
Cin    vin  0 150f

* per-window signal current a (uA), run A (sel 0) and run B (sel 1); ap into vip, an out of vin
Vsel   sel  0 0
VapA apA 0 PWL(0 0 10.5n 0 10.51n 0.04 20.5n 0.04 20.51n -0.04 30.5n -0.04 30.51n 0.08
+ 40.5n 0.08 40.51n -0.08 50.5n -0.08 50.51n 0.17 60.5n 0.17 60.51n -0.17 70.5n -0.17 70.51n 0.42
+ 80.5n 0.42 80.51n -0.42 90.5n -0.42 90.51n 1.7 100.5n 1.7 100.51n -1.7 110.5n -1.7 110.51n 0
+ 120.5n 0 120.51n -0.08 130.5n -0.08 130.51n 150 140.5n 150 140.51n -0.08)
VanA anA 0 PWL(0 0 10.5n 0 10.51n 0.04 20.5n 0.04 20.51n -0.04 30.5n -0.04 30.51n 0.08
+ 40.5n 0.08 40.51n -0.08 50.5n -0.08 50.51n 0.17 60.5n 0.17 60.51n -0.17 70.5n -0.17 70.51n 0.42
+ 80.5n 0.42 80.51n -0.42 90.5n -0.42 90.51n 1.7 100.5n 1.7 100.51n -1.7 110.5n -1.7 110.51n 150
+ 120.5n 150 120.51n -0.08 130.5n -0.08 130.51n 0 140.5n 0 140.51n -0.08)
VapB apB 0 PWL(0 0 30.5n 0 30.51n 6.75 40.5n 6.75 40.51n 2.25 50.5n 2.25 50.51n 0 60.5n 0 60.51n 0)
VanB anB 0 PWL(0 0 30.5n 0 30.51n 6.75 40.5n 6.75 40.51n 2.25 50.5n 2.25 50.51n 150 60.5n 150 60.51n 0)
Bap    ap   0 V = v(sel) > 0.5 ? v(apB) : v(apA)
Ban    an   0 V = v(sel) > 0.5 ? v(anB) : v(anA)
* currents, clamped 50 mV inside the rails
Bip    0 vip I = 1e-6 * v(ap) * v(gate) * (v(ap) > 0 ? min(1, max(0, (vdd - 0.05 - v(vip)) / 0.05))
+                                                  : min(1, max(0, (v(vip) - 0.05) / 0.05)))
Bin    0 vin I = -1e-6 * v(an) * v(gate) * (v(an) < 0 ? min(1, max(0, (vdd - 0.05 - v(vin)) / 0.05))
+                                                   : min(1, max(0, (v(vin) - 0.05) / 0.05)))

Xdut   vip vin vth cal clk dump cmp nb vdd 0 comparator
* the logic's flip-flop input and a short wire
Ccmp   cmp 0 5f

.control
set num_threads=1
set noaskquit
* results that outlive each run's plot are created here, in the const plot
let vddv = 0
let half = 0
let cm_lo = 9
let cm_hi = 0
let cm_fail = 0
let memall = 0
let tres_all = 0
let tres_all_ns = 0
let minres60 = -1
let tres60 = 0
let kick60 = 0
let kickd60 = 0
let csd60 = 0
let cdf60 = 0
let gain60 = 0
let idd60 = 0
let injp60 = 0
let injd60 = 0
let thok = 1
let qthv = 0
let ipd = 0
* expected decisions of run A (1: cmp high) and the level of each window (1 to 5: 0.5 to 20 mV)
let expA = vector(15) * 0
let expA[1] = 1
let expA[3] = 1
let expA[5] = 1
let expA[7] = 1
let expA[9] = 1
let expA[11] = 1
let expA[13] = 1
let lvlA = vector(15) * 0
let lvlA[1] = 1
let lvlA[2] = 1
let lvlA[3] = 2
let lvlA[4] = 2
let lvlA[5] = 3
let lvlA[6] = 3
let lvlA[7] = 4
let lvlA[8] = 4
let lvlA[9] = 5
let lvlA[10] = 5
let expB = vector(7) * 0
let expB[3] = 1
let expB[5] = 1

foreach cmval 0.35 0.4 0.5 0.6 0.7 0.8
  alter Vcm dc = $cmval
  tran 5p 150n 0 20p
  linearize v(vdd) v(vip) v(vin) v(cmp) v(xdut.op) v(xdut.om) i(Vdd)
  let dt = time[1] - time[0]
  let vddv = v(vdd)[0]
  let half = vddv / 2
  let cmn = $cmval
  let ok = vector(6) * 0 + 1
  let vdw = vector(15) * 0
  let allok = 1
  let tres1 = 0
  let kick = 0
  let kickd = 0
  let k = 1
  while k < 15
    let t0 = k * 10e-9
    let i49 = floor((t0 + 4.9e-9) / dt + 0.5)
    let i39 = floor((t0 + 3.9e-9) / dt + 0.5)
    let i59 = floor((t0 + 5.9e-9) / dt + 0.5)
    let i495 = floor((t0 + 4.95e-9) / dt + 0.5)
    let i98 = floor((t0 + 9.8e-9) / dt + 0.5)
    let vd = v(vip)[i49] - v(vin)[i49]
    let vdw[k] = vd
    let dec = v(cmp)[i98] gt half
    let prev = v(cmp)[i495] gt half
    let ex = expA[k]
    let lv = lvlA[k]
    if dec ne ex
      let ok[lv] = 0
      let allok = 0
    end
    if dec ne prev
      if dec = 1
        let cnd = (v(cmp) gt 0.9 * vddv) and (time gt t0 + 5e-9)
      else
        let cnd = (v(cmp) lt 0.1 * vddv) and (time gt t0 + 5e-9)
      end
      let tr = vecmin(time + (1 - cnd)) - (t0 + 5.025e-9)
      if tr > tres_all
        let tres_all = tr
      end
      if lv = 2
        if tr > tres1
          let tres1 = tr
        end
      end
    end
    if k < 11
      let kp = (v(vip)[i59] - v(vip)[i49]) - (v(vip)[i49] - v(vip)[i39])
      let kn = (v(vin)[i59] - v(vin)[i49]) - (v(vin)[i49] - v(vin)[i39])
      if abs(kp) > kick
        let kick = abs(kp)
      end
      if abs(kn) > kick
        let kick = abs(kn)
      end
      if abs(kp - kn) > kickd
        let kickd = abs(kp - kn)
      end
    end
    let k = k + 1
  end
  * node capacitance from window 9 (a = 1.7 uA for 1 ns a side)
  let i14 = floor(91.4e-9 / dt + 0.5)
  let i26 = floor(92.6e-9 / dt + 0.5)
  let csd = 1.7e-15 / (v(vip)[i26] - v(vip)[i14])
  let cdf = 3.4e-15 / ((v(vip)[i26] - v(vin)[i26]) - (v(vip)[i14] - v(vin)[i14]))
  * smallest level that, with every larger one, decides right at both signs
  let minres = -1
  let lv = 5
  while lv > 0
    if ok[lv] = 0
      break
    end
    let a1 = abs(vdw[2 * lv - 1])
    let a2 = abs(vdw[2 * lv])
    let minres = 1000 * max(a1, a2)
    let lv = lv - 1
  end
  let tag = floor(cmn * 100 + 0.5)
  let i7 = floor(74.9e-9 / dt + 0.5)
  let i8 = floor(84.9e-9 / dt + 0.5)
  let gain = ((v(xdut.op)[i7] - v(xdut.om)[i7]) - (v(xdut.op)[i8] - v(xdut.om)[i8])) / (vdw[7] - vdw[8])
  echo "preamp_gain_cm$&tag = $&gain"
  let mema = 1000 * (vdw[12] - vdw[4])
  let memb = 1000 * (vdw[14] - vdw[4])
  let mem = mema
  if abs(memb) > abs(mema)
    let mem = memb
  end
  if abs(mem) > abs(memall)
    let memall = mem
  end
  echo "memory_mv_cm$&tag = $&mem"
  let allok_print = allok
  echo "min_input_mv_cm$&tag = $&minres"
  echo "decisions_ok_cm$&tag = $&allok_print"
  if allok = 1
    if cmn < cm_lo
      let cm_lo = cmn
    end
    if cmn > cm_hi
      let cm_hi = cmn
    end
  else
    let cm_fail = cm_fail + 1
  end
  if tag = 60
    let minres60 = minres
    let tres60 = tres1
    let kick60 = kick * csd * 1e15
    let kickd60 = kickd * cdf * 1e15
    let csd60 = csd * 1e15
    let cdf60 = cdf * 1e15
    let gain60 = gain
    let ia = floor(10e-9 / dt + 0.5)
    let ib = floor(110e-9 / dt + 0.5)
    let idd60 = -1e6 * mean(i(Vdd)[ia,ib])
    * threshold switches with cal high, windows 1 to 10 (reset at 0.05 ns, settled at 1.4 ns)
    let injp = 0
    let injd = 0
    let k = 1
    while k < 11
      let ir = floor((k * 10e-9 + 0.05e-9) / dt + 0.5)
      let ih = floor((k * 10e-9 + 1.4e-9) / dt + 0.5)
      let injp = injp + (v(vip)[ih] - v(vip)[ir]) / 10
      let injd = injd + ((v(vip)[ih] - v(vin)[ih]) - (v(vip)[ir] - v(vin)[ir])) / 10
      let k = k + 1
    end
    let injp60 = injp * csd * 1e15
    let injd60 = injd * cdf * 1e15
  end
  let tres_all_ns = tres_all * 1e9
  destroy all
end

* run B: threshold on, cm 0.6 V
alter Vcm dc = 0.6
alter Vcal dc = 0
alter Vsel dc = 1
tran 5p 70n 0 20p
linearize v(vip) v(vin) v(cmp)
let dt = time[1] - time[0]
let k = 1
while k < 7
  let i98 = floor((k * 10e-9 + 9.8e-9) / dt + 0.5)
  let dec = v(cmp)[i98] gt half
  let ex = expB[k]
  if dec ne ex
    let thok = 0
  end
  let k = k + 1
end
* threshold step across the dump's fall, windows 1 and 2, against the reset level
let qth = 0
let k = 1
while k < 3
  let ir = floor((k * 10e-9 + 0.05e-9) / dt + 0.5)
  let ih = floor((k * 10e-9 + 1.4e-9) / dt + 0.5)
  let qth = qth - ((v(vip)[ih] - v(vin)[ih]) - (v(vip)[ir] - v(vin)[ir])) / 2
  let k = k + 1
end
let qthv = qth * cdf60 / 0.3
destroy all

* run D: power-down
alter Vsel dc = 0
alter Vcal dc = $&vddv
alter Inb dc = 0
alter Vpdc dc = 1
tran 10p 30n 0 100p
linearize i(Vdd)
let ia = floor(20e-9 / (time[1] - time[0]) + 0.5)
let ipd = -1e9 * mean(i(Vdd)[ia,length(time)-1])

echo "min_input_mv = $&minres60"
let tres60ns = tres60 * 1e9
echo "t_resolve_ns = $&tres60ns"
echo "t_resolve_max_ns = $&tres_all_ns"
echo "cm_lo_v = $&cm_lo"
echo "cm_hi_v = $&cm_hi"
echo "cm_failures = $&cm_fail"
echo "memory_mv = $&memall"
echo "kickback_fc = $&kick60"
echo "kickback_diff_fc = $&kickd60"
echo "node_cap_ff = $&csd60"
echo "node_cap_diff_ff = $&cdf60"
echo "preamp_gain = $&gain60"
echo "idd_ua = $&idd60"
echo "idd_pd_na = $&ipd"
echo "q_th_per_v_fc = $&qthv"
echo "th_ok = $&thok"
echo "inj_cal_vip_fc = $&injp60"
echo "inj_cal_mismatch_fc = $&injd60"
.endc
.end
