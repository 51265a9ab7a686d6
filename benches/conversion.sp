bunsub conversion: calibration from reset, then multi-tone, -40 dBm and -15 dBm windows
.include $ROOT/build/netlist/bunsub_top.spice

* timing (s); reset is released after 175 ns of LO and clock, as in the calibration bench
.param rst_rise=175n
* The multi-tone window is one 10 MHz period; each single-tone window holds one
* 20 MHz period after 20 ns of settling.
.param ta=510n tb=610n tc=680n tend=750n
.param flo=1.21g f2lo=2.42g lo_amp=0.6325

* RF: 100 ohm differential source, tones at 2.42 GHz + f_IF
* -40 dBm available is 8.944 mV differential EMF per tone, -15 dBm is 159.0 mV
.param small=4.472m large=79.52m
* Tones on a 10 MHz grid, chosen so that no second-order product lands on a tone
.func mtone(t) sin(2*pi*(f2lo+10e6)*t) + sin(2*pi*(f2lo+30e6)*t+0.7) + sin(2*pi*(f2lo+80e6)*t+1.9)
+ + sin(2*pi*(f2lo+100e6)*t+3.1) + sin(2*pi*(f2lo+140e6)*t+4.4) + sin(2*pi*(f2lo+230e6)*t+5.6)
+ + sin(2*pi*(f2lo+400e6)*t+0.3) + sin(2*pi*(f2lo+520e6)*t+2.5)
.func stone(t) sin(2*pi*(f2lo+20e6)*t)
.func rf(t) t < tb ? small*mtone(t) : (t < tc ? small*stone(t) : large*stone(t))
brfp srfp 0 v = rf(time)
brfn srfn 0 v = -rf(time)
rsp srfp rfp 50
rsn srfn rfn 50

.include $ROOT/benches/drive.inc

* supply and IF load
vdd vdd 0 {vdd}
cifp ifp 0 1p
cifn ifn 0 1p

xdut vdd 0 rfp rfn lop lon ifp ifn clk cmp_en d0 d1 d2 d3 d4 duty_hi bunsub

.save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
.control
set num_threads=1
set wr_singlescale
option klu
tran 20p 750n 0 20p
wrdata conversion.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
.endc
.end
