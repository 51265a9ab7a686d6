bunsub stability: Middlebrook loop gains at the loop-break ports
* The leaves are wired as in bunsub.sch, but each join of a loop break is a
* probe: a series source from the loop input to the driven node and a current
* source into the driven node. Each pair of runs injects voltage, then current.
* The gate swing loop has no operating point with the LO quiet, so its break is
* left open and CTLI is held by a source (the swing loop bench runs that loop).

.param flo=1.21g
.param a_vp=0 a_ip=0 a_vn=0 a_in=0 a_vc=0 a_ic=0 a_vs=0 a_is=0 a_va=0 a_ia=0 a_vb=0 a_ib=0
.param a_vda=0 a_ida=0 a_vdb=0 a_idb=0

vdd vdd 0 {vdd}

* CTLI held where the running swing loop leaves it, as VDD - CTLI, the source to
* gate voltage of the pfet that feeds NB. The swing loop bench (ctl_drop_v, mean
* over the 40 LO periods before its first step, core and lo_drv extracted) settles
* it at 1.246 V at ff 85 C, 1.288 V at ss 85 C, 1.339 V at tt, 1.393 V at ff -40 C
* and 1.449 V at ss -40 C. The last stages run at both ends of that range, rounded
* outward.
.param ctl_weak=1.20 ctl_strong=1.50 ctl_end=0
vctl vdd ctli dc {ctl_weak + ctl_end*(ctl_strong - ctl_weak)}

* LO and RF sources quiet, through their source resistance
rlop lop 0 50
rlon lon 0 50
rsp rfp 0 50
rsn rfn 0 50

* logic held: code 10000, comparator off, clock low
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vcmp cmp_en 0 0
vclk clk 0 0

* top-level wiring of bunsub.sch, with probes at the breaks
xcacp rfp dp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcacn rfn dn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xbuf vdd 0 lop lon da db lia lib lba lbb lo_buf
xdrv vdd 0 da db vb glo glob ia ib fa fb nb lo_drv
xctl vdd 0 glo glob nb ctlo ctli swing_ctl
xcore dp dn s rx rr glo glob 0 core
xamp vdd 0 dp dn ifp ifn s fbp fbn cma cmb vbf if_amp
xdac vdd 0 d0 d1 d2 d3 d4 vb s bias_dac
xsen vdd 0 rx s clk cmp_en duty_hi rr duty_sensor
cifp ifp 0 1p
cifn ifn 0 1p

* wire estimates of bunsub.sch; at a loop break they sit on the driven node
cw1 vb 0 20f
cw2 s 0 30f
cw3 rx 0 20f
cw4 da 0 20f
cw5 db 0 20f
cw6 ifp 0 20f
cw7 ifn 0 20f
cw8 rfp 0 30f
cw9 rfn 0 30f
cw10 nb 0 10f

* differential and common feedback through R_F: driven node is the output
vprp fbp ifp dc 0 ac {a_vp}
iprp 0 ifp dc 0 ac {a_ip}
vprn fbn ifn dc 0 ac {a_vn}
iprn 0 ifn dc 0 ac {a_in}
* CMFB: CMA drives CMB
vprc cmb cma dc 0 ac {a_vc}
iprc 0 cma dc 0 ac {a_ic}
* VCM buffer: S drives VBF
vprs vbf s dc 0 ac {a_vs}
iprs 0 s dc 0 ac {a_is}
* LO input stages: the R_fb end drives the inverter input
vpra lia lba dc 0 ac {a_va}
ipra 0 lba dc 0 ac {a_ia}
vprb lib lbb dc 0 ac {a_vb}
iprb 0 lbb dc 0 ac {a_ib}
* LO last stages: the feedback resistor's end drives the inverter input
vprda ia fa dc 0 ac {a_vda}
iprda 0 fa dc 0 ac {a_ida}
vprdb ib fb dc 0 ac {a_vdb}
iprdb 0 fb dc 0 ac {a_idb}

.control
set num_threads=1
set wr_singlescale
* amplifier, differential
alterparam a_vp=0.5
alterparam a_vn=-0.5
reset
ac dec 20 1k 20g
wrdata amp_dm_v.txt v(fbp) v(fbn) v(ifp) v(ifn) i(vprp) i(vprn)
alterparam a_vp=0
alterparam a_vn=0
alterparam a_ip=0.5
alterparam a_in=-0.5
reset
ac dec 20 1k 20g
wrdata amp_dm_i.txt v(fbp) v(fbn) v(ifp) v(ifn) i(vprp) i(vprn)
* amplifier, common mode through R_F
alterparam a_ip=0
alterparam a_in=0
alterparam a_vp=0.5
alterparam a_vn=0.5
reset
ac dec 20 1k 20g
wrdata amp_cm_v.txt v(fbp) v(fbn) v(ifp) v(ifn) i(vprp) i(vprn)
alterparam a_vp=0
alterparam a_vn=0
alterparam a_ip=0.5
alterparam a_in=0.5
reset
ac dec 20 1k 20g
wrdata amp_cm_i.txt v(fbp) v(fbn) v(ifp) v(ifn) i(vprp) i(vprn)
* CMFB
alterparam a_ip=0
alterparam a_in=0
alterparam a_vc=1
reset
ac dec 20 1k 20g
wrdata cmfb_v.txt v(cmb) v(cma) i(vprc)
alterparam a_vc=0
alterparam a_ic=1
reset
ac dec 20 1k 20g
wrdata cmfb_i.txt v(cmb) v(cma) i(vprc)
* VCM buffer
alterparam a_ic=0
alterparam a_vs=1
reset
ac dec 20 1k 20g
wrdata vcm_v.txt v(vbf) v(s) i(vprs)
alterparam a_vs=0
alterparam a_is=1
reset
ac dec 20 1k 20g
wrdata vcm_i.txt v(vbf) v(s) i(vprs)
* LO input stages, differential then common
alterparam a_is=0
alterparam a_va=0.5
alterparam a_vb=-0.5
reset
ac dec 20 1k 20g
wrdata lo_dm_v.txt v(lia) v(lib) v(lba) v(lbb) i(vpra) i(vprb)
alterparam a_va=0
alterparam a_vb=0
alterparam a_ia=0.5
alterparam a_ib=-0.5
reset
ac dec 20 1k 20g
wrdata lo_dm_i.txt v(lia) v(lib) v(lba) v(lbb) i(vpra) i(vprb)
alterparam a_ia=0
alterparam a_ib=0
alterparam a_va=0.5
alterparam a_vb=0.5
reset
ac dec 20 1k 20g
wrdata lo_cm_v.txt v(lia) v(lib) v(lba) v(lbb) i(vpra) i(vprb)
alterparam a_va=0
alterparam a_vb=0
alterparam a_ia=0.5
alterparam a_ib=0.5
reset
ac dec 20 1k 20g
wrdata lo_cm_i.txt v(lia) v(lib) v(lba) v(lbb) i(vpra) i(vprb)
* LO last stages, differential then common, at the weak end of CTLI
alterparam a_ia=0
alterparam a_ib=0
alterparam a_vda=0.5
alterparam a_vdb=-0.5
reset
ac dec 20 1k 20g
wrdata drv_weak_dm_v.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
alterparam a_vda=0
alterparam a_vdb=0
alterparam a_ida=0.5
alterparam a_idb=-0.5
reset
ac dec 20 1k 20g
wrdata drv_weak_dm_i.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
alterparam a_ida=0
alterparam a_idb=0
alterparam a_vda=0.5
alterparam a_vdb=0.5
reset
ac dec 20 1k 20g
wrdata drv_weak_cm_v.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
alterparam a_vda=0
alterparam a_vdb=0
alterparam a_ida=0.5
alterparam a_idb=0.5
reset
ac dec 20 1k 20g
wrdata drv_weak_cm_i.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
* the same at the strong end
alterparam a_ida=0
alterparam a_idb=0
alterparam ctl_end=1
alterparam a_vda=0.5
alterparam a_vdb=-0.5
reset
ac dec 20 1k 20g
wrdata drv_strong_dm_v.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
alterparam a_vda=0
alterparam a_vdb=0
alterparam a_ida=0.5
alterparam a_idb=-0.5
reset
ac dec 20 1k 20g
wrdata drv_strong_dm_i.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
alterparam a_ida=0
alterparam a_idb=0
alterparam a_vda=0.5
alterparam a_vdb=0.5
reset
ac dec 20 1k 20g
wrdata drv_strong_cm_v.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
alterparam a_vda=0
alterparam a_vdb=0
alterparam a_ida=0.5
alterparam a_idb=0.5
reset
ac dec 20 1k 20g
wrdata drv_strong_cm_i.txt v(ia) v(ib) v(fa) v(fb) i(vprda) i(vprdb)
.endc
.end
