LNA bench: gain from the available voltage and S11 over 3.1 to 5.0 GHz, squarer as load
* The LNA (spice/lna.spice: ladder, lumped inductors, lna_core) drives the real squarer.
* Source: 50 ohm, AC 1 V open-circuit, so the available voltage is 0.5 V and
*   gain = V(sq_in) / 0.5,   S11 = (Zin - 50)/(Zin + 50) = 2 V(rfin) / 1 V - 1.
* The AC sweep (1 to 8 GHz in 10 MHz steps, the band and beyond) goes to lna_ac.txt in the
* run folder; measure/lna_post.py prints from it, through measure/rf.py: gain_min_db,
* s11_max_db, gain_max_db (over 3.1 to 5.0 GHz), gain_4g_db, s11_4g_db and gd_4g_ps (group
* delay RFIN to sq_in at 4 GHz, from the phase over +-10 MHz).
* Figures printed here, at the operating point: idd_lna_ma (the LNA's own supply pin),
* inb_lna_ua (the current into nb_lna), vsq_dc_v (DC level at sq_in).
.include spice/lna.spice

* supplies: the LNA's own pin (VDDL, measured) and one for the squarer and the bias feeds
VDDL vddl 0 {vdd}
VDDS vdds 0 {vdd}
* Bias: the drawn cells alone (lna_core, squarer), so that the rows judge their extraction.
* The bias block's replica loop holds the LNA input device's current at 58 x 11/3 x IREF/2 =
* 5.32 mA (spice/bias.spice; 5.0 to 5.4 mA over the corners in its own bench); here an ideal
* servo does the same: it sources into nb_lna 100 uA plus 5 times the shortfall of the LNA's
* supply current (VDDL) against 5.32 mA, through a low-pass of 1 s, so that it acts at the
* operating point only and is an ideal current source in the AC and noise analyses (the bias
* block's own noise into nb_lna is left out: RB and CC filter it at 4 GHz). nb_sq takes the
* bias block's plain 50 uA mirror as an ideal source.
Hsns isns 0 VDDL -1
Rsf isns isf 1k
Csf isf 0 1
Bsrv vdds nb_lna I = max(0, 100u + 5 * (5.32m - v(isf)))
Isq vdds nb_sq 50u

* 50 ohm source at RFIN
VS vs 0 dc 0 ac 1
RS vs rfin 50

XLNA rfin sq_in nb_lna vddl 0 lna
* the drawn squarer, its outputs held at VDD - 0.3 V by ideal sources (the integrator's level)
Xsq sq_in iop ion nb_sq vdds 0 squarer
VIOP iop 0 {vdd - 0.3}
VION ion 0 {vdd - 0.3}

.control
set num_threads=1
op
let idd_lna_ma = -i(vddl)*1e3
let inb_lna_ua = max(0, 100u + 5 * (5.32m - v(isf))) * 1e6
let vsq_dc_v = v(sq_in)
print idd_lna_ma inb_lna_ua vsq_dc_v
* 1 to 8 GHz in 10 MHz steps: 3.1, 4.0 and 5.0 GHz are points of the sweep
ac lin 701 1e9 8e9
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata lna_ac.txt v(vs) v(rfin) v(sq_in)
.endc
.end
