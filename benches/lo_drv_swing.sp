lo_drv gate swing: lo_buf from a 0 dBm LO, the core's gates as the load, swing_ctl holding the swing

.include $ROOT/build/netlist/lo_buf.spice
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/swing_ctl.spice

* LO through 50 ohm a side, 0.6325 V EMF is 0 dBm available
* VB where the whole circuit calibrates to, because the switches' gate capacitance follows it
.param flo=1.21g lo_amp=0.6325 vbias={vdd/2+0.59}
vlop slop 0 sin(0 {lo_amp} {flo} 0 0 0)
vlon slon 0 sin(0 {lo_amp} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

vdd vdd 0 {vdd}

* VB through the DAC's output resistance, 1.29 kohm at ss 85 C at its code 17
* (.ac of bias_dac alone: 1.06 kohm at tt and 0.88 kohm at ff -40 C at code 15),
* with the DAC's own 1.3 pF MIM and the wire estimates of bias_dac and bunsub.sch
vb vbs 0 {vbias}
rvb vbs vb 1.29k
xcd vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
cwvb vb 0 50f

* S through the VCM buffer's output impedance at 2.42 GHz, where the two gate
* phases add at S: 540 ohm and 160 fF at ss 85 C (.ac of if_amp with VBF at S,
* 480 ohm and 150 fF at tt). The S decoupling is inside the drawn core, and
* bunsub.sch adds only a 30 fF wire estimate.
vs ss 0 {vdd/2}
rs ss s 540
cs s 0 160f
cws s 0 30f
xbuf vdd 0 lop lon da db lia lib lia lib lo_buf
xdut vdd 0 da db vb glo glob ia ib ia ib nb lo_drv
xctl vdd 0 glo glob nb ctli ctli swing_ctl
cwnb nb 0 10f
xcore s s s s s glo glob 0 core

.save v(glo) v(glob)
.control
set num_threads=1
* swing_ctl holds the swing within 0.5 % from about 100 ns on
tran 2p 120n 0 5p
meas tran glo_hi max v(glo) from=110n to=120n
meas tran glo_lo min v(glo) from=110n to=120n
meas tran glob_hi max v(glob) from=110n to=120n
meas tran glob_lo min v(glob) from=110n to=120n
let pp_a = glo_hi - glo_lo
let pp_b = glob_hi - glob_lo
echo "gate_pp_v = $&pp_a"
echo "gate_pp_v = $&pp_b"
.endc
.end
