bias loop bench: loop gain and phase margin of the bias block's LNA replica loop
* The bias block (spice/bias.spice) with the loads it has in the receiver, as in the
* bias_block bench: the LNA (spice/lna.spice: its core's replica diode MB sits on nb_lna and
* its input gate hangs on nb_lna through RB) and the squarer on nb_sq. nb_cmp, nb_dac and
* nb_int are left unloaded as there (not in the loop). EN is high; the 50 uA reference
* comes into IREF from a supply of its own through a source with about 30 mV of compliance,
* as in bias_block. RFIN rests on 50 ohm to 0 V; the squarer's outputs are held at 0.65 V.
*
* The loop (spice/bias.spice): nb_lna -> MR (drain dr) -> cascode MR2 -> q (MD's diode) ->
* MDC -> k (MS1's sink, CK) -> MPO -> nb_lna, with one inversion. It is the only loop
* through k and dr: n0 (MS's gate) and p0 come from IREF and carry none of its signal.
*
* Method: Blackman's impedance formula at k, the loop opened for AC only at dr.
*   The loop is opened at dr (MR's drain, MR2's source) by CNUL, 1 F from dr to VSS: no DC
*   flows in it, so the operating point is the closed loop's own, and from 1 kHz up dr is
*   held at AC ground (0.16 ohm or less against the cascode's 1/gm of about 1 kOhm), so no
*   signal passes the cascode. dr is the loop's low-impedance, current-mode point; MR is the
*   only other device on it.
*   IINJ injects 1 A of AC (no DC) into k, the loop's high-impedance node, and the loop is
*   run twice: closed (Z_cl = v(k) / 1 A) and opened at dr (Z_open). For one loop through
*   k and dr, Blackman's formula Z_cl = Z_open / (1 + T) gives the return ratio
*   T = Z_open / Z_cl - 1: the signal that comes back to k per unit signal leaving it.
*   Nothing in the block is cut or replaced, so the loading is the receiver's: k keeps
*   MPO's gate, MDC's and MS1's drains and CK, nb_lna keeps the LNA, q keeps MD and MDC.
*   (A series cut inside the block's subcircuit is out of a bench's reach; the bench only
*   adds a source and a capacitor on two of its nets.)
*   Sign convention: T is the loop gain with the loop's one inversion taken out, so it is
*   positive (phase 0) at low frequency for a negative-feedback loop.
*   phase_margin_deg = 180 + phase of T (continuous from the sweep's start) where |T| = 1,
*   the lowest over the crossings if there are several; unity_mhz is that crossing's
*   frequency; loop_gain_db is |T| at the sweep's start (1 kHz).
*   The bench prints no phase margin when T at 1 kHz is not a negative-feedback gain above
*   1 (phase beyond +-45 degrees, or |T| <= 1), or when |T| does not fall below 1 within
*   the sweep (to 20 GHz): then the row has no figure and fails.
* Check of the method (scratch decks, 2026-12-21, the same loads at the four corners):
* Middlebrook's double injection (a series voltage and a shunt current injection, exact at
* a one-wire cut) on a copy of the block cut at one wire at a time (k to MPO's gate, dr to
* MR2's source, q to MDC's gate) gave the same phase margin as this bench within 0.01
* degree and the same unity frequency within 0.1 %, on the block and on the planted fault
* bias_mirror_long. A 1 % step of IREF in a transient (scratch, the same loads) overshoots
* nb_lna by 2.0 to 3.8 % (3.8 % at fast_hot, the lowest margin) once, with no swing back
* past the final value, and the LNA's current does not overshoot.
* Package: the blocks on the macro's pads through the package's bond wires and the macro's
* supply network, as in the receiver; the injection and the opening return to the macro's VSS.
.include spice/lna.spice
.include benches/package.spice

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

RS brd_rfin 0 50
XLNA rfin sq_in nb_lna vddl vss lna
Xsq sq_in iop ion nb_sq vdds vss squarer
VIOP iop 0 0.65
VION ion 0 0.65

* the test current into k, AC only, and the opening at dr (1 aF until the second run)
IINJ vss xbias.k DC 0 AC 1
CNUL xbias.dr vss 1e-18

.control
set num_threads=1
op
echo op: nb_lna $&v(nb_lna) k $&v(xbias.k) q $&v(xbias.q) dr $&v(xbias.dr) idd_lna $&i(vddl)
* closed loop
ac dec 40 1k 20g
let zcl = v(xbias.k)
* opened at dr for AC
alter cnul 1
ac dec 40 1k 20g
let zop = v(xbias.k)
let t = zop / ac1.zcl - 1
let tm = mag(t)
let tp = cph(t) * 180 / pi
let f = real(frequency)
let n = length(tm)
let lowdb = 20 * log10(tm[0])
let ok = 1
if abs(tp[0]) gt 45
  echo no figure: the phase of the loop gain at 1 kHz is $&tp[0] degrees and not that of a negative-feedback loop
  let ok = 0
end
if tm[0] le 1
  echo no figure: the loop gain at 1 kHz is $&lowdb dB and not above unity
  let ok = 0
end
if tm[n - 1] ge 1
  echo no figure: the loop gain is still at or above unity at the end of the sweep
  let ok = 0
end
let pmmin = 1e9
let fu = 0
let ncross = 0
let i = 1
while i lt n
  let a0 = tm[i - 1]
  let a1 = tm[i]
  if (a0 ge 1 and a1 lt 1) or (a0 lt 1 and a1 ge 1)
    let x = log10(a0) / (log10(a0) - log10(a1))
    let fx = f[i - 1] * (f[i] / f[i - 1]) ^ x
    let px = 180 + tp[i - 1] + x * (tp[i] - tp[i - 1])
    let ncross = ncross + 1
    if px lt pmmin
      let pmmin = px
      let fu = fx
    end
  end
  let i = i + 1
end
if ncross eq 0
  echo no figure: the loop gain never crosses unity
  let ok = 0
end
let unity = fu / 1e6
echo loop_gain_db = $&lowdb
echo unity_crossings = $&ncross
if ok eq 1
  echo phase_margin_deg = $&pmmin
  echo unity_mhz = $&unity
end
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata bias_loop.txt tm tp
.endc
.end
