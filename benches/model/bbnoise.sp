AUTIR model block run: one window's device noise on C_int, and the comparator's offset
* The model bench's own copy of the bbnoise bench (benches/bbnoise.sp), circuit and
* analyses unchanged: squarer (extracted), integrator, trim DAC (code 32, CAL high) and
* comparator with ideal bias currents, sq_in at AC ground. It gives sigma_n_fc, one
* window's noise as charge on C_int at the latch from the squarer, the integrator's devices,
* the auto-zero's hold, the trim DAC and the comparator's preamp (the derivation is in
* benches/bbnoise.sp). Added here: cmp_os_uv, the comparator preamp's input-referred offset
* at the auto-zero operating point (vip = vin through the dump): op - om over its gain.
* Run by model/bench.py, which puts the corner's header and the listed cells in place of
* the tokens below.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options sparse
Vdd vdd 0 {vdd}
Isq vdd nb_sq 50u
Iint vdd nb_int 20u
Idac vdd nb_dac 10u
Icmp vdd nb_cmp 20u
Vin sq_in 0 dc 0.9 ac 1
Vgate gate 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 20n)
* dump high at the start (vip/vin at vcm, no floating node in the operating points), off at 0.5 ns
Vdump dump 0 PULSE({vdd} 0 0.5n 50p 50p 10n 20n)
Vclk clk 0 {vdd}
Vcal cal 0 {vdd}
Vvth vth 0 0
Vt5 t5 0 {vdd}
Vt0 tlo 0 0
Vhalf vhalf 0 {vdd / 2}
Xsq sq_in iop ion nb_sq vdd 0 squarer
Xint iop ion vip vin gate dump nb_int vdd 0 integrator
Xdac tlo tlo tlo tlo tlo t5 cal gate iop ion nb_dac vdd 0 trim_dac
Xcmp vip vin vth cal clk dump cmp nb_cmp vdd 0 comparator
* the window state's holds: ideal sources through resistors of 1 Tohm, altered to 1 ohm
Vhgp hgp 0 0
Vhgn hgn 0 0
Rhgp xint.gap hgp 1e12
Rhgn xint.gan hgn 1e12
Vhxp hxp 0 0
Vhxn hxn 0 0
Rhxp xint.xp pxp 1e12
Rhxn xint.xn pxn 1e12
Vpxp pxp hxp 0
Vpxn pxn hxn 0
Hd hd 0 CCVS Vpxp 1
Hn hn 0 CCVS Vpxn 1
Ed dd 0 hd hn 1
Rld dd 0 1G
* AC probes: differential current at iop/ion, differential voltage at vip/vin
Iacp iop 0 dc 0 ac 0
Iacn 0 ion dc 0 ac 0
Eid vdiff 0 vip vin 1
Rid vdiff 0 1G
Eod odiff 0 xcmp.op xcmp.om 1
Rod odiff 0 1G
* the reference charge: 10 fC in 20 ps onto vip (out of vin), at 3.0 ns
Vrf rf 0 PWL(0 0 2.995n 0 3.005n 1 3.015n 1 3.025n 0)
Brp 0 vip I = 10f / 20p * v(rf) / 2
Brn vin 0 I = 10f / 20p * v(rf) / 2
Vch ch 0 dc 0 ac 0
XChdum ch 0 cap_cmim w=25.8u l=25.8u
Btk tk 0 V = temper + 273.15

.control
set num_threads=1
* 1. the integration switch's window
tran 5p 4n 0 5p
meas tran t_on when v(xint.phi) = v(vhalf) rise=1
meas tran t_off when v(xint.phi) = v(vhalf) fall=1
let tw = t_off - t_on
set tws = "$&tw"
meas tran vr0 find v(vdiff) at=2.9n
meas tran vr1 find v(vdiff) at=3.5n
let c_int = 10f / abs(vr1 - vr0)
set cints = "$&c_int"
* the corner's hold capacitor (the integrator's CHA, 25.8 x 25.8 um)
alter Vch acmag = 1
ac lin 1 1e8 1e8
let c_hold = abs(imag(i(Vch))) / (2 * pi * 1e8)
set choldf = "$&c_hold"
alter Vch acmag = 0
* 2. auto-zero state (dump high: vip/vin at vcm)
alter Vgate dc = 0
op
let vv = v(vdd)
set vdds = "$&vv"
let cmp_os_v = v(odiff)
set cmposs = "$&cmp_os_v"
let gm_ma = @n.xint.xmap.nsg13_lv_nmos[gm]
set gms = "$&gm_ma"
let v1 = v(xint.gap)
set gaps = "$&v1"
let v1 = v(xint.gan)
set gans = "$&v1"
let v1 = v(xint.xp)
set xps = "$&v1"
let v1 = v(xint.xn)
set xns = "$&v1"
* the hold capacitor's kT/C, at the corner's temperature (the B source reads it)
let held_v = sqrt(1.380649e-23 * v(tk) / $choldf)
set helds = "$&held_v"
* 3. window state: MA's gates and xp/xn held at their auto-zero values
alter Vgate dc = $vdds
alter Vdump dc = 0
alter Vhgp dc = $gaps
alter Vhgn dc = $gans
alter Vhxp dc = $xps
alter Vhxn dc = $xns
alter Rhgp = 1
alter Rhgn = 1
alter Rhxp = 1
alter Rhxn = 1
op
noise v(dd) Vin dec 20 1e6 1e10
setplot previous
let white_a2hz = onoise_spectrum[50]^2
let freq_hz = frequency[50]
set whites = "$&white_a2hz"
set freqs = "$&freq_hz"
* transfer from iop/ion to the xp/xn probes, at 300 MHz
alter Iacp acmag = 0.5
alter Iacn acmag = 0.5
ac lin 1 3e8 3e8
let tr = abs(i(Vpxp) - i(Vpxn))
set trs = "$&tr"
alter Iacp acmag = 0
alter Iacn acmag = 0
* admittance of xp/xn: differential AC on their holds, at 100 MHz
alter Vhxp acmag = 0.5
alter Vhxn acmag = -0.5
ac lin 1 1e8 1e8
let y = -(i(Vhxp) - i(Vhxn))
let c_x = imag(y) / (2 * pi * 1e8)
let g_x = real(y)
set cxs = "$&c_x"
set gxs = "$&g_x"
* 4. comparator preamp gain (op - om over vip - vin), then its own noise at op - om
ac lin 1 1e6 1e6
let gain = abs(v(odiff) / v(vdiff))
set gains = "$&gain"
alter Vhxp acmag = 0
alter Vhxn acmag = 0
noise v(odiff) Vin dec 20 1e6 1e11
let cmp_out = onoise_total
set cmpouts = "$&cmp_out"
* figures
let t_w_ns = $tws * 1e9
let c_int_ff = $cints * 1e15
let c_x_ff = $cxs * 1e15
let r_x_kohm = 1 / $gxs / 1e3
let tau = $cxs / $gxs
let decay = tau / $tws * (1 - exp(-$tws / tau))
let kept_x = $cints / $cxs * decay
let tr = $trs
let gm_ma_ms = $gms * 1e3
let held_uv = $helds * 1e6
let c_hold_pf = $choldf * 1e12
let cmp_uv = $cmpouts / $gains * 1e6
let cmp_os_uv = $cmposs / $gains * 1e6
let white_a2hz = $whites
let sig_white_fc = kept_x * sqrt(white_a2hz * $tws / 2) * 1e15
let sig_held_fc = kept_x * sqrt(2) * $gms * $helds * $tws * 1e15
let sig_cmp_fc = cmp_uv * 1e-6 * $cints * 1e15
let sigma_n_fc = sqrt(sig_white_fc^2 + sig_held_fc^2 + sig_cmp_fc^2)
let inj_white_ua = sqrt(white_a2hz / tr^2 / 4 / 250p) * 1e6
let inj_samp_ua = sqrt(sig_held_fc^2 + sig_cmp_fc^2) * 1e-15 / (kept_x * tr * $tws * sqrt(2)) * 1e6
print t_w_ns c_int_ff c_hold_pf c_x_ff r_x_kohm kept_x tr gm_ma_ms held_uv cmp_uv cmp_os_uv
print white_a2hz sig_white_fc sig_held_fc sig_cmp_fc sigma_n_fc inj_white_ua inj_samp_ua
.endc
.end
