LNA bench: gain, S11 and stability factor of the LNA on its package, squarer as load
* The LNA (spice/lna.spice: ladder, lumped inductors, its own decoupling, lna_core) drives
* the real squarer. Both are powered as in the macro, through the package model
* (benches/package.spice: every pad through its own 1 nH and 0.2 ohm bond wire) from an
* ideal board supply {vdd} with no decoupling at the macro: the LNA from its own pad vdd_lna,
* the squarer and the bias feeds from the macro's VDD pad with the macro's supply network
* (spice/supply.spice), both returning through the two VSS pads. The 50 ohm source sits on
* the board side of RFIN's bond wire (node rfin; the pad is rfin_pad), referred to board
* ground (node 0); the LNA's output is taken at the squarer's input against the macro's own
* VSS, which is what the squarer sees: v(sq_in) - v(vss).
* Gain and S11 (the rows): source AC 1 V open-circuit, so the available voltage is 0.5 V:
*   gain = (v(sq_in) - v(vss)) / 0.5,   S11 = (Zin - 50)/(Zin + 50) = 2 v(rfin) / 1 V - 1.
* That AC sweep (1 to 8 GHz in 10 MHz steps) goes to lna_ac.txt (v(vs), v(rfin), v(sq_in))
* and lna_vss.txt (v(vss)) in the run folder; measure/lna_post.py --package prints from
* them, through measure/rf.py: gain_min_db, s11_max_db, gain_max_db (over 3.1 to 5.0 GHz),
* gain_4g_db, s11_4g_db, gd_4g_ps (group delay from the source to sq_in at 4 GHz) and
* pulse_gain_db (the monocycle's energy gain). lna_ac.txt keeps the columns of the bench
* before the package, so its v(sq_in) is against board ground (0.04 dB from the rows' gain
* in the band at typ and slow_hot, scratch comparison of the run of 2026-12-21).
* Stability: the two-port from RFIN's board side (port 1: rfin to board ground) to the
* squarer's input (port 2: sq_in to the macro's VSS), the squarer, package and supply
* network inside it. Two AC sweeps from 0.1 to 20 GHz, 100 points a decade: (a) driven by
* the 50 ohm source, port 2 open; (b) the source at 0 V (its 50 ohm still across port 1) and
* 1 A injected into port 2 by I2. Each port's voltage and current (ammeters VP1, VP2) go to
* lna_sp_a.txt and lna_sp_b.txt; lna_post.py solves the two-port's Z matrix from the two
* excitations, converts it to S (50 ohm at both ports) and prints mu_min, the lowest of
* mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) over the sweep, and
* mu_min_ghz, where it lies.
* Supply impedance (the damping, architecture, Supply and package): 1 A injected between
* vdd and vss (ISUP) and then between vdd_lna and vss (ISUPL), 1 MHz to 20 GHz, 100 points
* a decade, to lna_zsup.txt and lna_zlna.txt (voltage and the probe's current); lna_post.py
* prints the peaks of the impedance: zsup_peak_ohm and zsup_peak_mhz (the macro's VDD),
* zlna_peak_ohm and zlna_peak_mhz (the LNA's own).
* Figures printed here, at the operating point: idd_lna_ma (the LNA's current, ammeter VDDL
* between its pad and the cell), inb_lna_ua (the current into nb_lna), vsq_dc_v (DC level of
* sq_in against the macro's VSS).
.options noopiter
.include spice/lna.spice
.include benches/package.spice

* board supply, and the package: pads vdd, vdd_lna, vss, vss2 and RFIN's (rfin_pad)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd rfin vdd vdd_lna vss vss2 rfin_pad package
* the macro's supply network on its VDD and VSS pads
Xsup vdd vss vss2 supply

* Bias: the drawn cells alone (lna_core, squarer), so that the rows judge their extraction.
* The bias block's replica loop holds the LNA input device's current at 58 x 11/3 x IREF/2 =
* 5.32 mA (spice/bias.spice; 5.0 to 5.4 mA over the corners in its own bench); here an ideal
* servo does the same: it sources into nb_lna 100 uA plus 5 times the shortfall of the LNA's
* supply current (VDDL) against 5.32 mA, through a low-pass of 1 s, so that it acts at the
* operating point only and is an ideal current source in the AC and noise analyses (the bias
* block's own noise into nb_lna is left out: RB and CC filter it at 4 GHz). nb_sq takes the
* bias block's plain 50 uA mirror as an ideal source. Both feeds come from the macro's VDD,
* as the bias block does.
* noopiter: the operating point starts with gmin stepping (ngspice's first plain Newton
* iteration failed for some ladder values and corners once the package was in;
* notes/lna-package-operating-point.md).
VDDL vdd_lna vddl 0
Hsns isns 0 VDDL 1
Rsf isns isf 1k
Csf isf 0 1
Bsrv vdd nb_lna I = max(0, 100u + 5 * (5.32m - v(isf)))
Isq vdd nb_sq 50u

* 50 ohm source at RFIN's board side; VP1 measures the current into port 1
VS vs 0 dc 0 ac 1
RS vs p1 50
VP1 p1 rfin 0

XLNA rfin_pad sq_in nb_lna vddl vss lna
* the drawn squarer, its outputs held at the macro's VDD - 0.3 V by ideal sources (the
* integrator's level, from VDD as the integrator's sources are)
Xsq sq_in iop ion nb_sq vdd vss squarer
VIOP vdd iop 0.3
VION vdd ion 0.3

* port 2's excitation (off but for sweep b): into sq_in against the macro's VSS, through VP2
I2 vss p2 dc 0 ac 0
VP2 p2 sq_in 0
* supply impedance probes (off but for their sweeps), each through its ammeter
ISUP vss zs dc 0 ac 0
VZS zs vdd 0
ISUPL vss zl dc 0 ac 0
VZL zl vdd_lna 0

.control
set num_threads=1
op
let idd_lna_ma = i(vddl)*1e3
let inb_lna_ua = max(0, 100u + 5 * (5.32m - v(isf))) * 1e6
let vsq_dc_v = v(sq_in) - v(vss)
print idd_lna_ma inb_lna_ua vsq_dc_v
set wr_singlescale
set wr_vecnames
set numdgt=10
* 1 to 8 GHz in 10 MHz steps: 3.1, 4.0 and 5.0 GHz are points of the sweep
ac lin 701 1e9 8e9
wrdata lna_ac.txt v(vs) v(rfin) v(sq_in)
wrdata lna_vss.txt v(vss)
* stability: sweep a, the source drives port 1
ac dec 100 1e8 2e10
wrdata lna_sp_a.txt v(rfin) i(vp1) v(sq_in,vss) i(vp2)
* sweep b: 1 A into port 2, the source at 0 V
alter vs acmag=0
alter i2 acmag=1
ac dec 100 1e8 2e10
wrdata lna_sp_b.txt v(rfin) i(vp1) v(sq_in,vss) i(vp2)
* the macro's supply impedance, then the LNA's
alter i2 acmag=0
alter isup acmag=1
ac dec 100 1e6 2e10
wrdata lna_zsup.txt v(vdd,vss) i(vzs)
alter isup acmag=0
alter isupl acmag=1
ac dec 100 1e6 2e10
wrdata lna_zlna.txt v(vdd_lna,vss) i(vzl)
.endc
.end
