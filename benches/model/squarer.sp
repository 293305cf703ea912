AUTIR model block run: the squarer's conversion, its compression and its output offset
* The squarer (extracted) with 50 uA into nb_sq, as in the int_weight and bbnoise benches.
* Its outputs are held by voltage sources at the level that the integrator gives them
* (iop_dc_v and ion_dc_v of the model's int_weight run, passed as viop and vion): the
* integrator's folded cascode is a low impedance there (about 270 ohm against the squarer's
* kilohms), so what the squarer sinks into a short circuit is its output, and the
* int_weight run, which injects its test charges as currents at iop/ion with the squarer in
* place, carries it on to C_int. The sources give the squarer's own output currents; the
* differential current is
*   i_d = (current sunk from ion) - (current sunk from iop),
* which is positive for a signal (the squarer's convention: vip - vin rises).
* Stimulus at sq_in: its DC level (0.9 V, as int_weight; the coupling capacitors make the
* squarer blind to it) plus twelve tone bursts a(t) sin(2 pi f t), one every 3 ns from 2 ns:
* 0.3 ns linear ramps and 1.2 ns flat, so each lasts about as the pulse does at sq_in.
*   bursts 0 to 6: 4.0 GHz at 10, 40, 80, 120, 160, 200 and 260 mV (the compression)
*   bursts 7 to 10: 100 mV at 2.5, 3.1, 5.0 and 6.0 GHz (the conversion's frequency
*   dependence; burst 11 repeats 4.0 GHz at 100 mV)
* Printed for each burst k, as "tone k f_hz a_v i_avg_a i_base_a": the mean of i_d over the
* last whole periods of the flat part (at least 0.8 ns), and the mean over 0.5 ns before
* the burst (the output offset at rest). The model (model/bench.py) fits its even
* polynomial to the 4 GHz series, less each burst's offset, and takes the others over the
* 4 GHz one at 100 mV as the conversion's frequency response.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include params.inc
Vdd vdd 0 {vdd}
Isq vdd nb_sq 50u

* bursts: start times 2, 5, ..., 35 ns; envelope amplitude (V) and frequency (Hz) by PWL
.param r=0.3n fl=1.2n
.func ts(k) {2n + k * 3n}
Venv env 0 PWL(0 0
+ {ts(0)} 0 {ts(0) + r} 0.010 {ts(0) + r + fl} 0.010 {ts(0) + 2 * r + fl} 0
+ {ts(1)} 0 {ts(1) + r} 0.040 {ts(1) + r + fl} 0.040 {ts(1) + 2 * r + fl} 0
+ {ts(2)} 0 {ts(2) + r} 0.080 {ts(2) + r + fl} 0.080 {ts(2) + 2 * r + fl} 0
+ {ts(3)} 0 {ts(3) + r} 0.120 {ts(3) + r + fl} 0.120 {ts(3) + 2 * r + fl} 0
+ {ts(4)} 0 {ts(4) + r} 0.160 {ts(4) + r + fl} 0.160 {ts(4) + 2 * r + fl} 0
+ {ts(5)} 0 {ts(5) + r} 0.200 {ts(5) + r + fl} 0.200 {ts(5) + 2 * r + fl} 0
+ {ts(6)} 0 {ts(6) + r} 0.260 {ts(6) + r + fl} 0.260 {ts(6) + 2 * r + fl} 0
+ {ts(7)} 0 {ts(7) + r} 0.100 {ts(7) + r + fl} 0.100 {ts(7) + 2 * r + fl} 0
+ {ts(8)} 0 {ts(8) + r} 0.100 {ts(8) + r + fl} 0.100 {ts(8) + 2 * r + fl} 0
+ {ts(9)} 0 {ts(9) + r} 0.100 {ts(9) + r + fl} 0.100 {ts(9) + 2 * r + fl} 0
+ {ts(10)} 0 {ts(10) + r} 0.100 {ts(10) + r + fl} 0.100 {ts(10) + 2 * r + fl} 0
+ {ts(11)} 0 {ts(11) + r} 0.100 {ts(11) + r + fl} 0.100 {ts(11) + 2 * r + fl} 0)
* frequency steps in the gaps (the envelope is 0 there)
Vfr fr 0 PWL(0 4e9
+ {ts(7) - 0.5n} 4e9 {ts(7) - 0.49n} 2.5e9
+ {ts(8) - 0.5n} 2.5e9 {ts(8) - 0.49n} 3.1e9
+ {ts(9) - 0.5n} 3.1e9 {ts(9) - 0.49n} 5.0e9
+ {ts(10) - 0.5n} 5.0e9 {ts(10) - 0.49n} 6.0e9
+ {ts(11) - 0.5n} 6.0e9 {ts(11) - 0.49n} 4.0e9)
Btone sq_in 0 V = 0.9 + v(env) * sin(2 * pi * v(fr) * time)

Xsq sq_in iop ion nb_sq vdd 0 squarer
Vsp iop 0 {viop}
Vsn ion 0 {vion}

.save i(Vsp) i(Vsn) v(env) v(fr)
.control
set num_threads=1
tran 1p 38n 0 1p
* a source's current flows into its + node from the circuit: what the squarer sinks is -i
let id = i(Vsp) - i(Vsn)
compose fk values 4e9 4e9 4e9 4e9 4e9 4e9 4e9 2.5e9 3.1e9 5e9 6e9 4e9
compose ak values 0.01 0.04 0.08 0.12 0.16 0.2 0.26 0.1 0.1 0.1 0.1 0.1
let k = 0
while k < 12
  let f = fk[k]
  let a = ak[k]
  let te = 2n + k * 3n + 1.5n
  let np = floor(0.8n * f + 0.999)
  let tb = te - np / f
  let b0 = 2n + k * 3n - 0.6n
  let b1 = 2n + k * 3n - 0.1n
  meas tran iavg avg id from=$&tb to=$&te
  meas tran ibase avg id from=$&b0 to=$&b1
  echo tone $&k $&f $&a $&iavg $&ibase
  let k = k + 1
end
.endc
.end
