bias block bench: wake-up of the bias outputs and of the LNA's current after EN rises
* The bias block (spice/bias.spice) with the loads it has in the receiver for its two
* analog outputs: the LNA (spice/lna.spice: ladder, lumped inductors, lna_core, whose gate
* settles through RB from nb_lna) and the squarer (nb_sq). nb_cmp and nb_dac are left
* unloaded (their consumers are not in this bench). RFIN rests on 50 ohm to 0 V; the
* squarer's outputs are held at 0.65 V as in the lna bench.
* The bench's 50 uA reference comes into IREF from a supply of its own through a source with
* about 30 mV of compliance (as in pd). EN is low for 20 ns (power-down, all outputs at
* rest) and rises at 20 ns with a 50 ps edge; the run goes to 300 ns, so the last 20 ns
* give the final values. Waveforms go to bias_wake.txt in the run folder;
* measure/bias_post.py prints the settling times from EN's rising edge (50 %):
*   t_nb_lna_ns    nb_lna (the bias block's LNA output) within 1 % of its final value
*   t_gate_ns      the LNA's input gate (lna_core's g, behind RB) within 1 mV
*   t_idd_lna_ns   the LNA's supply current within 1 %
*   t_nb_sq_ns     nb_sq (the squarer's bias port) within 1 %
* and the final idd_lna_ma (LNA's own pin), idd_bias_ua (the bias block's own pin).
.include spice/lna.spice
.include benches/package.spice

* the board's supply; the blocks reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), with the macro's decoupling (spice/supply.spice)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Xsup vdd vss vss2 supply
VDDL vdd_lna vddl 0
VDDB vdd vddb 0
VDDS vdd vdds 0
VEN en 0 PULSE(0 {vdd} 20n 50p 50p 1 2)
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Xbias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vddb vss bias

RS brd_rfin 0 50
XLNA rfin sq_in nb_lna vddl vss lna
Xsq sq_in iop ion nb_sq vdds vss squarer
VIOP iop 0 0.65
VION ion 0 0.65

.save v(en) v(nb_lna) v(xlna.xcore.g) v(nb_sq) i(vddl) i(vddb)
.tran 0.05n 300n

.control
set num_threads=1
run
let idd_lna = i(vddl)
let idd_bias = i(vddb)
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata bias_wake.txt v(en) v(nb_lna) v(xlna.xcore.g) v(nb_sq) idd_lna idd_bias
.endc
.end
