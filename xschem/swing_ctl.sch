v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1A and C2A pass 0.63
of the gate wave} -1170 120 0 0 0.2 0.2 {}
T {RA, corner
near 26 MHz} -900 120 0 0 0.2 0.2 {}
T {as C1A, C2A} -1170 440 0 0 0.2 0.2 {}
T {as RA} -900 440 0 0 0.2 0.2 {}
T {max followers,
rectify both phases} -590 130 0 0 0.2 0.2 {}
T {as MFA} -590 460 0 0 0.2 0.2 {}
T {tail of the max pair} -440 600 0 0 0.2 0.2 {}
T {RF and CF,
corner near
30 MHz} -360 520 0 0 0.2 0.2 {}
T {tail bias} -390 270 0 0 0.2 0.2 {}
T {tail, 2x MOB} 80 60 0 0 0.2 0.2 {}
T {input pair} -130 212 0 0 0.2 0.2 {}
T {as MIP} 90 212 0 0 0.2 0.2 {}
T {mirror load} -30 445 0 0 0.2 0.2 {}
T {as MLD} 200 480 0 0 0.2 0.2 {}
T {CI sets the loop's
crossover, a few MHz} 270 490 0 0 0.2 0.2 {}
T {as RF, CF} 440 330 0 0 0.2 0.2 {}
T {reference follower, as MFA} 540 140 0 0 0.2 0.2 {}
T {same tail as MTM,
so the V_GS cancel} 560 420 0 0 0.2 0.2 {}
T {RD1 to RD3 set the held
swing as a fraction of VDD,
1.0 V pp at ss 85 C} 910 420 0 0 0.2 0.2 {}
T {tail bias} 1180 300 0 0 0.2 0.2 {}
T {W 40: room to hold the swing
at ss 85 C, CTLI 0.26 to 0.64 V} 1400 100 0 0 0.2 0.2 {}
T {CTLO is joined to CTLI at the top level, so a bench can break the loop there.} -1200 -120 0 0 0.3 0.3 {}
N -1200 0 1380 0 {}
N -1200 800 1380 800 {}
N -1200 200 -1130 200 {}
N -1070 200 -1000 200 {}
N -1000 200 -920 200 {}
N -920 200 -740 200 {}
N -1000 200 -1000 240 {}
N -1000 300 -1000 330 {}
N -1000 330 -1020 330 {}
N -920 200 -920 240 {}
N -940 270 -960 270 {}
N -960 270 -960 330 {}
N -960 330 -1000 330 {}
N -920 300 -920 330 {}
N -920 330 -900 330 {}
N -1200 500 -1130 500 {}
N -1070 500 -1000 500 {}
N -1000 500 -920 500 {}
N -920 500 -740 500 {}
N -1000 500 -1000 540 {}
N -1000 600 -1000 630 {}
N -1000 630 -1020 630 {}
N -920 500 -920 540 {}
N -940 570 -960 570 {}
N -960 570 -960 630 {}
N -960 630 -1000 630 {}
N -920 600 -920 630 {}
N -920 630 -900 630 {}
N -700 170 -700 0 {}
N -700 470 -700 440 {}
N -700 440 -720 440 {}
N -700 230 -700 280 {}
N -700 280 -500 280 {}
N -500 280 -500 420 {}
N -500 420 -500 560 {}
N -500 560 -500 610 {}
N -700 530 -700 560 {}
N -700 560 -500 560 {}
N -700 200 -620 200 {}
N -700 500 -620 500 {}
N -500 670 -500 800 {}
N -500 640 -460 640 {}
N -460 640 -460 800 {}
N -540 640 -560 640 {}
N -500 420 -400 420 {}
N -370 440 -370 800 {}
N -340 420 -260 420 {}
N -260 420 -260 460 {}
N -260 520 -260 800 {}
N -250 60 -250 0 {}
N 0 60 0 0 {}
N -250 90 -290 90 {}
N -290 90 -290 0 {}
N 0 90 40 90 {}
N 40 90 40 0 {}
N -210 90 -40 90 {}
N -250 120 -250 140 {}
N -250 140 -250 160 {}
N -250 140 -170 140 {}
N -170 140 -170 90 {}
N -250 220 -250 240 {}
N -250 240 -270 240 {}
N -230 190 -210 190 {}
N -210 190 -210 240 {}
N -210 240 -250 240 {}
N 0 120 0 200 {}
N -150 260 -150 200 {}
N -150 200 0 200 {}
N 0 200 150 200 {}
N 150 200 150 260 {}
N -260 420 -260 290 {}
N -260 290 -190 290 {}
N -150 320 -150 360 {}
N -150 360 -150 400 {}
N -150 360 -90 360 {}
N -90 360 -90 430 {}
N -110 430 -90 430 {}
N -90 430 110 430 {}
N 150 320 150 360 {}
N 150 360 150 400 {}
N -150 460 -150 800 {}
N 150 460 150 800 {}
N -150 430 -190 430 {}
N -190 430 -190 800 {}
N 150 430 190 430 {}
N 190 430 190 800 {}
N -150 290 -70 290 {}
N 150 290 70 290 {}
N 150 360 250 360 {}
N 250 360 250 400 {}
N 250 460 250 800 {}
N 250 360 310 360 {}
N 190 290 420 290 {}
N 420 290 490 290 {}
N 420 290 420 340 {}
N 420 400 420 800 {}
N 520 310 520 800 {}
N 700 200 700 0 {}
N 550 290 700 290 {}
N 700 260 700 290 {}
N 700 290 700 330 {}
N 700 230 620 230 {}
N 700 390 700 800 {}
N 700 360 740 360 {}
N 740 360 740 800 {}
N 660 360 640 360 {}
N 860 70 860 0 {}
N 860 130 860 155 {}
N 860 155 860 180 {}
N 860 240 860 270 {}
N 860 270 860 300 {}
N 860 360 860 800 {}
N 860 155 780 155 {}
N 780 155 780 230 {}
N 780 230 740 230 {}
N 860 270 830 270 {}
N 880 100 900 100 {}
N 880 210 900 210 {}
N 880 330 900 330 {}
N 900 100 900 210 {}
N 900 210 900 330 {}
N 900 330 900 800 {}
N 1120 80 1120 0 {}
N 1120 140 1120 190 {}
N 1120 190 1120 240 {}
N 1120 190 1060 190 {}
N 1060 190 1060 270 {}
N 1060 270 1080 270 {}
N 1120 300 1120 800 {}
N 1140 110 1160 110 {}
N 1160 110 1160 270 {}
N 1160 270 1160 800 {}
N 1120 270 1160 270 {}
N 1340 120 1340 0 {}
N 1340 150 1380 150 {}
N 1380 150 1380 0 {}
N 1240 150 1300 150 {}
N 1340 180 1340 230 {}
N 1340 230 1440 230 {}
C {iopin.sym} -1200 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1200 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1200 200 0 0 {name=p3 lab=GLO}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 200 3 0 {name=C1A model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 270 0 0 {name=C2A model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -1020 330 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -920 270 2 1 {name=RA
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -900 330 0 1 {name=l2 sig_type=std_logic lab=VDET}
C {ipin.sym} -1200 500 0 0 {name=p4 lab=GLOB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 500 3 0 {name=C1B model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 570 0 0 {name=C2B model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -1020 630 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -920 570 2 1 {name=RB
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -900 630 0 1 {name=l4 sig_type=std_logic lab=VDET}
C {sky130_fd_pr/nfet_01v8.sym} -720 200 0 0 {name=MFA
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -720 500 0 0 {name=MFB
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -520 640 0 0 {name=MTM
L=2
W=2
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
C {lab_pin.sym} -720 440 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 500 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 640 0 0 {name=l8 sig_type=std_logic lab=TB}
C {sky130_fd_pr/res_high_po.sym} -370 420 1 1 {name=RF
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 490 0 0 {name=CF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -230 90 0 1 {name=MOB
L=1.0
W=8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} -20 90 0 0 {name=MOT
L=1.0
W=16
nf=2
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
C {sky130_fd_pr/res_high_po.sym} -250 190 2 0 {name=ROB
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -270 240 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -170 290 0 0 {name=MIP
L=1.0
W=8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 170 290 0 1 {name=MIN
L=1.0
W=8
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} -130 430 0 1 {name=MLD
L=1.0
W=4.0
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
C {sky130_fd_pr/nfet_01v8.sym} 130 430 0 0 {name=MLO
L=1.0
W=4.0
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
C {lab_pin.sym} -70 290 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 70 290 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 430 0 0 {name=CI model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {opin.sym} 310 360 0 0 {name=p5 lab=CTLO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 370 0 0 {name=CFR model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 290 3 0 {name=RFR
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 230 0 1 {name=MFR
L=0.5
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 680 360 0 0 {name=MTR
L=2
W=2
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
C {lab_pin.sym} 620 230 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 360 0 0 {name=l13 sig_type=std_logic lab=TB}
C {sky130_fd_pr/res_high_po.sym} 860 100 2 0 {name=RD1
W=0.69
L=5.02
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 860 210 2 0 {name=RD2
W=0.69
L=3.05
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 860 330 2 0 {name=RD3
W=0.69
L=20.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 830 270 0 0 {name=l14 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 860 155 0 1 {name=l16 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 1120 110 2 0 {name=RTB
W=0.35
L=12.0
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 270 0 0 {name=MTB
L=2
W=2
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
C {lab_wire.sym} 1090 190 0 0 {name=l15 sig_type=std_logic lab=TB}
C {sky130_fd_pr/pfet_01v8.sym} 1320 150 0 0 {name=MS
L=0.5
W=40.0
nf=4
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
C {ipin.sym} 1240 150 0 0 {name=p6 lab=CTLI}
C {opin.sym} 1440 230 0 0 {name=p7 lab=NB}
