* lna: the LNA with its band-pass LC-ladder input match and lumped inductors around the
* drawn core lna_core (parent, not listed in the library; decks .include it).
* Ladder (the design's technique, "A 0.18 um CMOS UWB Wireless Transceiver for Medical
* Sensing Applications", section 3.3.1): the low-pass prototype's shunt element becomes the
* parallel L2 || C2, its series element the gate's series resonator (Lg + Ls, CC in series
* with Cgs, real part gm Ls / Cgs). C1 in series at RFIN blocks DC and, with L2, steps the
* 50 ohm source up toward the gate loop's real part. Values from a search over
* S11 <= -12.5 dB, gain and NF at four corners (typ, slow_cold, slow_hot, fast_hot).
* Every inductor is a lumped L with a series R for Q = 10 at 4 GHz: R = 2*pi*4e9*L/10.
* sq_in is the LNA output that drives the squarer.
.subckt lna rfin sq_in nb_lna vdd vss

* C1: series DC block at RFIN, 1.71 pF (cap_cmim 33.8 x 33.8 um)
XC1 rfin n1 cap_cmim w=33.8u l=33.8u
* L2 || C2: the ladder's shunt resonator at n1 (1.83 nH, 0.325 pF; alone it resonates at
* 6.5 GHz, below which L2 with C1 lifts the source's 50 ohm)
L2 n1 n2 1.83n
RL2 n2 vss 4.60
XC2 n1 vss cap_cmim w=14.7u l=14.7u
* Lg: gate inductor, 3.01 nH, into the core's coupling capacitor
LG n1 n3 3.01n
RLG n3 in 7.57
* Ls: degeneration inductor, 0.358 nH: sets the input's real part gm Ls / Cgs
LS src n4 0.358n
RLS n4 vss 0.900
* Ll: shunt-peaking inductor, 6.41 nH from vdd to the load resistor; resonates the
* output's 0.24 pF (cascode drain, squarer input, wiring) near 4.1 GHz
LL vdd n5 6.41n
RLL n5 pk 16.11

XCORE in src pk sq_in nb_lna vdd vss lna_core
.ends lna
