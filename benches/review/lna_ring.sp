AUTIR review H5: the LNA on its package, kicked, rings down (no sustained oscillation)
* Design review H5: on one bond wire a supply and 2 pF of decoupling the LNA oscillated at
* 2.9 GHz. A review run, not a sign-off bench (no row reads it): the LNA (spice/lna.spice,
* with its own decoupling) and the drawn squarer that loads it, biased by the bias block from
* IREF, on the package (benches/package.spice: every pad through 1 nH and 0.2 ohm) and the
* macro's supply network (spice/supply.spice), from an ideal board supply. The bench's
* 50 uA reference comes into IREF from a supply of its own (as in pd and bias_block). The
* bias block's outputs for blocks not in this deck (nb_cmp, nb_dac, nb_int) are unloaded;
* the squarer's outputs are held at the macro's VDD - 0.3 V (the integrator's level).
* RFIN's board side rests on the 50 ohm source.
* Three kicks, each given time to ring down:
*   EN rises at 20 ns (50 ps edge) from power-down: every bias current and the LNA's
*     5.3 mA start at once;
*   a 5 mA step drawn between the macro's VDD and VSS at 400 ns (100 ps edges, off again
*     at 550 ns): about the rest of the analog chain switching on (architecture, budgets);
*   a 70 mV pulse at RFIN at 700 ns: +-140 mV open-circuit (70 mV available) for 56 ps
*     each, a square doublet near the monocycle's spectrum.
* Figures, from v(sq_in) - v(vss) (what the squarer sees):
*   en_settle_ns    from EN's rise to the last time sq_in is 1 mV from its value at 390 ns
*   en_pp_mv        sq_in's peak to peak from 300 to 390 ns (after EN's settling)
*   step_pp_mv      peak to peak from 400 to 420 ns (the step's ring)
*   step_settle_ns  from the step to the last time sq_in is 0.1 mV from its value at 540 ns
*   rel_pp_mv       peak to peak from 550 to 570 ns (the step's release)
*   pulse_pp_mv     peak to peak from 700 to 710 ns (the amplified pulse and its ring)
*   pulse_ring_ns   from the pulse to the last time sq_in is 1 mV from its value at 790 ns
*   tail_pp_mv      peak to peak from 750 to 800 ns: zero but for a sustained oscillation
.include $ROOT/spice/lna.spice
.include $ROOT/benches/package.spice

VBRD brd_vdd 0 {vdd}
Xpkg brd_vdd rfin vdd vdd_lna vss vss2 rfin_pad package
Xsup vdd vss vss2 supply

VEN en 0 PWL(0 0 20n 0 20.05n {vdd})
* bench reference: own supply, 50 uA with a compliance of a few tens of mV
Vrs vrs 0 {vdd}
Biref vrs iref I = 50u * (1 - exp(-max(v(vrs) - v(iref), 0) / 0.03))
Xbias iref en nb_lna nb_sq nb_cmp nb_dac nb_int vdd vss bias

* RF source: 50 ohm on RFIN's board side, a square doublet at 700 ns
VRF vrf 0 PWL(0 0 700n 0 700.01n 0.14 700.056n 0.14 700.066n -0.14 700.112n -0.14 700.122n 0)
RS vrf rfin 50

XLNA rfin_pad sq_in nb_lna vdd_lna vss lna
Xsq sq_in iop ion nb_sq vdd vss squarer
VIOP vdd iop 0.3
VION vdd ion 0.3

* the supply current step
ISTEP vdd vss PWL(0 0 400n 0 400.1n 5m 550n 5m 550.1n 0)

.save v(sq_in) v(vss) v(vdd) v(vdd_lna) v(en)
.tran 5p 800n 0 10p

.control
set num_threads=1
run
let vsq = v(sq_in) - v(vss)
meas tran v390 find vsq at=390n
let dev_en = abs(vsq - v390)
meas tran t_en when dev_en=1m fall=last from=20n to=390n
meas tran en_pp pp vsq from=300n to=390n
meas tran step_pp pp vsq from=400n to=420n
meas tran v540 find vsq at=540n
let dev_st = abs(vsq - v540)
meas tran t_st when dev_st=0.1m fall=last from=400n to=540n
meas tran rel_pp pp vsq from=550n to=570n
meas tran pulse_pp pp vsq from=700n to=710n
meas tran v790 find vsq at=790n
let dev_p = abs(vsq - v790)
meas tran t_p when dev_p=1m fall=last from=700n to=790n
meas tran tail_pp pp vsq from=750n to=800n
let en_settle_ns = (t_en - 20n) * 1e9
let en_pp_mv = en_pp * 1e3
let step_pp_mv = step_pp * 1e3
let step_settle_ns = (t_st - 400n) * 1e9
let rel_pp_mv = rel_pp * 1e3
let pulse_pp_mv = pulse_pp * 1e3
let pulse_ring_ns = (t_p - 700n) * 1e9
let tail_pp_mv = tail_pp * 1e3
print en_settle_ns en_pp_mv step_pp_mv step_settle_ns rel_pp_mv pulse_pp_mv pulse_ring_ns tail_pp_mv
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata lna_ring.txt vsq v(vdd) v(vdd_lna) v(vss)
.endc
.end
