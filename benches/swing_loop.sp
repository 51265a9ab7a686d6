bunsub swing loop: gate swing from the LO's start, the LO stepped by 3 dB, the drive stepped at the loop break
* lo_buf, lo_drv, swing_ctl and core as joined in bunsub.sch

* Events fall on whole LO periods after 218 (180 ns) of start: the LO steps 121 periods
* (100 ns) apart, the drive steps 182 (150 ns) apart, since the loop's tail at ss 85 C
* still moves 100 ns after a drive step.
.param flo=1.21g lo_amp=0.6325
.param n_up=218 n_down=339 n_ctl_up=460 n_ctl_down=642 n_end=824
.param t_up={n_up/flo} t_down={n_down/flo} t_ctl_up={n_ctl_up/flo} t_ctl_down={n_ctl_down/flo}
* the run ends half a period late, because ngspice rounds its stop time to six digits
.param t_stop={(n_end+0.5)/flo}
.csparam t_stop={t_stop}
* +3 dB of available power is 1.4125 times the EMF
.param lo_up={lo_amp*(pwr(10, 0.15)-1)}
* lo_buf limits, so the LO step barely reaches the gates. The loop's own step
* response is taken from a step of the drive at the CTLO to CTLI break instead,
* 60 mV of CTLI, which moves the swing by 8 to 12 % before the loop takes it back.
.param ctl_step=60m

* LO through 50 ohm a side, 0.6325 V EMF is 0 dBm available. The step sources
* start at whole LO periods, so the sum stays one continuous sine.
vlop slop 0 sin(0 {lo_amp} {flo} 0 0 0)
vlopu slopu slop sin(0 {lo_up} {flo} {t_up} 0 0)
vlopd slopd slopu sin(0 {-lo_up} {flo} {t_down} 0 0)
rlop slopd lop 50
vlon slon 0 sin(0 {lo_amp} {flo} 0 0 180)
vlonu slonu slon sin(0 {lo_up} {flo} {t_up} 0 180)
vlond slond slonu sin(0 {-lo_up} {flo} {t_down} 0 180)
rlon slond lon 50

vdd vdd 0 {vdd}

* bias_dac held at code 16
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* S through the VCM buffer's output impedance at 2LO, 540 ohm and 160 fF at ss 85 C
vs ss 0 {vdd/2}
rs ss s 540
cs s 0 160f

xbuf vdd 0 lop lon da db lia lib lia lib lo_buf
xdrv vdd 0 da db vb glo glob ia ib ia ib nb lo_drv
xctl vdd 0 glo glob nb ctlo ctli swing_ctl
* the core's channels at S, as in the gate swing bench: only its gates load the drive
xcore s s s s s glo glob 0 core
xdac vdd 0 d0 d1 d2 d3 d4 vb s bias_dac

* CTLO to CTLI as in bunsub.sch, with a step of the drive once the loop has settled
vctl ctli ctlo pwl(0 0 {t_ctl_up} 0 {t_ctl_up+100p} {ctl_step} {t_ctl_down} {ctl_step} {t_ctl_down+100p} 0)

* wire estimates of bunsub.sch
cw1 vb 0 20f
cw2 s 0 30f
cw4 da 0 20f
cw5 db 0 20f
cw10 nb 0 10f

.save v(glo) v(glob) v(ctlo) v(ctli)
.control
set num_threads=1
set wr_singlescale
option klu
tran 20p $&t_stop 0 20p
rusage all
wrdata swing_loop.txt v(glo) v(glob) v(ctlo) v(ctli)
.endc
.end
