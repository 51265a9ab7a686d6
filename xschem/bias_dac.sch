v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VB is the string tap T[code], with code D4..D0. A code bit at 0 picks the lower branch of its level.} -1560 -940 0 0 0.4 0.4 {}
T {input inverter} -1190 -340 0 0 0.25 0.25 {}
T {true-phase driver} -850 -340 0 0 0.25 0.25 {}
T {wire est.} -965 -260 0 0 0.2 0.2 {}
T {wire est.} -705 -260 0 0 0.2 0.2 {}
T {sets string current, short enough to keep
the step under 1.2 % of duty a code} -330 -720 0 0 0.25 0.25 {}
T {one LSB, three in parallel for 1 k source} -330 -520 0 0 0.25 0.25 {}
T {gate on T[24] sets the string foot
24 steps below V_GS: codes 3 or more at
ss -40 C with the larger gate swing;
body at S as the switches} -395 -300 0 0 0.2 0.2 {}
T {wire est.} -165 -260 0 0 0.2 0.2 {}
T {pfets only: every tap sits 1.44 V or more, where an nfet gated from VDD stays off} 60 -880 0 0 0.25 0.25 {}
T {pass upper or
lower tap} 140 -330 0 0 0.2 0.2 {}
T {pass upper or lower
branch, wider
toward VB} 460 -330 0 0 0.2 0.2 {}
T {pass upper or lower
branch, wider
toward VB} 780 -330 0 0 0.2 0.2 {}
T {pass upper or lower
branch, wider
toward VB} 1100 -330 0 0 0.2 0.2 {}
T {pass upper or lower
branch, wider
toward VB} 1420 -330 0 0 0.2 0.2 {}
T {VB decoupling,
about 1.3 pF} 1735 -430 0 0 0.2 0.2 {}
T {wire est.} 1875 -430 0 0 0.2 0.2 {}
N -1560 -650 -1390 -650 {}
N -1560 -620 -1390 -620 {}
N -1560 -590 -1390 -590 {}
N -1560 -560 -1390 -560 {}
N -1560 -530 -1390 -530 {}
N -1380 -640 -1380 -490 {bus=true}
N -1380 -490 -1280 -490 {bus=true}
N -1280 -580 -1260 -580 {bus=true}
N -1280 -580 -1280 -490 {bus=true}
N -1280 -490 -1280 -400 {bus=true}
N -1280 -400 -1260 -400 {bus=true}
N -1220 -550 -1220 -490 {bus=true}
N -1220 -490 -1220 -430 {bus=true}
N -1220 -580 -1200 -580 {}
N -1200 -630 -1200 -580 {}
N -1220 -630 -1200 -630 {}
N -1220 -630 -1220 -610 {}
N -1220 -820 -1220 -630 {}
N -1220 -400 -1200 -400 {}
N -1200 -400 -1200 -350 {}
N -1220 -350 -1200 -350 {}
N -1220 -370 -1220 -350 {}
N -1220 -350 -1220 -160 {}
N -940 -580 -920 -580 {bus=true}
N -940 -580 -940 -490 {bus=true}
N -940 -490 -940 -400 {bus=true}
N -940 -400 -920 -400 {bus=true}
N -880 -550 -880 -490 {bus=true}
N -880 -490 -880 -430 {bus=true}
N -880 -580 -860 -580 {}
N -860 -630 -860 -580 {}
N -880 -630 -860 -630 {}
N -880 -630 -880 -610 {}
N -880 -820 -880 -630 {}
N -880 -400 -860 -400 {}
N -860 -400 -860 -350 {}
N -880 -350 -860 -350 {}
N -880 -370 -880 -350 {}
N -880 -350 -880 -160 {}
N -1220 -490 -980 -490 {bus=true}
N -980 -490 -940 -490 {bus=true}
N -880 -490 -720 -490 {bus=true}
N -720 -490 -660 -490 {bus=true}
N -980 -480 -980 -330 {}
N -980 -270 -980 -160 {}
N -720 -480 -720 -330 {}
N -720 -270 -720 -160 {}
N -430 -820 -430 -730 {}
N -430 -670 -430 -630 {}
N -440 -620 -440 -590 {bus=true}
N -440 -590 -440 -550 {bus=true}
N -440 -590 -400 -590 {bus=true}
N -440 -490 -440 -480 {bus=true}
N -440 -480 -440 -460 {bus=true}
N -440 -460 -440 -445 {bus=true}
N -440 -445 -440 -420 {bus=true}
N -440 -460 -380 -460 {bus=true}
N -520 -700 -450 -700 {}
N -520 -700 -520 -520 {}
N -520 -520 -520 -160 {}
N -520 -520 -460 -520 {}
N -430 -410 -430 -370 {}
N -490 -340 -470 -340 {}
N -450 -470 -490 -470 {}
N -490 -470 -490 -340 {}
N -430 -340 -410 -340 {}
N -410 -340 -410 -290 {}
N -430 -290 -410 -290 {}
N -430 -310 -430 -290 {}
N -430 -290 -430 -250 {}
N -430 -435 -180 -435 {}
N -180 -435 -180 -330 {}
N -180 -270 -180 -160 {}
N 220 -720 220 -690 {bus=true}
N 140 -720 220 -720 {bus=true}
N 220 -430 220 -400 {bus=true}
N 140 -400 220 -400 {bus=true}
N 140 -660 180 -660 {}
N 140 -460 180 -460 {}
N 220 -660 320 -660 {}
N 320 -820 320 -660 {}
N 220 -460 320 -460 {}
N 320 -460 320 -360 {}
N 220 -630 220 -560 {bus=true}
N 220 -560 220 -490 {bus=true}
N 220 -560 260 -560 {bus=true}
N 540 -720 540 -690 {bus=true}
N 460 -720 540 -720 {bus=true}
N 540 -430 540 -400 {bus=true}
N 460 -400 540 -400 {bus=true}
N 460 -660 500 -660 {}
N 460 -460 500 -460 {}
N 540 -660 640 -660 {}
N 640 -820 640 -660 {}
N 540 -460 640 -460 {}
N 640 -460 640 -360 {}
N 540 -630 540 -560 {bus=true}
N 540 -560 540 -490 {bus=true}
N 540 -560 580 -560 {bus=true}
N 860 -720 860 -690 {bus=true}
N 780 -720 860 -720 {bus=true}
N 860 -430 860 -400 {bus=true}
N 780 -400 860 -400 {bus=true}
N 780 -660 820 -660 {}
N 780 -460 820 -460 {}
N 860 -660 960 -660 {}
N 960 -820 960 -660 {}
N 860 -460 960 -460 {}
N 960 -460 960 -360 {}
N 860 -630 860 -560 {bus=true}
N 860 -560 860 -490 {bus=true}
N 860 -560 900 -560 {bus=true}
N 1180 -720 1180 -690 {bus=true}
N 1100 -720 1180 -720 {bus=true}
N 1180 -430 1180 -400 {bus=true}
N 1100 -400 1180 -400 {bus=true}
N 1100 -660 1140 -660 {}
N 1100 -460 1140 -460 {}
N 1180 -660 1280 -660 {}
N 1280 -820 1280 -660 {}
N 1180 -460 1280 -460 {}
N 1280 -460 1280 -360 {}
N 1180 -630 1180 -560 {bus=true}
N 1180 -560 1180 -490 {bus=true}
N 1180 -560 1220 -560 {bus=true}
N 1500 -720 1500 -690 {}
N 1420 -720 1500 -720 {}
N 1500 -430 1500 -400 {}
N 1420 -400 1500 -400 {}
N 1420 -660 1460 -660 {}
N 1420 -460 1460 -460 {}
N 1500 -660 1600 -660 {}
N 1600 -820 1600 -660 {}
N 1500 -460 1600 -460 {}
N 1600 -460 1600 -360 {}
N 1500 -630 1500 -560 {}
N 1500 -560 1500 -490 {}
N 0 -820 0 -360 {}
N 0 -360 320 -360 {}
N 320 -360 640 -360 {}
N 640 -360 960 -360 {}
N 960 -360 1280 -360 {}
N 1280 -360 1600 -360 {}
N 1500 -560 1720 -560 {}
N 1720 -560 1860 -560 {}
N 1860 -560 1980 -560 {}
N 1720 -560 1720 -510 {}
N 1720 -450 1720 -160 {}
N 1860 -560 1860 -510 {}
N 1860 -450 1860 -160 {}
N -1560 -820 -1220 -820 {}
N -1220 -820 -880 -820 {}
N -880 -820 -430 -820 {}
N -430 -820 0 -820 {}
N 0 -820 320 -820 {}
N 320 -820 640 -820 {}
N 640 -820 960 -820 {}
N 960 -820 1280 -820 {}
N 1280 -820 1600 -820 {}
N -1560 -160 -1220 -160 {}
N -1220 -160 -980 -160 {}
N -980 -160 -880 -160 {}
N -880 -160 -720 -160 {}
N -720 -160 -520 -160 {}
N -520 -160 -180 -160 {}
N -180 -160 1720 -160 {}
N 1720 -160 1860 -160 {}
C {iopin.sym} -1560 -820 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1560 -160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1560 -650 0 0 {name=p3 lab=D0}
C {ipin.sym} -1560 -620 0 0 {name=p4 lab=D1}
C {ipin.sym} -1560 -590 0 0 {name=p5 lab=D2}
C {ipin.sym} -1560 -560 0 0 {name=p6 lab=D3}
C {ipin.sym} -1560 -530 0 0 {name=p7 lab=D4}
C {opin.sym} 1980 -560 0 0 {name=p8 lab=VB}
C {iopin.sym} -430 -250 1 0 {name=p9 lab=S}
C {bus_connect_nolab.sym} -1380 -640 0 1 {name=r1}
C {bus_connect_nolab.sym} -1380 -610 0 1 {name=r2}
C {bus_connect_nolab.sym} -1380 -580 0 1 {name=r3}
C {bus_connect_nolab.sym} -1380 -550 0 1 {name=r4}
C {bus_connect_nolab.sym} -1380 -520 0 1 {name=r5}
C {lab_wire.sym} -1300 -490 0 0 {name=l6 sig_type=std_logic lab=D4,D3,D2,D1,D0}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -580 0 0 {name=MIP[4:0]
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1240 -400 0 0 {name=MIN[4:0]
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -900 -580 0 0 {name=MBP[4:0]
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -900 -400 0 0 {name=MBN[4:0]
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} -1090 -490 0 0 {name=l7 sig_type=std_logic lab=NB[4:0]}
C {lab_pin.sym} -660 -490 0 1 {name=l8 sig_type=std_logic lab=PB[4:0]}
C {bus_connect.sym} -990 -490 1 0 {name=l9 lab=NB[0]}
C {capa.sym} -980 -300 0 0 {name=Cw2 m=1 value=20f}
C {bus_connect.sym} -730 -490 1 0 {name=l10 lab=PB[0]}
C {capa.sym} -720 -300 0 0 {name=Cw3 m=1 value=20f}
C {sky130_fd_pr/res_high_po.sym} -430 -700 0 0 {name=RT
W=1.41
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {bus_connect.sym} -440 -620 0 0 {name=l11 lab=T[31]}
C {lab_pin.sym} -400 -590 0 1 {name=l12 sig_type=std_logic lab=T[31:1]}
C {sky130_fd_pr/res_high_po.sym} -440 -520 0 0 {name=RU[30:0]
W=5.73
L=0.5
model=res_high_po
spiceprefix=X
mult=3}
C {lab_pin.sym} -380 -460 0 1 {name=l13 sig_type=std_logic lab=T[30:1],T0}
C {bus_connect.sym} -440 -420 1 0 {name=l14 lab=T0}
C {sky130_fd_pr/nfet_01v8.sym} -450 -340 0 0 {name=MD
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {bus_connect.sym} -440 -445 1 0 {name=l15 lab=T[16]}
C {bus_connect.sym} -440 -480 2 0 {name=l40 lab=T[24]}
C {capa.sym} -180 -300 0 0 {name=Cw4 m=1 value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 200 -660 2 1 {name=MHP0[15:0]
L=0.15
W=27
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MLP0[15:0]
L=0.15
W=27
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -720 0 0 {name=l16 sig_type=std_logic lab=T[31:1:2]}
C {lab_pin.sym} 140 -400 0 0 {name=l17 sig_type=std_logic lab=T[30:2:2],T0}
C {lab_pin.sym} 140 -660 0 0 {name=l18 sig_type=std_logic lab=NB[0]}
C {lab_pin.sym} 140 -460 0 0 {name=l19 sig_type=std_logic lab=PB[0]}
C {lab_pin.sym} 260 -560 0 1 {name=l20 sig_type=std_logic lab=A[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 520 -660 2 1 {name=MHP1[7:0]
L=0.15
W=36
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 520 -460 0 0 {name=MLP1[7:0]
L=0.15
W=36
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -720 0 0 {name=l21 sig_type=std_logic lab=A[15:1:2]}
C {lab_pin.sym} 460 -400 0 0 {name=l22 sig_type=std_logic lab=A[14:0:2]}
C {lab_pin.sym} 460 -660 0 0 {name=l23 sig_type=std_logic lab=NB[1]}
C {lab_pin.sym} 460 -460 0 0 {name=l24 sig_type=std_logic lab=PB[1]}
C {lab_pin.sym} 580 -560 0 1 {name=l25 sig_type=std_logic lab=B[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 840 -660 2 1 {name=MHP2[3:0]
L=0.15
W=54
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 840 -460 0 0 {name=MLP2[3:0]
L=0.15
W=54
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -720 0 0 {name=l26 sig_type=std_logic lab=B[7:1:2]}
C {lab_pin.sym} 780 -400 0 0 {name=l27 sig_type=std_logic lab=B[6:0:2]}
C {lab_pin.sym} 780 -660 0 0 {name=l28 sig_type=std_logic lab=NB[2]}
C {lab_pin.sym} 780 -460 0 0 {name=l29 sig_type=std_logic lab=PB[2]}
C {lab_pin.sym} 900 -560 0 1 {name=l30 sig_type=std_logic lab=C[3:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -660 2 1 {name=MHP3[1:0]
L=0.15
W=72
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -460 0 0 {name=MLP3[1:0]
L=0.15
W=72
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -720 0 0 {name=l31 sig_type=std_logic lab=C[3],C[1]}
C {lab_pin.sym} 1100 -400 0 0 {name=l32 sig_type=std_logic lab=C[2],C[0]}
C {lab_pin.sym} 1100 -660 0 0 {name=l33 sig_type=std_logic lab=NB[3]}
C {lab_pin.sym} 1100 -460 0 0 {name=l34 sig_type=std_logic lab=PB[3]}
C {lab_pin.sym} 1220 -560 0 1 {name=l35 sig_type=std_logic lab=E[1:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -660 2 1 {name=MHP4
L=0.15
W=108
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -460 0 0 {name=MLP4
L=0.15
W=108
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -720 0 0 {name=l36 sig_type=std_logic lab=E[1]}
C {lab_pin.sym} 1420 -400 0 0 {name=l37 sig_type=std_logic lab=E[0]}
C {lab_pin.sym} 1420 -660 0 0 {name=l38 sig_type=std_logic lab=NB[4]}
C {lab_pin.sym} 1420 -460 0 0 {name=l39 sig_type=std_logic lab=PB[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -480 0 0 {name=CD model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {capa.sym} 1860 -480 0 0 {name=Cw1 m=1 value=30f}
