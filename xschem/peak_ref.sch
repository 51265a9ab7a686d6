v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {followers and holds} -1240 -110 0 0 0.3 0.3 {}
T {nfet followers, each body
at its own source, so each
sits in its own isolated well} -940 50 0 0 0.2 0.2 {}
T {as MF1} -1180 350 0 0 0.2 0.2 {}
T {as MF1, on VB} -1180 630 0 0 0.2 0.2 {}
T {CH1 and CHV are large
against C_s, so each
sample disturbs them little} -650 380 0 0 0.2 0.2 {}
T {bleed} -380 250 0 0 0.2 0.2 {}
T {MB2 bleeds 7x MB1, so the static V_GS of MFS
matches the offset of MF1 and MF2 in their
short conduction at the peak} -940 760 0 0 0.2 0.2 {}
T {bleed bias} -240 880 0 0 0.2 0.2 {}
T {sampling} -100 -110 0 0 0.3 0.3 {}
T {on while CLK is low} -100 90 0 0 0.2 0.2 {}
T {C_s takes H1 - HV while
CLK is low and sets RG - VB
while CLK is high, so RG is
right at each strobe} 130 350 0 0 0.2 0.2 {}
T {on while CLK is high} 160 90 0 0 0.2 0.2 {}
T {on while CLK is low} -130 650 0 0 0.2 0.2 {}
T {on while CLK is high} 160 580 0 0 0.2 0.2 {}
T {C_A holds RG against VB} 380 130 0 0 0.2 0.2 {}
T {long, narrow nfet, a DC path
for RG at power-up that leaks
far less than C_s refreshes} 470 520 0 0 0.2 0.2 {}
T {clock phases} -1240 1060 0 0 0.3 0.3 {}
T {P1 is high while CLK is low,
P2 while CLK is high} -1200 1520 0 0 0.2 0.2 {}
T {low rail and gate drivers} -500 1060 0 0 0.3 0.3 {}
T {The gates of S1T and S2T swing down
to LOW only, so with their sources
at H1 and RG no gate sees 1.98 V.} 280 1230 0 0 0.2 0.2 {}
N -1300 0 -1280 0 {}
N -1280 0 -980 0 {}
N -1280 0 -1280 1150 {}
N -1280 1150 -980 1150 {}
N 760 1000 760 1600 {}
N -980 90 -980 0 {}
N -1200 120 -1020 120 {}
N -980 120 -960 120 {}
N -960 120 -960 170 {}
N -960 170 -980 170 {}
N -980 150 -980 170 {}
N -980 170 -980 200 {}
N -980 200 -700 200 {}
N -980 290 -980 270 {}
N -1200 320 -1020 320 {}
N -980 320 -960 320 {}
N -960 320 -960 370 {}
N -960 370 -980 370 {}
N -980 350 -980 370 {}
N -980 370 -980 400 {}
N -980 400 -700 400 {}
N -700 400 -700 200 {}
N -980 570 -980 550 {}
N -1200 600 -1020 600 {}
N -980 600 -960 600 {}
N -960 600 -960 650 {}
N -960 650 -980 650 {}
N -980 630 -980 650 {}
N -980 650 -980 680 {}
N -980 680 -560 680 {}
N -560 680 -420 680 {}
N -420 680 -250 680 {}
N -250 680 -150 680 {}
N -560 200 -560 230 {}
N -560 290 -560 310 {}
N -420 200 -420 230 {}
N -460 260 -480 260 {}
N -420 290 -420 310 {}
N -420 310 -420 330 {}
N -420 260 -400 260 {}
N -400 260 -400 310 {}
N -400 310 -420 310 {}
N -700 200 -560 200 {}
N -560 200 -420 200 {}
N -420 200 -250 200 {}
N -250 200 -70 200 {}
N -560 680 -560 730 {}
N -560 790 -560 1000 {}
N -420 680 -420 730 {}
N -420 790 -420 810 {}
N -420 810 -420 1000 {}
N -420 760 -440 760 {}
N -440 760 -440 810 {}
N -440 810 -420 810 {}
N -380 760 -360 760 {}
N -360 760 -360 850 {}
N -300 770 -300 750 {}
N -280 800 -260 800 {}
N -260 800 -260 1000 {}
N -300 830 -300 850 {}
N -300 850 -300 870 {}
N -340 900 -360 900 {}
N -360 900 -360 850 {}
N -360 850 -330 850 {}
N -330 850 -300 850 {}
N -300 930 -300 950 {}
N -300 950 -300 1000 {}
N -300 900 -280 900 {}
N -280 900 -280 950 {}
N -280 950 -300 950 {}
N -40 240 -40 260 {}
N -40 200 -40 170 {}
N -40 170 20 170 {}
N 20 170 20 200 {}
N -10 200 20 200 {}
N 20 200 60 200 {}
N 60 200 100 200 {}
N 100 200 190 200 {}
N 100 200 100 270 {}
N 100 330 100 480 {}
N 220 240 220 260 {}
N 220 200 220 170 {}
N 220 170 280 170 {}
N 280 170 280 200 {}
N 250 200 280 200 {}
N 280 200 420 200 {}
N 420 200 540 200 {}
N 540 200 700 200 {}
N -40 380 -40 340 {}
N -40 420 -40 440 {}
N -70 420 -90 420 {}
N -90 420 -90 480 {}
N -10 420 10 420 {}
N 10 420 10 480 {}
N -40 580 -40 620 {}
N -40 540 -40 520 {}
N -70 540 -90 540 {}
N -90 540 -90 480 {}
N -10 540 10 540 {}
N 10 540 10 480 {}
N -150 680 -150 480 {}
N -150 480 -90 480 {}
N 10 480 60 480 {}
N 60 480 100 480 {}
N 100 480 190 480 {}
N 220 520 220 540 {}
N 220 480 220 460 {}
N 250 480 420 480 {}
N 420 480 540 480 {}
N 540 480 600 480 {}
N 420 200 420 310 {}
N 420 370 420 480 {}
N 540 200 540 310 {}
N 540 370 540 420 {}
N 540 420 540 480 {}
N 500 340 480 340 {}
N 480 340 480 420 {}
N 480 420 540 420 {}
N 540 340 640 340 {}
N -980 1250 -960 1250 {}
N -960 1250 -960 1200 {}
N -960 1200 -980 1200 {}
N -980 1280 -980 1350 {}
N -980 1350 -980 1390 {}
N -1020 1250 -1040 1250 {}
N -1040 1250 -1040 1350 {}
N -1040 1350 -1040 1420 {}
N -1040 1420 -1020 1420 {}
N -980 1450 -980 1470 {}
N -980 1470 -980 1600 {}
N -980 1420 -960 1420 {}
N -960 1420 -960 1470 {}
N -960 1470 -980 1470 {}
N -1200 1350 -1040 1350 {}
N -780 1250 -760 1250 {}
N -760 1250 -760 1200 {}
N -760 1200 -780 1200 {}
N -780 1280 -780 1350 {}
N -780 1350 -780 1390 {}
N -820 1250 -840 1250 {}
N -840 1250 -840 1350 {}
N -840 1350 -840 1420 {}
N -840 1420 -820 1420 {}
N -780 1450 -780 1470 {}
N -780 1470 -780 1600 {}
N -780 1420 -760 1420 {}
N -760 1420 -760 1470 {}
N -760 1470 -780 1470 {}
N -980 1350 -920 1350 {}
N -920 1350 -840 1350 {}
N -780 1350 -700 1350 {}
N -380 1250 -360 1250 {}
N -360 1250 -360 1200 {}
N -360 1200 -380 1200 {}
N -380 1280 -380 1350 {}
N -380 1350 -380 1390 {}
N -420 1250 -440 1250 {}
N -440 1250 -440 1350 {}
N -440 1350 -440 1420 {}
N -440 1420 -420 1420 {}
N -380 1450 -380 1500 {}
N -380 1420 -290 1420 {}
N -480 1350 -440 1350 {}
N -380 1350 -300 1350 {}
N -130 1250 -110 1250 {}
N -110 1250 -110 1200 {}
N -110 1200 -130 1200 {}
N -130 1280 -130 1350 {}
N -130 1350 -130 1390 {}
N -170 1250 -190 1250 {}
N -190 1250 -190 1350 {}
N -190 1350 -190 1420 {}
N -190 1420 -170 1420 {}
N -130 1450 -130 1500 {}
N -130 1420 -40 1420 {}
N -230 1350 -190 1350 {}
N -130 1350 -50 1350 {}
N 200 1220 200 1150 {}
N 200 1280 200 1320 {}
N 200 1320 200 1370 {}
N 200 1430 200 1600 {}
N 220 1250 240 1250 {}
N 240 1250 240 1400 {}
N 240 1400 240 1600 {}
N 220 1400 240 1400 {}
N 200 1320 100 1320 {}
N 100 1320 100 1500 {}
N 100 1560 100 1600 {}
N 100 1500 0 1500 {}
N 0 1500 -130 1500 {}
N -130 1500 -380 1500 {}
N -980 1150 -780 1150 {}
N -780 1150 -380 1150 {}
N -380 1150 -130 1150 {}
N -130 1150 200 1150 {}
N 240 1600 760 1600 {}
N -130 1220 -130 1200 {}
N -130 1200 -130 1150 {}
N -780 1220 -780 1200 {}
N -780 1200 -780 1150 {}
N -780 1600 100 1600 {}
N 100 1600 200 1600 {}
N 200 1600 240 1600 {}
N -1300 1600 -980 1600 {}
N -980 1600 -780 1600 {}
N -980 1220 -980 1200 {}
N -980 1200 -980 1150 {}
N -260 1000 760 1000 {}
N -300 1000 -260 1000 {}
N -380 1220 -380 1200 {}
N -380 1200 -380 1150 {}
N -560 1000 -420 1000 {}
N -420 1000 -300 1000 {}
C {iopin.sym} -1300 0 0 1 {name=p1 lab=VDD}
C {ipin.sym} -1200 120 0 0 {name=p2 lab=GLO}
C {ipin.sym} -1200 320 0 0 {name=p3 lab=GLOB}
C {ipin.sym} -1200 600 0 0 {name=p4 lab=VB}
C {ipin.sym} -1200 1350 0 0 {name=p5 lab=CLK}
C {iopin.sym} -1300 1600 0 1 {name=p6 lab=VSS}
C {opin.sym} 700 200 0 0 {name=p7 lab=RG}
C {sky130_fd_pr/nfet_01v8.sym} -1000 120 0 0 {name=MF1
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
C {sky130_fd_pr/nfet_01v8.sym} -1000 320 0 0 {name=MF2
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
C {lab_pin.sym} -980 270 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 600 0 0 {name=MFS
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
C {lab_pin.sym} -980 550 1 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -250 680 1 0 {name=l3 sig_type=std_logic lab=HV}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 260 0 0 {name=CH1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -560 310 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 260 0 0 {name=MB1
L=4
W=1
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
C {lab_pin.sym} -480 260 0 0 {name=l5 sig_type=std_logic lab=BN}
C {lab_pin.sym} -420 330 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -250 200 1 0 {name=l7 sig_type=std_logic lab=H1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 760 0 0 {name=CHV model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 760 0 1 {name=MB2
L=4
W=7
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
C {sky130_fd_pr/res_high_po.sym} -300 800 2 0 {name=RB0
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 750 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -320 900 0 0 {name=MB0
L=4
W=5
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
C {lab_wire.sym} -330 850 1 0 {name=l9 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} -40 220 3 0 {name=S1T
L=0.15
W=2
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
C {lab_pin.sym} -40 260 3 0 {name=l10 sig_type=std_logic lab=G1}
C {lab_wire.sym} 60 200 1 0 {name=l11 sig_type=std_logic lab=CST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CS model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 220 1 1 {name=S2T
L=0.15
W=2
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
C {lab_pin.sym} 220 260 3 0 {name=l12 sig_type=std_logic lab=G2}
C {sky130_fd_pr/pfet_01v8.sym} -40 400 3 1 {name=S1BP
L=0.15
W=2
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
C {lab_pin.sym} -40 340 1 0 {name=l13 sig_type=std_logic lab=P2}
C {lab_pin.sym} -40 440 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -40 560 1 1 {name=S1BN
L=0.15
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
C {lab_pin.sym} -40 620 3 0 {name=l15 sig_type=std_logic lab=P1}
C {lab_pin.sym} -40 520 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 60 480 1 0 {name=l17 sig_type=std_logic lab=CSB}
C {sky130_fd_pr/pfet_01v8.sym} 220 500 1 1 {name=S2B
L=0.15
W=2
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
C {lab_pin.sym} 220 540 3 0 {name=l18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 460 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 480 0 1 {name=l20 sig_type=std_logic lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 340 2 0 {name=CA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 340 0 0 {name=ML
L=4
W=0.42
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
C {lab_pin.sym} 640 340 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1250 0 0 {name=MI1P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -1000 1420 0 0 {name=MI1N
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} -800 1250 0 0 {name=MI2P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -800 1420 0 0 {name=MI2N
L=0.15
W=1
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
C {lab_wire.sym} -920 1350 1 0 {name=l22 sig_type=std_logic lab=P1}
C {lab_pin.sym} -700 1350 0 1 {name=l23 sig_type=std_logic lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} -400 1250 0 0 {name=MI3P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -400 1420 0 0 {name=MI3N
L=0.15
W=1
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
C {lab_pin.sym} -290 1420 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 1350 0 0 {name=l25 sig_type=std_logic lab=P1}
C {lab_pin.sym} -300 1350 0 1 {name=l26 sig_type=std_logic lab=G1}
C {sky130_fd_pr/pfet_01v8.sym} -150 1250 0 0 {name=MI4P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -150 1420 0 0 {name=MI4N
L=0.15
W=1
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
C {lab_pin.sym} -40 1420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 1350 0 0 {name=l28 sig_type=std_logic lab=P2}
C {lab_pin.sym} -50 1350 0 1 {name=l29 sig_type=std_logic lab=G2}
C {sky130_fd_pr/res_high_po.sym} 200 1250 2 0 {name=RLR1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1400 2 0 {name=RLR2
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1530 0 0 {name=CLR model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_wire.sym} 0 1500 1 0 {name=l30 sig_type=std_logic lab=LOW}
