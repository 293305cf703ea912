Squarer bench: charge of a 10 mV pulse through the LNA into iop/ion held at the integrator's level
* The bench of signoff/squarer.toml: the drawn squarer driven from a 10 mV pulse through
* the LNA of spice/lna.spice (its core the drawn lna_core, which that configuration lists
* too, so the pulse reaches sq_in with the receiver's gain), both biased by the bias block
* as in the receiver (EN high, the bench's 50 uA into IREF from a supply of its own through a
* source with about 30 mV of compliance). iop and ion are held at VDD - 0.3 V by ideal
* sources, the level at which the integrator's folded cascode holds them, so the charge is
* what the squarer delivers before any integrator.
* Pulse: one Gaussian monocycle as in rx, v(t) = A P(t) / 0.4289 with P(t) = (t/tau)
* exp(-(t/tau)^2), tau = 56 ps, A = 10 mV the available peak (the 50 ohm source swings 2A
* open-circuit), centred at 2 ns.
* Figures:
*   q10_out_fc  the differential charge the squarer sinks from ion less iop (positive for a
*               pulse: the sign that raises vip - vin in the integrator) over a 1 ns window
*               centred on that charge's centroid, its value before the pulse taken out:
*               the charge a 1 ns gate centred on the pulse can integrate
*   q_all_fc    the same over 3 ns (1.5 to 4.5 ns): all of the pulse's charge
*   t_c_ps      the centroid's delay from the pulse's centre at RFIN
*   isq_ma      the squarer's current at rest (into iop and ion)
*   vsq_dc_v    sq_in's DC level
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/bias.spice

* the board's supply; the blocks reach it and the board's ground (node 0) through the
* package's bond wires (benches/package.spice), with the macro's decoupling (spice/supply.spice)
VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin package
Xsup vdd vss vss2 supply
VDDL vdd_lna vddl 0
VDDB vdd vddb 0
VDDS vdd vdds 0
VEN en 0 {vdd}
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Xbias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vddb vss bias

Bs vs 0 V = 0.02 / 0.4289 * ((time - 2n) / 56p) * exp(-((time - 2n) / 56p)^2)
RS vs brd_rfin 50
XLNA rfin sq_in nb_lna vddl vss lna
Xsq sq_in iop ion nb_sq vdds vss squarer
VIOP iop 0 {vdd - 0.3}
VION ion 0 {vdd - 0.3}

.control
set num_threads=1
op
let isq_ma = -(i(viop) + i(vion)) * 1e3
let vsq_dc_v = v(sq_in)
print isq_ma vsq_dc_v
tran 1p 5n 0 1p
* current sunk from ion less that from iop (a source's current flows from + to - inside it)
let idiff = i(viop) - i(vion)
let tid = time * idiff
meas tran i0 avg idiff from=0.5n to=1.5n
meas tran q1 integ idiff from=1.5n to=4.5n
meas tran m1 integ tid from=1.5n to=4.5n
let qa = q1 - i0 * 3n
let tc = (m1 - i0 * (4.5n^2 - 1.5n^2) / 2) / qa
let t1 = tc - 0.5n
let t2 = tc + 0.5n
set t1s = "$&t1"
set t2s = "$&t2"
meas tran qw integ idiff from=$t1s to=$t2s
let q10_out_fc = (qw - i0 * 1n) * 1e15
let q_all_fc = qa * 1e15
let t_c_ps = (tc - 2n) * 1e12
print q10_out_fc q_all_fc t_c_ps
.endc
.end
