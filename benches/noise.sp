LNA noise bench: noise figure at 4 GHz from .noise, squarer as load, source at 290 K
* The LNA (spice/lna.spice) drives the drawn squarer, both biased and powered as in the lna
* bench: through the package model (benches/package.spice, every pad through its own 1 nH
* and 0.2 ohm bond wire) from an ideal board supply, the LNA on its own pad vdd_lna, the
* squarer on the macro's VDD with the supply network (spice/supply.spice). The source sits
* on the board side of RFIN's bond wire (rfin), and the output is sq_in against the macro's
* VSS, as the squarer sees it: .noise of v(sq_in,vss). The wires' 0.2 ohm count in the
* noise. The source is a 50 ohm resistor held at 290 K whatever the corner
* temperature:
*   F = inoise^2 / (4 k 290 K 50 ohm),
* where inoise is .noise's equivalent input noise referred to the AC source VS in series
* with RS, so the source resistor's own 4kTR at 290 K is the reference (IEEE definition).
* ngspice-45 applies a resistor's instance "temp=" wrongly in .noise (a resistor given
* temp=16.85 makes the noise of 317 K), so RS is held at 290 K with dtemp, set from the
* circuit temperature read back from RS itself. The kit's poly resistors (rppd, rhigh,
* rsil) were checked to give 4kTR in .noise at 1 GHz (within 1e-4), so RB and RL count.
* KLU breaks .noise: the sparse solver is used.
* spice/lna.spice holds RG, the drawn gate's resistance computed from the layout (the
* extraction is capacitance only), in series with the gate: nf_db counts it.
* A second .noise gives nf_rf_db, a printed figure that gates nothing: every sg13_lv_nmos
* of the deck (LNA and squarer) on the kit's RF MOS model (rfmode=1, re-read by
* alterparam and reset), and RG taken out (1 mOhm), as that model brings its own gate
* resistance: a fixed offset rgo (40 ohm for the lv nMOS) per instance plus rshg over
* the fingers. The sign-off's extracted core has its fingers merged (one instance of 58
* fingers for M1, one offset, as on the schematic); Magic's netlist of one instance a
* finger would put 58 offsets in parallel, so the figure depends on how the netlist splits
* the gate (notes/lna-merged-core-retune.md); design review F5 has the schematic's 4.9 dB.
* inoise at 4 GHz, RS's temperature and resistance go to noise_4g.txt (and the RF model's
* to noise_4g_rf.txt) in the run folder; measure/noise_post.py prints nf_db and nf_rf_db
* from them through measure/rf.py, and t_rs_k. The first .noise is repeated over 1 to 8 GHz
* into noise_sweep.txt for the datasheet's curve; nothing is measured from it.
* Figures printed here: inoise_nv and inoise_rf_nv (the input-referred noise, nV/sqrt(Hz)).
.options sparse noopiter
.include spice/lna.spice
.include benches/package.spice

VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd rfin vdd vdd_lna vss vss2 rfin_pad package
Xsup vdd vss vss2 supply
* Bias: the drawn cells alone (lna_core, squarer), so that the rows judge their extraction.
* The bias block's replica loop holds the LNA input device's current at 58 x 11/3 x IREF/2 =
* 5.32 mA (spice/bias.spice; 5.0 to 5.4 mA over the corners in its own bench); here an ideal
* servo does the same: it sources into nb_lna 100 uA plus 5 times the shortfall of the LNA's
* supply current (VDDL) against 5.32 mA, through a low-pass of 1 s, so that it acts at the
* operating point only and is an ideal current source in the AC and noise analyses (the bias
* block's own noise into nb_lna is left out: RB and CC filter it at 4 GHz). nb_sq takes the
* bias block's plain 50 uA mirror as an ideal source. Both feeds come from the macro's VDD;
* VDDL measures the LNA's current between its pad and the cell. noopiter as in the lna
* bench (notes/lna-package-operating-point.md).
VDDL vdd_lna vddl 0
Hsns isns 0 VDDL 1
Rsf isns isf 1k
Csf isf 0 1
Bsrv vdd nb_lna I = max(0, 100u + 5 * (5.32m - v(isf)))
Isq vdd nb_sq 50u

VS vs 0 dc 0 ac 1
RS vs rfin 50

XLNA rfin_pad sq_in nb_lna vddl vss lna
Xsq sq_in iop ion nb_sq vdd vss squarer
VIOP vdd iop 0.3
VION vdd ion 0.3

.control
set num_threads=1
op
* hold RS at 290 K (16.85 C): dtemp = 16.85 C - circuit temperature
let tc_rs = @rs[temp]
let dt_rs = 16.85 - tc_rs
alter rs dtemp = $&dt_rs
noise v(sq_in,vss) vs lin 1 4e9 4e9
let t_rs_k = @rs[temp] + @rs[dtemp] + 273.15
let rs_ohm = @rs[resistance]
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata noise_4g.txt inoise_spectrum t_rs_k rs_ohm
let inoise_nv = inoise_spectrum*1e9
print inoise_nv
* the same .noise over 1 to 8 GHz in 100 MHz steps (4 GHz a point), RS still at 290 K, to
* noise_sweep.txt: the datasheet's NF over frequency (measure/datasheet.py); no figure and
* no row reads it
noise v(sq_in,vss) vs lin 71 1e9 8e9
* a sweep adds the integrated-noise plot after the spectrum's: back to the spectrum
setplot previous
wrdata noise_sweep.txt inoise_spectrum
* the kit's RF MOS model in place of RG
alterparam sg13_lv_nmos rfmode=1
reset
alter r.xlna.rg resistance=1e-3
op
let tc_rs = @rs[temp]
let dt_rs = 16.85 - tc_rs
alter rs dtemp = $&dt_rs
noise v(sq_in,vss) vs lin 1 4e9 4e9
let t_rs_k = @rs[temp] + @rs[dtemp] + 273.15
let rs_ohm = @rs[resistance]
wrdata noise_4g_rf.txt inoise_spectrum t_rs_k rs_ohm
let inoise_rf_nv = inoise_spectrum*1e9
print inoise_rf_nv
.endc
.end
