AUTIR model block run: the LNA's large-signal gain (tone bursts), squarer as load
* The circuit of the model's lna run (benches/model/lna.sp): the LNA of spice/lna.spice with
* its ladder and the drawn core, loaded by the drawn squarer on the integrator and the trim
* DAC (the integrator in its auto-zero), bias as in the lna bench. The 50 ohm source swings
* 2 A sin(2 pi f t) open-circuit in bursts, one every 3.5 ns from 2 ns: 0.4 ns linear ramps
* and 2 ns flat, so that the ladder's and the load's ringing has died before the last
* nanosecond, which is read.
*   bursts 0 to 3:  4.0 GHz, A = 0.5, 4, 7, 10 mV
*   bursts 4 to 6:  3.1 GHz, A = 0.5, 3, 5 mV
* Printed for each burst k, as "lna_tone k f_hz a_v y_v": the amplitude of sq_in's
* fundamental over the last whole periods of the flat part (at least 0.8 ns), from the
* integrals of v(sq_in) against sin and cos there. The 0.5 mV bursts give the small-signal
* gain at each frequency; the others its compression.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice

* the board's supply; the blocks reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), with the macro's decoupling (spice/supply.spice)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Xsup vdd vss vss2 supply
VDDL vdd_lna vddl 0
VDDS vdd vdds 0
Hsns isns 0 VDDL 1
Rsf isns isf 1k
Csf isf 0 1
Bsrv vdds nb_lna I = max(0, 100u + 5 * (5.32m - v(isf)))
Isq vdds nb_sq 50u

.param r=0.4n fl=2n
.func ts(k) {2n + k * 3.5n}
Venv env 0 PWL(0 0
+ {ts(0)} 0 {ts(0) + r} 0.0005 {ts(0) + r + fl} 0.0005 {ts(0) + 2 * r + fl} 0
+ {ts(1)} 0 {ts(1) + r} 0.004 {ts(1) + r + fl} 0.004 {ts(1) + 2 * r + fl} 0
+ {ts(2)} 0 {ts(2) + r} 0.007 {ts(2) + r + fl} 0.007 {ts(2) + 2 * r + fl} 0
+ {ts(3)} 0 {ts(3) + r} 0.01 {ts(3) + r + fl} 0.01 {ts(3) + 2 * r + fl} 0
+ {ts(4)} 0 {ts(4) + r} 0.0005 {ts(4) + r + fl} 0.0005 {ts(4) + 2 * r + fl} 0
+ {ts(5)} 0 {ts(5) + r} 0.003 {ts(5) + r + fl} 0.003 {ts(5) + 2 * r + fl} 0
+ {ts(6)} 0 {ts(6) + r} 0.005 {ts(6) + r + fl} 0.005 {ts(6) + 2 * r + fl} 0)
* frequency steps in the gaps (the envelope is 0 there)
Vfr fr 0 PWL(0 4e9 {ts(4) - 0.5n} 4e9 {ts(4) - 0.49n} 3.1e9)
* the source: twice the available amplitude, open-circuit, behind 50 ohm
Bsrc rf_open 0 V = 2 * v(env) * sin(2 * pi * v(fr) * time)
Rs rf_open brd_rfin 50

XLNA rfin sq_in nb_lna vddl vss lna
Xsq sq_in iop ion nb_sq vdds vss squarer
Iint vdds nb_int 20u
Idac vdds nb_dac 10u
Vgate gate 0 0
Vdump dump 0 {vdd}
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt0 tlo 0 0
Xint iop ion vip vin gate dump nb_int vdds vss integrator
Xdac tlo tlo tlo tlo tlo t5 cal gate iop ion nb_dac vdds vss trim_dac

.save v(sq_in) v(fr)
.control
set num_threads=1
tran 2p 27n 0 4p
compose fk values 4e9 4e9 4e9 4e9 3.1e9 3.1e9 3.1e9
compose ak values 0.0005 0.004 0.007 0.010 0.0005 0.003 0.005
let k = 0
while k < 7
  let f = fk[k]
  let a = ak[k]
  let te = 2n + k * 3.5n + 2.4n
  let np = floor(0.8n * f + 0.999)
  let tb = te - np / f
  let vsn = v(sq_in) * sin(2 * pi * f * time)
  let vcs = v(sq_in) * cos(2 * pi * f * time)
  meas tran is integ vsn from=$&tb to=$&te
  meas tran ic integ vcs from=$&tb to=$&te
  let y = 2 / (te - tb) * sqrt(is^2 + ic^2)
  echo lna_tone $&k $&f $&a $&y
  let k = k + 1
end
.endc
.end
