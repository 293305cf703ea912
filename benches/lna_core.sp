LNA core bench: gain from the available voltage and S11 over 3.1 to 5.0 GHz, fixed load
* The bench of signoff/lna_core.toml, which lists lna_core alone: the LNA of
* spice/lna.spice (ladder, lumped inductors, RG, the drawn core) with sq_in loaded by a
* fixed capacitor equal to the squarer's input instead of the squarer itself, so that the
* row judges the drawn core (and the ladder around it) and nothing of the squarer's design.
* CSQ: 89 fF, the drawn squarer (layout/squarer.tcl, extracted, fingers merged) at sq_in's
* DC level (0.83 V), nb_sq fed 50 uA, iop/ion held at VDD - 0.3 V: Im(Y)/w = 89.3 fF at
* 4 GHz (89.8 at 3.1, 88.7 at 5.0 GHz), typ, scratch ngspice AC run of 2026-12-21. Its 176
* to 259 uS of conductance (3.9 to 5.7 kOhm, mostly the driven gates' bias resistors) is
* left out.
* Source: 50 ohm, AC 1 V open-circuit, so the available voltage is 0.5 V and
*   gain = V(sq_in) / 0.5,   S11 = (Zin - 50)/(Zin + 50) = 2 V(rfin) / 1 V - 1.
* The AC sweep (1 to 8 GHz in 10 MHz steps) goes to lna_ac.txt in the run folder, as in the
* lna bench; measure/lna_post.py prints from it: gain_min_db, s11_max_db, gain_max_db (over
* 3.1 to 5.0 GHz), gain_4g_db, s11_4g_db and gd_4g_ps.
* Figures printed here: idd_lna_ma (the LNA's supply pin at the operating point), vsq_dc_v.
.include spice/lna.spice
.include benches/package.spice
.include spice/supply.spice

* the board's supply; the blocks reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), with the macro's decoupling (spice/supply.spice)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd rfin vdd vdd_lna vss vss2 rfin_pad package
Xsup vdd vss vss2 supply
VDDL vdd_lna vddl 0
VDDS vdd vdds 0
* bias feed: an ideal 100 uA from vdd into nb_lna, as the bias block's typical current
INBL vdds nb_lna 100u

VS vs 0 dc 0 ac 1
RS vs rfin 50

XLNA rfin_pad sq_in nb_lna vddl vss lna
CSQ sq_in 0 89f

.control
set num_threads=1
op
let idd_lna_ma = i(vddl)*1e3
let vsq_dc_v = v(sq_in)
print idd_lna_ma vsq_dc_v
ac lin 701 1e9 8e9
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata lna_ac.txt v(vs) v(rfin) v(sq_in)
.endc
.end
