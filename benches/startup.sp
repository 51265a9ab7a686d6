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

.save v(vdd) v(xdut.lia) v(xdut.lib) v(xdut.xbuf.x1a) v(xdut.xbuf.x1b) v(xdut.vb) v(xdut.s) v(ifp) v(ifn) v(xdut.glo) v(xdut.glob)
+ v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(xdut.ia) v(xdut.ib) v(xdut.xdrv.xa) v(xdut.xdrv.xb) v(xdut.xdac.t0)
.control
set num_threads=1
set wr_singlescale
option klu
tran 20p $&tend 0 20p uic
wrdata startup.txt v(vdd) v(xdut.lia) v(xdut.lib) v(xdut.xbuf.x1a) v(xdut.xbuf.x1b) v(xdut.vb) v(xdut.s) v(ifp) v(ifn) v(xdut.glo) v(xdut.glob)
+ v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(xdut.ia) v(xdut.ib) v(xdut.xdrv.xa) v(xdut.xdrv.xb) v(xdut.xdac.t0)
.endc
.end
