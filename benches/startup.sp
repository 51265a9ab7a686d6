bunsub startup: supply ramp with the LO running, then calibration at the least reset time
.include $ROOT/build/netlist/bunsub_top.spice

* supply ramps 0 to vdd in 20 ns from t_ramp; reset released 500 ns after 90 % at a falling clock edge
* The run ends 335 ns after reset release, long enough for the calibration, so
* that moving rst_rise (signoff sim --at) moves the end with it.
.param t_ramp=5n rst_rise=525n tend={rst_rise+335n}
.csparam tend={tend}
.param flo=1.21g lo_amp=0.6325
.include $ROOT/benches/drive.inc

vdd vdd 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vdd})
rsp rfp 0 50
rsn rfn 0 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd 0 rfp rfn lop lon ifp ifn clk cmp_en d0 d1 d2 d3 d4 duty_hi bunsub

* Every node is saved: the gate stress check reads the terminals of every
* MOSFET in the netlist that signoff supplies, whose names are not known here.
.save all
.control
set num_threads=1
set filetype=binary
option klu
tran 20p $&tend 0 20p uic
write startup.raw
.endc
.end
