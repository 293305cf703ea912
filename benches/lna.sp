LNA bench: gain from the available voltage and S11 over 3.1 to 5.0 GHz, squarer as load
* The LNA (spice/lna.spice: ladder, lumped inductors, lna_core) drives the real squarer.
* Source: 50 ohm, AC 1 V open-circuit, so the available voltage is 0.5 V and
*   gain = V(sq_in) / 0.5,   S11 = (Zin - 50)/(Zin + 50) = 2 V(rfin) / 1 V - 1.
* The AC sweep (1 to 8 GHz in 10 MHz steps, the band and beyond) goes to lna_ac.txt in the
* run folder; measure/lna_post.py prints from it, through measure/rf.py: gain_min_db,
* s11_max_db, gain_max_db (over 3.1 to 5.0 GHz), gain_4g_db, s11_4g_db and gd_4g_ps (group
* delay RFIN to sq_in at 4 GHz, from the phase over +-10 MHz).
* The LNA and the squarer take their bias from the bias block, as in the receiver, with EN
* high and the bench's 50 uA reference into IREF from a supply of its own through a source
* with about 30 mV of compliance (as in the pd bench). nb_cmp and nb_dac are left unloaded:
* their consumers are not in this bench, and their mirrors do not touch nb_lna or nb_sq.
* Figures printed here, at the operating point: idd_lna_ma (the LNA's own supply pin),
* idd_bias_ua (the bias block's own supply pin; IREF not included), inb_lna_ua (the current
* the bias block sources into nb_lna), vsq_dc_v (DC level at sq_in).
.include spice/lna.spice

* supplies: the LNA's own pin (VDDL, measured), the bias block's (VDDB, measured) and one
* for the squarer
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}
VDDS vdds 0 {vdd}
* bias block, EN high; Vml meters the current into nb_lna
VEN en 0 {vdd}
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Xbias iref en nbl nb_sq nb_cmp nb_dac nb_int vddb 0 bias
Vml nbl nb_lna 0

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
let idd_bias_ua = -i(vddb)*1e6
let inb_lna_ua = i(vml)*1e6
let vsq_dc_v = v(sq_in)
print idd_lna_ma idd_bias_ua inb_lna_ua vsq_dc_v
* 1 to 8 GHz in 10 MHz steps: 3.1, 4.0 and 5.0 GHz are points of the sweep
ac lin 701 1e9 8e9
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata lna_ac.txt v(vs) v(rfin) v(sq_in)
.endc
.end
