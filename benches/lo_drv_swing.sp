lo_drv gate swing: lo_buf from a 0 dBm LO, the core's gates as the load

.include $ROOT/build/netlist/lo_buf.spice
.include $ROOT/build/netlist/core.spice

* LO through 50 ohm a side, 0.6325 V EMF is 0 dBm available
* VB where the whole circuit calibrates to, because the switches' gate capacitance follows it
.param flo=1.21g lo_amp=0.6325 vbias={vdd/2+0.70}
vlop slop 0 sin(0 {lo_amp} {flo} 0 0 0)
vlon slon 0 sin(0 {lo_amp} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

vdd vdd 0 {vdd}
vb vb 0 {vbias}
vs s 0 {vdd/2}
xbuf vdd 0 lop lon da db lia lib lia lib lo_buf
xdut vdd 0 da db vb glo glob ia ib ia ib lo_drv
xcore s s s s s glo glob 0 core

.save v(glo) v(glob)
.control
set num_threads=1
tran 2p 40n 0 5p
meas tran glo_hi max v(glo) from=30n to=40n
meas tran glo_lo min v(glo) from=30n to=40n
meas tran glob_hi max v(glob) from=30n to=40n
meas tran glob_lo min v(glob) from=30n to=40n
let pp_a = glo_hi - glo_lo
let pp_b = glob_hi - glob_lo
echo "gate_pp_v = $&pp_a"
echo "gate_pp_v = $&pp_b"
.endc
.end
