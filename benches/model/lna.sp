AUTIR model block run: the LNA's complex gain and output noise from 10 MHz to 20 GHz
* The circuit of the lna and noise benches (benches/lna.sp, benches/noise.sp): the LNA of
* spice/lna.spice (ladder, lumped inductors, the drawn core) loaded by the drawn squarer,
* the bias as in those benches (an ideal servo for the bias block's LNA loop, 50 uA into
* nb_sq); here the squarer's outputs are on the integrator and the trim DAC (code 32) as in
* the receiver, not on ideal sources: the squarer's gate-drain capacitance carries iop/ion's
* own impedance back to sq_in, and the gain near 3.1 GHz is about 5 % lower with it (tone
* runs, typ, 2026-12-21). The integrator rests in its auto-zero (GATE low, dump high), where
* iop/ion see its cascode's source as in the window. Ideal currents into nb_int and nb_dac.
* Run by model/bench.py, which puts the corner's header and the listed cells in place of
* the tokens below.
* Source: 50 ohm, AC 1 V open-circuit (VS); the model's pulse is the open-circuit voltage,
* so it takes H(f) = V(sq_in) / V(vs), magnitude and phase.
* The sweep runs from 10 MHz to 20 GHz in 10 MHz steps: the monocycle (tau = 56 ps) keeps
* under 1e-4 of its energy above 20 GHz, and its spectrum vanishes at DC. Written to
* lna_h.txt: V(vs), V(sq_in) (complex).
* .noise over the same grid, the source resistor held at 290 K (as the noise bench): the
* output noise at sq_in (V/sqrt(Hz)) and the equivalent input noise referred to VS in series
* with RS, to lna_noise.txt. The model takes the output noise as the source's and the
* devices' thermal noise at sq_in, and the noise factor F(f) = inoise^2 / (4 k 290 K 50).
* KLU breaks .noise: the sparse solver is used.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice
.options sparse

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

VS vs 0 dc 0 ac 1
RS vs brd_rfin 50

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

.control
set num_threads=1
op
let idd_lna_ma = i(vddl)*1e3
let vsq_dc_v = v(sq_in)
print idd_lna_ma vsq_dc_v
ac lin 2000 10e6 20e9
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata lna_h.txt v(vs) v(sq_in)
* hold RS at 290 K (16.85 C): dtemp = 16.85 C - circuit temperature
let tc_rs = @rs[temp]
let dt_rs = 16.85 - tc_rs
alter rs dtemp = $&dt_rs
let t_rs_k = @rs[temp] + @rs[dtemp] + 273.15
print t_rs_k
noise v(sq_in) vs lin 2000 10e6 20e9
* the spectra are in the plot before the integrated noise's
setplot previous
wrdata lna_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
