AUTIR pd: power-down supply current of the whole macro, EN low, CLK and GATE toggling
* The whole macro (spice/autir_rx.spice) with the controller in d_cosim (make rtl builds it).
* EN is low the whole time. CLK (100 MHz, 50 ps edges) and GATE (1.0 ns from 1.5 ns after
* each CLK rise) keep toggling at the pins, where EN stops them (design review R6).
* RFIN through 50 ohm to 0 V, VTH at 0.3 V.
* The bench reference IREF (50 uA) runs from its own supply Vrs through a source with about
* 30 mV of compliance, so it is not in the macro's current, and an opened pin rises toward
* Vrs instead of being forced outside the rails.
* The current is taken from a transient, not from the operating point (a failed operating
* point silently becomes a transient one and can leave latches metastable): the run's first
* 100 ns settle, then I(Vdd), the current into IREF and V(IREF) are averaged over the ten
* whole clock cycles from 100 to 200 ns. A second average over 50 to 100 ns shows that the
* current had settled (idd_early_ua, not a figure of any row).
* Figures: idd_ua (macro's VDD pin, uA), iref_ua (current into the IREF pin, uA; about 0
* when EN opens IREF), viref_v (V(IREF), V).
* The controller runs as d_cosim: its logic draws nothing from VDD here (only its bridges'
* analog nets are in the circuit), so its leakage is not in idd_ua until the synthesised
* logic runs on transistors.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/autir_rx.spice

Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vgate gate 0 PULSE(0 {vdd} 1.5n 50p 50p 0.95n 10n)
Ven en 0 0
Vth vth 0 0.3
* bench reference: own supply, 50 uA with a compliance of a few tens of mV; Vim meters the
* current into the pin
Vrs vrs 0 {vdd}
Biref vrs irefs I = 50u * (1 - exp(-max(v(vrs) - v(irefs), 0) / 0.03))
Vim irefs iref 0
* RF source at rest: 50 ohm to 0 V
Rs rfin 0 50

Xrx vdd 0 rfin iref en clk gate vth dout valid autir_rx

.save i(Vdd) i(Vim) v(iref)
.tran 0.1n 200n

.control
run
meas tran idd_avg avg i(Vdd) from=100n to=200n
meas tran idd_early avg i(Vdd) from=50n to=100n
meas tran iref_avg avg i(Vim) from=100n to=200n
meas tran viref_avg avg v(iref) from=100n to=200n
let idd_ua = -idd_avg*1e6
let idd_early_ua = -idd_early*1e6
let iref_ua = iref_avg*1e6
let viref_v = viref_avg
print idd_ua iref_ua viref_v idd_early_ua
.endc
.end
