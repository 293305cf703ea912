AUTIR review R2: DC imbalance of squarer and loads before, and zero-level after, auto-zero
* Design review R2 (the zero-level spread was far beyond the 6-bit trim's range): a
* mismatch run (signoff draws the kit's mismatch models per seed) of squarer, integrator
* and trim DAC at code 32, from ideal sources. A review run, not a sign-off bench.
* The trim DAC belongs: it loads iop/ion in the receiver, and at code 32 the mismatch of its
* two halves is part of the zero-level the trim has to cover. It is switched off (nb_dac at
* 0 A) for the figure before auto-zero, so that that figure is squarer and loads alone.
* Before auto-zero (DC operating points, in the auto-zero state, GATE low and dump high,
* where the loads' held gates have their DC path; a window-open operating point leaves
* them floating, see the notes on the baseband noise bench):
*   1. free: iop/ion settle at each load's diode voltage vxp, vxn.
*   2. held: ideal sources hold iop and ion both at vx = (vxp + vxn) / 2. Each load's gate is
*      tied to its drain through its auto-zero gate, so both loads see one gate voltage and
*      one drain voltage: matched current sources, as loads that are not auto-zeroed.
*      imb_before_ua = (current that iop's node pushes into its holding source) - (ion's),
*      i.e. the current that would charge vip - vin up in the window; imb_before_fc is
*      that over 1 ns, before the integrator's charge sharing.
*   3. the same with the trim DAC on, its steering in the window's state (its own gate
*      input high; the integrator stays in the auto-zero state) and in the auto-zero
*      state: the difference is what the DAC adds to a window after auto-zero at code 32,
*      dac_window_ua = 2 (I(bus B) - I(bus A)) from the mismatch of its halves (the
*      half-LSB cell sits on ion in both states with CAL low and cancels); dac_window_fc is
*      that over 1 ns, before charge sharing.
* After auto-zero (transient, three cycles, trim DAC on at code 32, CAL low so that the
* half-LSB cell does nothing): GATE 1.5 to 2.5 ns, dump 6.0 to 10.1 ns, 50 ps edges, as the
* pins give them; the run starts in the auto-zero state. vip - vin at 4.9 ns after each
* CLK rise (the latch is at 5 ns) as charge on the nominal 150 fF is the zero-level:
*   imb_after_fc (third cycle) = start_after_fc (vip - vin just before the window, 1.45 ns:
*   the two sides' auto-zero voltages differ, and dump ties vip/vin to them)
*   + win_after_fc (what the window and the hold add). dcycle_after_fc = third cycle minus
*   second: the auto-zero has settled when it is small.
* s2, z1, z2 (printed by meas) are those vip - vin in V: 1.45 ns into the third cycle, 4.9 ns
* into the second and third.
* Not in it: the comparator (its input capacitance and offset), bias-block mismatch, noise.
.options sparse
Vdd vdd 0 {vdd}
Isq vdd nb_sq 50u
Idac vdd nb_dac 10u
* sq_in idle: the squarer's coupling capacitors make it a floating node at DC
Vsq sq_in 0 0
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Vdump dump 0 PULSE({vdd} 0 0.1n 50p 50p 5.85n 10n)
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt0 t0 0 0

Xsq sq_in iop ion nb_sq vdd 0 squarer
Xint iop ion vip vin gate dump vdd 0 integrator
* the trim DAC's gate input: GATE, plus a DC step for the window-state operating point
Vgd1 gated gd0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Vgd2 gd0 0 0
Xdac t0 t0 t0 t0 t0 t5 cal gated iop ion nb_dac vdd 0 trim_dac

* holding sources for the DC figures: open (1 TOhm) unless altered to 1 mOhm
Rhp iop hp 1e12
Rhn ion hn 1e12
Vhp hp 0 0.6
Vhn hn 0 0.6

.control
* Vectors of one operating point are gone once the next analysis runs: carry them in
* variables. (A .save line in the netlist would also strip the operating points.)
* --- 1. free operating point, trim DAC off
alter Idac dc = 0
op
let vxp = v(iop)
let vxn = v(ion)
let vxm = (vxp + vxn) / 2
set vxs = "$&vxm"
let dvx = vxp - vxn
set dvxs = "$&dvx"
let vddv = v(vdd)
set vdds = "$&vddv"
* --- 2. both sides held at vx, trim DAC off
alter Vhp dc = $vxs
alter Vhn dc = $vxs
alter Rhp resistance = 1e-3
alter Rhn resistance = 1e-3
op
let ib0 = i(Vhp) - i(Vhn)
set ib0s = "$&ib0"
* --- 3. the same, trim DAC on, in the auto-zero state and in the window's state
alter Idac dc = 10u
op
let ib1 = i(Vhp) - i(Vhn)
set ib1s = "$&ib1"
alter Vgd2 dc = $vdds
op
let ib2 = i(Vhp) - i(Vhn)
set ib2s = "$&ib2"
alter Vgd2 dc = 0
* --- 4. transient, holding sources open
alter Rhp resistance = 1e12
alter Rhn resistance = 1e12
save v(vip) v(vin)
tran 10p 25n 0 20p
let vd = v(vip) - v(vin)
meas tran s2 find vd at=21.45n
meas tran z1 find vd at=14.9n
meas tran z2 find vd at=24.9n
let vx_mv = $vxs * 1e3
let dvx_mv = $dvxs * 1e3
let imb_before_ua = $ib0s * 1e6
let imb_before_fc = imb_before_ua * 1e-6 * 1e-9 * 1e15
let dac_window_ua = ($ib2s - $ib1s) * 1e6
let dac_window_fc = dac_window_ua * 1e-6 * 1e-9 * 1e15
let imb_after_fc = z2 * 150e-15 * 1e15
let start_after_fc = s2 * 150e-15 * 1e15
let win_after_fc = (z2 - s2) * 150e-15 * 1e15
let dcycle_after_fc = (z2 - z1) * 150e-15 * 1e15
print vx_mv
print dvx_mv
print imb_before_ua
print imb_before_fc
print dac_window_ua
print dac_window_fc
print imb_after_fc
print start_after_fc
print win_after_fc
print dcycle_after_fc
.endc
.end
