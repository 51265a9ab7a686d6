bunsub noise: .noise with the switches held in each conduction phase, an estimate
* ngspice has no periodic noise analysis. Each phase holds one switch of each
* pair at the gate level of its conductance peak and the other off; the
* circuit's own noise at the IF is then set against the source noise that the
* mixer converts from both sidebands (see benches/noise.py). The summary count
* of 1 on .noise lists each device's contribution. This run makes no
* integrated-noise plot, so the two phases' spectra are noise1 and noise2.

* Held gate levels: GLO's mean peak and trough after calibration at tt, as the
* calibration bench prints them (gate_peak_glo_v, gate_trough_glo_v).
.param von=1.840 voff=1.285 phase=1 src_ac=1 i_ac=0

vdd vdd 0 {vdd}
vsp ssp 0 dc 0 ac {src_ac}
rsp ssp rfp 50 noisy=0
rsn rfn 0 50 noisy=0
xcacp rfp dp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcacn rfn dn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* switches held
vglo glo 0 {phase > 0 ? von : voff}
vglob glob 0 {phase > 0 ? voff : von}

* logic held, comparator off
vclk clk 0 0
vcmp cmp_en 0 0

xcore dp dn s rx rr glo glob 0 core
xamp vdd 0 dp dn ifp ifn s ifp ifn cmc cmc s if_amp
xsen vdd 0 rx s clk cmp_en duty_hi rr duty_sensor
cifp ifp 0 1p
cifn ifn 0 1p

* differential test current into the RF nodes, for the mixer's IF source impedance
iinp 0 dp dc 0 ac {i_ac}
iinn 0 dn dc 0 ac {-i_ac}

.control
set num_threads=1
set wr_singlescale
set sqrnoise
alterparam phase=1
alterparam src_ac=1
alterparam i_ac=0
reset
noise v(ifp,ifn) vsp lin 1 20meg 20meg 1
setplot noise1
wrdata noise_phasea.txt onoise_spectrum
print all > contrib_phasea.txt
alterparam src_ac=0
alterparam i_ac=0.5
reset
ac lin 1 20meg 20meg
wrdata zin_phasea.txt v(dp) v(dn) v(ifp) v(ifn)
alterparam phase=-1
alterparam src_ac=1
alterparam i_ac=0
reset
noise v(ifp,ifn) vsp lin 1 20meg 20meg 1
setplot noise2
wrdata noise_phaseb.txt onoise_spectrum
print all > contrib_phaseb.txt
alterparam src_ac=0
alterparam i_ac=0.5
reset
ac lin 1 20meg 20meg
wrdata zin_phaseb.txt v(dp) v(dn) v(ifp) v(ifn)
.endc
.end
