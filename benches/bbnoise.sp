AUTIR bbnoise: baseband .noise of squarer, integrator loads and trim DAC (design review R1)
* ngspice transients carry no device noise, so the receiving benches inject seeded noise
* currents at the integrator's inputs; this bench sizes them and gives sigma_n, one
* window's noise charge (before the integrator's charge sharing, which acts on signal and
* noise alike).
* 1. Operating point in the auto-zero state (gate low): iop/ion sit at the loads' diode
*    voltage vx.
* 2. Window noise: dump high ties vip/vin to iop/ion, and ideal sources hold them at vx,
*    so each load's gate (through its auto-zero gate) and drain are held, as they are
*    during the window; the short-circuit differential current iop - ion is read through
*    noiseless CCVS. Its density at 300 MHz (flat from 100 MHz to 1 GHz, the window's band)
*    is white_a2hz; one window integrates sigma^2 = S T / 2 with T = 1 ns.
* 3. Sampled noise: in the auto-zero state the load gate's integrated noise voltage, held
*    when the window opens, times the load's transconductance (from a 1 mV step of vx)
*    is a current constant over the window: samp_a per side. (The load's gm is the current
*    step through the probe over the step it makes at iop, with its gate tied to iop.)
* sigma_n_fc combines both (the comparator's noise is not included here). sat_min_mv: see R4
* below.
.options sparse
Vdd vdd 0 {vdd}
Isq vdd nb_sq 50u
Idac vdd nb_dac 10u
Vin sq_in 0 0 ac 1
Vgate gate 0 0
Vdump dump 0 0
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vcal cal 0 {vdd}
Xsq sq_in iop ion nb_sq vdd 0 squarer
Xint iop ion vipx vinx gate dump vdd 0 integrator
Xdac t0 t0 t0 t0 t0 t5 cal gate iop ion nb_dac vdd 0 trim_dac
Vpp vipx vcm 0
Vpn vinx vcm 0
Vcm vcm 0 0.57
Hd hd 0 CCVS Vpp 1
Hn hn 0 CCVS Vpn 1
Ed dd 0 hd hn 1
Rld dd 0 1G
.control
* 3a: gate noise of the diode-connected load, auto-zero state
op
* saturation margin (design review R4): the smallest |Vds| - |Vdsat| of the squarer's devices
* and the loads at this operating point (static; the window's signal swing is not included)
let sat_min_mv = 1e9
let m = (abs(@n.xsq.xm1.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm1.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xsq.xm2.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm2.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xsq.xm3.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm3.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xsq.xm4.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm4.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xsq.xm5.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm5.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xsq.xm6.nsg13_lv_nmos[vds]) - abs(@n.xsq.xm6.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xsq.xmt.nsg13_lv_nmos[vds]) - abs(@n.xsq.xmt.nsg13_lv_nmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xint.xmlp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmlp.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
let m = (abs(@n.xint.xmln.nsg13_lv_pmos[vds]) - abs(@n.xint.xmln.nsg13_lv_pmos[vdss])) * 1e3
if m < sat_min_mv
  let sat_min_mv = m
end
set sats = "$&sat_min_mv"
let vx = v(iop)
set vxs = "$&vx"
let vddv = v(vdd)
set vdds = "$&vddv"
noise v(xint.gp) Vin dec 20 1e3 1e11
let vgp = onoise_total
set vgps = "$&vgp"
* 2: window state
alter Vcm dc = $vxs
alter Vdump dc = $vdds
op
let i0 = i(Vpp)
set i0s = "$&i0"
let x0 = v(iop)
set x0s = "$&x0"
let vx1 = $vxs + 1e-3
alter Vcm dc = vx1
op
let gm_load = abs((i(Vpp) - $i0s) / (v(iop) - $x0s))
set gms = "$&gm_load"
alter Vcm dc = $vxs
noise v(dd) Vin dec 20 1e6 1e10
setplot previous
let white_a2hz = onoise_spectrum[50]^2
let freq_hz = frequency[50]
let gm_load_ms = $gms * 1e3
let samp_a = $gms * $vgps
let sig_white_fc = sqrt(white_a2hz * 1e-9 / 2) * 1e15
let sig_samp_fc = sqrt(2) * samp_a * 1e-9 * 1e15
let sigma_n_fc = sqrt(sig_white_fc^2 + sig_samp_fc^2)
* the rx, wake and mc benches inject, at each of iop and ion, trrandom gaussian currents:
* white: one value per 100 ps, sigma = sqrt((white_a2hz / 2) / (2 * 100 ps));
* sampled: one value per 10 ns, sigma = samp_a
let inj_white_ua = sqrt(white_a2hz / 2 / 2e-10) * 1e6
let inj_samp_ua = samp_a * 1e6
let vgp_rms_uv = $vgps * 1e6
print freq_hz
print vgp_rms_uv
print gm_load_ms
print sig_white_fc
print sig_samp_fc
print sigma_n_fc
print inj_white_ua
print inj_samp_ua
let sat_min_mv = $sats
print sat_min_mv
.endc
.end
