LNA bench: gain from the available voltage and S11 over 3.1 to 5.0 GHz, squarer as load
* The LNA (spice/lna.spice: ladder, lumped inductors, lna_core) drives the real squarer.
* Source: 50 ohm, AC 1 V open-circuit, so the available voltage is 0.5 V and
*   gain = V(sq_in) / 0.5,   S11 = (Zin - 50)/(Zin + 50) = 2 V(rfin) / 1 V - 1.
* The AC sweep (1 to 8 GHz in 10 MHz steps, the band and beyond) goes to lna_ac.txt in the
* run folder; measure/lna_post.py prints from it, through measure/rf.py: gain_min_db,
* s11_max_db, gain_max_db (over 3.1 to 5.0 GHz), gain_4g_db, s11_4g_db and gd_4g_ps (group
* delay RFIN to sq_in at 4 GHz, from the phase over +-10 MHz).
* Figures printed here: idd_lna_ma (the LNA's own supply pin at the operating point; the
* 100 uA into nb_lna is the bias block's), vsq_dc_v (DC level at sq_in).
.include spice/lna.spice

* supplies: the LNA's own pin (VDDL, measured) and one for the squarer and the bias feeds
VDDL vddl 0 {vdd}
VDDS vdds 0 {vdd}
* bias feeds: ideal current sources from vdd into the nb_* ports
INBL vdds nb_lna 100u
INBS vdds nb_sq 50u

* 50 ohm source at RFIN
VS vs 0 dc 0 ac 1
RS vs rfin 50

XLNA rfin sq_in nb_lna vddl 0 lna
* the real squarer, its outputs held at 0.65 V by ideal sources (the integrator's level)
Xsq sq_in iop ion nb_sq vdds 0 squarer
VIOP iop 0 0.65
VION ion 0 0.65

.control
set num_threads=1
op
let idd_lna_ma = -i(vddl)*1e3
let vsq_dc_v = v(sq_in)
print idd_lna_ma vsq_dc_v
* 1 to 8 GHz in 10 MHz steps: 3.1, 4.0 and 5.0 GHz are points of the sweep
ac lin 701 1e9 8e9
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata lna_ac.txt v(vs) v(rfin) v(sq_in)
.endc
.end
