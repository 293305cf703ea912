LNA bench: gain from the available voltage and S11 over 3.1 to 5.0 GHz, squarer as load
* The LNA (spice/lna.spice: ladder, lumped inductors, lna_core) drives the real squarer.
* Source: 50 ohm, AC 1 V open-circuit, so the available voltage is 0.5 V and
*   gain = V(sq_in) / 0.5,   S11 = (Zin - 50)/(Zin + 50) = 2 V(rfin) / 1 V - 1.
* Figures: gain_min_db, s11_max_db (worst over 3.1 to 5.0 GHz, 10 MHz steps), gain_4g_db,
* s11_4g_db, gd_4g_ps (group delay RFIN to sq_in at 4 GHz), idd_lna_ma (the LNA's own
* supply pin at the operating point; the 100 uA into nb_lna is the bias block's),
* vsq_dc_v (DC level at sq_in).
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
* band: 3.1 to 5.0 GHz in 10 MHz steps
ac lin 191 3.1e9 5.0e9
let gdb = db(v(sq_in)/0.5)
let sdb = db(2*v(rfin)-1)
let gain_min_db = vecmin(gdb)
let s11_max_db = vecmax(sdb)
let gain_max_db = vecmax(gdb)
print gain_min_db s11_max_db gain_max_db
* 4 GHz: gain, S11 and group delay from the phase slope over +-10 MHz
ac lin 3 3.99e9 4.01e9
let g4 = db(v(sq_in)/0.5)
let s4 = db(2*v(rfin)-1)
let gain_4g_db = g4[1]
let s11_4g_db = s4[1]
let ph = unwrap(cph(v(sq_in)))
let gd_4g_ps = -(ph[2]-ph[0])/(2*pi*0.02e9)*1e12
print gain_4g_db s11_4g_db gd_4g_ps
.endc
.end
