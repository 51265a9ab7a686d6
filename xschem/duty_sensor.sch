v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica and reference loads, filters} -1500 -120 0 0 0.3 0.3 {}
T {replica load} -1370 40 0 0 0.2 0.2 {}
T {2LO ripple to S} -1320 265 0 0 0.2 0.2 {}
T {divider top,
50 % plus 1/2 LSB} -1215 60 0 0 0.2 0.2 {}
T {divider bottom, VF below VT
when both pairs are off} -1060 340 0 0 0.2 0.2 {}
T {2LO ripple filter,
poles near 250 MHz} -1010 60 0 0 0.2 0.2 {}
T {CF3, CT3 hold the
kickback of the large pair} -650 300 0 0 0.2 0.2 {}
T {reference load, centres the drawn cells' corners and seeds} -1370 380 0 0 0.2 0.2 {}
T {as CX} -1320 570 0 0 0.2 0.2 {}
T {equals the divider's source
resistance, kickback alike} -1215 600 0 0 0.2 0.2 {}
T {same filter as VF} -1010 430 0 0 0.2 0.2 {}
T {StrongARM} -440 -120 0 0 0.3 0.3 {}
T {latch n, wide so its
offset is under the pair's} -450 200 0 0 0.2 0.2 {}
T {latch p, same
area as latch n} 400 110 0 0 0.2 0.2 {}
T {precharge high} -420 -40 0 0 0.2 0.2 {}
T {MEQ1 and MEQ2 keep the latch node that was
high from overshooting VDD at each reset
(2.05 to 2.17 V without them)} -160 300 0 0 0.2 0.2 {}
T {input pair,
0.9 mV 3 sigma} -540 480 0 0 0.2 0.2 {}
T {matched to MI1} 280 480 0 0 0.2 0.2 {}
T {VT on MI1 and VF on MI2, since with the
reference pair on k times the wave the
replica-to-reference ratio falls with duty} -540 620 0 0 0.2 0.2 {}
T {tail, fast decision} 40 620 0 0 0.2 0.2 {}
T {strobe} -1500 780 0 0 0.3 0.3 {}
T {enable inverter} -1440 820 0 0 0.2 0.2 {}
T {NOR gives the strobe CK,
low while CMP_EN is low} -940 960 0 0 0.2 0.2 {}
T {wire loads, estimated} -640 800 0 0 0.3 0.3 {}
T {SR latch and output} -40 800 0 0 0.3 0.3 {}
T {buffers, so the latch nodes
see equal loads, with a low
trip that ignores the
common-mode dip} -120 820 0 0 0.2 0.2 {}
T {SR latch, NOR pair,
Q low on QN low} 160 840 0 0 0.2 0.2 {}
T {QB low on QP low} 720 840 0 0 0.2 0.2 {}
T {output, high if
VF above VT} 1200 820 0 0 0.2 0.2 {}
T {as MBP1, MBN1} 480 840 0 0 0.2 0.2 {}
N -1560 0 -1560 900 {}
N 1500 760 1500 1400 {}
N -1400 60 -1400 0 {}
N -1420 90 -1440 90 {}
N -1500 160 -1400 160 {}
N -1400 120 -1400 160 {}
N -1400 160 -1260 160 {}
N -1260 160 -1260 200 {}
N -1260 260 -1260 330 {}
N -1260 160 -1210 160 {}
N -1180 140 -1180 120 {}
N -1150 160 -1120 160 {}
N -1120 160 -1080 160 {}
N -1080 160 -1080 200 {}
N -1080 260 -1080 330 {}
N -1100 230 -1120 230 {}
N -1500 330 -1260 330 {}
N -1260 330 -1080 330 {}
N -1080 160 -1030 160 {}
N -1000 180 -1000 280 {}
N -970 160 -930 160 {}
N -930 160 -930 190 {}
N -930 250 -930 280 {}
N -930 160 -890 160 {}
N -860 180 -860 280 {}
N -830 160 -790 160 {}
N -790 160 -790 190 {}
N -790 250 -790 280 {}
N -790 160 -750 160 {}
N -720 180 -720 280 {}
N -690 160 -650 160 {}
N -650 160 -650 190 {}
N -650 250 -650 280 {}
N -1000 280 -1020 280 {}
N -1000 280 -930 280 {}
N -930 280 -860 280 {}
N -860 280 -790 280 {}
N -790 280 -720 280 {}
N -720 280 -650 280 {}
N -650 160 -600 160 {}
N -1400 420 -1400 400 {}
N -1420 450 -1440 450 {}
N -1500 520 -1400 520 {}
N -1400 480 -1400 520 {}
N -1400 520 -1260 520 {}
N -1260 520 -1260 500 {}
N -1260 440 -1260 330 {}
N -1260 520 -1210 520 {}
N -1180 540 -1180 760 {}
N -1150 520 -1090 520 {}
N -1090 520 -1030 520 {}
N -1000 540 -1000 760 {}
N -970 520 -930 520 {}
N -930 520 -930 550 {}
N -930 610 -930 760 {}
N -930 520 -890 520 {}
N -860 540 -860 760 {}
N -830 520 -790 520 {}
N -790 520 -790 550 {}
N -790 610 -790 760 {}
N -790 520 -750 520 {}
N -720 540 -720 760 {}
N -690 520 -650 520 {}
N -650 520 -650 550 {}
N -650 610 -650 760 {}
N -650 520 -600 520 {}
N -200 60 -200 40 {}
N -200 40 -200 0 {}
N -200 90 -220 90 {}
N -220 90 -220 40 {}
N -220 40 -200 40 {}
N 200 60 200 40 {}
N 200 40 200 0 {}
N 200 90 220 90 {}
N 220 90 220 40 {}
N 220 40 200 40 {}
N -200 260 -220 260 {}
N 200 260 220 260 {}
N -200 120 -200 180 {}
N -200 180 -200 205 {}
N -200 205 -200 230 {}
N 200 120 200 145 {}
N 200 145 200 180 {}
N 200 180 200 230 {}
N -160 90 -160 145 {}
N -160 145 -160 260 {}
N 160 90 160 205 {}
N 160 205 160 260 {}
N -160 145 0 145 {}
N 0 145 200 145 {}
N 160 205 0 205 {}
N 0 205 -200 205 {}
N -40 175 -60 175 {}
N 0 175 60 175 {}
N 200 180 320 180 {}
N -320 60 -320 40 {}
N -320 40 -320 0 {}
N -320 90 -300 90 {}
N -300 90 -300 40 {}
N -300 40 -320 40 {}
N -320 120 -200 120 {}
N -360 90 -380 90 {}
N 320 60 320 40 {}
N 320 40 320 0 {}
N 320 90 300 90 {}
N 300 90 300 40 {}
N 300 40 320 40 {}
N 320 120 200 120 {}
N 360 90 380 90 {}
N -400 300 -400 280 {}
N -400 280 -400 260 {}
N -400 330 -380 330 {}
N -380 330 -380 280 {}
N -380 280 -400 280 {}
N -400 360 -400 370 {}
N -400 370 -200 370 {}
N -440 330 -460 330 {}
N 400 300 400 280 {}
N 400 280 400 260 {}
N 400 330 380 330 {}
N 380 330 380 280 {}
N 380 280 400 280 {}
N 400 360 400 370 {}
N 400 370 200 370 {}
N 440 330 460 330 {}
N 0 440 0 460 {}
N 0 400 0 380 {}
N -200 290 -200 320 {}
N -200 320 -200 370 {}
N -200 370 -200 400 {}
N -200 400 -200 430 {}
N 200 290 200 320 {}
N 200 320 200 370 {}
N 200 370 200 400 {}
N 200 400 200 430 {}
N -200 400 -30 400 {}
N 30 400 200 400 {}
N -200 460 -180 460 {}
N -600 520 -560 520 {}
N -560 520 -560 460 {}
N -560 460 -240 460 {}
N 200 460 180 460 {}
N 240 460 260 460 {}
N -200 490 -200 540 {}
N -200 540 -100 540 {}
N -100 540 0 540 {}
N 0 540 200 540 {}
N 200 540 200 490 {}
N 0 540 0 580 {}
N -40 610 -60 610 {}
N 0 640 0 660 {}
N 0 660 0 760 {}
N 0 610 20 610 {}
N 20 610 20 660 {}
N 20 660 0 660 {}
N -1340 960 -1340 940 {}
N -1340 940 -1340 900 {}
N -1340 990 -1320 990 {}
N -1320 990 -1320 940 {}
N -1320 940 -1340 940 {}
N -1340 1020 -1340 1060 {}
N -1340 1060 -1340 1260 {}
N -1340 1320 -1340 1340 {}
N -1340 1340 -1340 1400 {}
N -1340 1290 -1320 1290 {}
N -1320 1290 -1320 1340 {}
N -1320 1340 -1340 1340 {}
N -1380 990 -1400 990 {}
N -1400 990 -1400 1060 {}
N -1400 1060 -1400 1290 {}
N -1400 1290 -1380 1290 {}
N -1500 1060 -1400 1060 {}
N -1340 1060 -1260 1060 {}
N -1000 960 -1000 940 {}
N -1000 940 -1000 900 {}
N -1000 990 -980 990 {}
N -980 990 -980 940 {}
N -980 940 -1000 940 {}
N -1000 1020 -1000 1040 {}
N -1000 1040 -1000 1070 {}
N -1000 1100 -960 1100 {}
N -1000 1130 -1000 1200 {}
N -1000 1200 -1000 1260 {}
N -1000 1200 -860 1200 {}
N -860 1200 -860 1260 {}
N -1000 1320 -1000 1340 {}
N -1000 1340 -1000 1400 {}
N -1000 1290 -980 1290 {}
N -980 1290 -980 1340 {}
N -980 1340 -1000 1340 {}
N -860 1320 -860 1340 {}
N -860 1340 -860 1400 {}
N -860 1290 -840 1290 {}
N -840 1290 -840 1340 {}
N -840 1340 -860 1340 {}
N -1500 1200 -1080 1200 {}
N -1040 990 -1080 990 {}
N -1080 990 -1080 1200 {}
N -1080 1200 -1080 1290 {}
N -1080 1290 -1040 1290 {}
N -1040 1100 -1060 1100 {}
N -900 1290 -920 1290 {}
N -860 1200 -760 1200 {}
N -600 1120 -600 1170 {}
N -600 1230 -600 1400 {}
N -510 1120 -510 1170 {}
N -510 1230 -510 1400 {}
N -420 1120 -420 1170 {}
N -420 1230 -420 1400 {}
N -330 1120 -330 1170 {}
N -330 1230 -330 1400 {}
N -240 1120 -240 1170 {}
N -240 1230 -240 1400 {}
N -150 1120 -150 1170 {}
N -150 1230 -150 1400 {}
N 20 960 20 940 {}
N 20 940 20 900 {}
N 20 990 40 990 {}
N 40 990 40 940 {}
N 40 940 20 940 {}
N 20 1020 20 1140 {}
N 20 1140 20 1260 {}
N 20 1320 20 1340 {}
N 20 1340 20 1400 {}
N 20 1290 40 1290 {}
N 40 1290 40 1340 {}
N 40 1340 20 1340 {}
N -20 990 -40 990 {}
N -40 990 -40 1140 {}
N -40 1140 -40 1290 {}
N -40 1290 -20 1290 {}
N -40 1140 -80 1140 {}
N 220 960 220 940 {}
N 220 940 220 900 {}
N 220 990 240 990 {}
N 240 990 240 940 {}
N 240 940 220 940 {}
N 220 1020 220 1040 {}
N 220 1040 220 1060 {}
N 220 1090 200 1090 {}
N 260 1090 280 1090 {}
N 220 1120 220 1200 {}
N 220 1200 220 1260 {}
N 220 1200 380 1200 {}
N 380 1200 380 1260 {}
N 220 1320 220 1340 {}
N 220 1340 220 1400 {}
N 220 1290 240 1290 {}
N 240 1290 240 1340 {}
N 240 1340 220 1340 {}
N 380 1320 380 1340 {}
N 380 1340 380 1400 {}
N 380 1290 400 1290 {}
N 400 1290 400 1340 {}
N 400 1340 380 1340 {}
N 180 990 140 990 {}
N 140 990 140 1140 {}
N 140 1140 140 1290 {}
N 140 1290 180 1290 {}
N 20 1140 120 1140 {}
N 120 1140 140 1140 {}
N 340 1290 320 1290 {}
N 380 1200 420 1200 {}
N 420 1260 420 1400 {}
N 1100 1260 1100 1400 {}
N 580 960 580 940 {}
N 580 940 580 900 {}
N 580 990 600 990 {}
N 600 990 600 940 {}
N 600 940 580 940 {}
N 580 1020 580 1140 {}
N 580 1140 580 1260 {}
N 580 1320 580 1340 {}
N 580 1340 580 1400 {}
N 580 1290 600 1290 {}
N 600 1290 600 1340 {}
N 600 1340 580 1340 {}
N 540 990 520 990 {}
N 520 990 520 1140 {}
N 520 1140 520 1290 {}
N 520 1290 540 1290 {}
N 520 1140 480 1140 {}
N 780 960 780 940 {}
N 780 940 780 900 {}
N 780 990 800 990 {}
N 800 990 800 940 {}
N 800 940 780 940 {}
N 780 1020 780 1040 {}
N 780 1040 780 1060 {}
N 780 1090 760 1090 {}
N 820 1090 840 1090 {}
N 780 1120 780 1200 {}
N 780 1200 780 1260 {}
N 780 1200 940 1200 {}
N 940 1200 940 1260 {}
N 780 1320 780 1340 {}
N 780 1340 780 1400 {}
N 780 1290 800 1290 {}
N 800 1290 800 1340 {}
N 800 1340 780 1340 {}
N 940 1320 940 1340 {}
N 940 1340 940 1400 {}
N 940 1290 960 1290 {}
N 960 1290 960 1340 {}
N 960 1340 940 1340 {}
N 740 990 700 990 {}
N 700 990 700 1140 {}
N 700 1140 700 1290 {}
N 700 1290 740 1290 {}
N 580 1140 680 1140 {}
N 680 1140 700 1140 {}
N 900 1290 880 1290 {}
N 1260 960 1260 940 {}
N 1260 940 1260 900 {}
N 1260 990 1280 990 {}
N 1280 990 1280 940 {}
N 1280 940 1260 940 {}
N 1260 1020 1260 1140 {}
N 1260 1140 1260 1260 {}
N 1260 1320 1260 1340 {}
N 1260 1340 1260 1400 {}
N 1260 1290 1280 1290 {}
N 1280 1290 1280 1340 {}
N 1280 1340 1260 1340 {}
N 1220 990 1200 990 {}
N 1200 990 1200 1140 {}
N 1200 1140 1200 1290 {}
N 1200 1290 1220 1290 {}
N 940 1200 1100 1200 {}
N 1100 1200 1100 1140 {}
N 1100 1140 1200 1140 {}
N 1260 1140 1560 1140 {}
N -1580 0 -1560 0 {}
N -1560 0 -1400 0 {}
N -1400 0 -320 0 {}
N -320 0 -200 0 {}
N -200 0 200 0 {}
N 200 0 320 0 {}
N -1560 900 -1340 900 {}
N -1340 900 -1000 900 {}
N -1000 900 20 900 {}
N 20 900 220 900 {}
N 220 900 580 900 {}
N 580 900 780 900 {}
N 780 900 1260 900 {}
N -1180 760 -1000 760 {}
N -330 1400 -240 1400 {}
N -600 1400 -510 1400 {}
N 1260 1400 1500 1400 {}
N -510 1400 -420 1400 {}
N -420 1400 -330 1400 {}
N -240 1400 -150 1400 {}
N -860 760 -790 760 {}
N -150 1400 20 1400 {}
N -1000 760 -930 760 {}
N -930 760 -860 760 {}
N -650 760 0 760 {}
N 0 760 1500 760 {}
N 20 1400 220 1400 {}
N 220 1400 380 1400 {}
N -790 760 -720 760 {}
N -720 760 -650 760 {}
N 380 1400 420 1400 {}
N 420 1400 580 1400 {}
N 580 1400 780 1400 {}
N -1000 1400 -860 1400 {}
N -860 1400 -600 1400 {}
N 780 1400 940 1400 {}
N 940 1400 1100 1400 {}
N 1100 1400 1260 1400 {}
N -1580 1400 -1340 1400 {}
N -1340 1400 -1000 1400 {}
C {iopin.sym} -1580 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1500 160 0 1 {name=p2 lab=RX}
C {iopin.sym} -1500 330 0 1 {name=p3 lab=S}
C {iopin.sym} -1500 520 0 1 {name=p4 lab=RR}
C {ipin.sym} -1500 1060 0 0 {name=p5 lab=CMP_EN}
C {ipin.sym} -1500 1200 0 0 {name=p6 lab=CLK}
C {iopin.sym} -1580 1400 0 1 {name=p7 lab=VSS}
C {opin.sym} 1560 1140 0 0 {name=p8 lab=DUTY_HI}
C {sky130_fd_pr/res_high_po.sym} -1400 90 0 0 {name=RPX
W=1.41
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1440 90 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1260 230 0 0 {name=CX model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1180 160 3 1 {name=RDA
W=0.69
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1180 120 1 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1080 230 0 0 {name=RDB
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} -1120 160 1 0 {name=l3 sig_type=std_logic lab=VFD}
C {lab_pin.sym} -1120 230 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1000 160 3 0 {name=RF1
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -930 220 0 0 {name=CF1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -930 160 1 0 {name=l5 sig_type=std_logic lab=F1}
C {sky130_fd_pr/res_high_po.sym} -860 160 3 0 {name=RF2
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -790 220 0 0 {name=CF2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -790 160 1 0 {name=l6 sig_type=std_logic lab=F2}
C {sky130_fd_pr/res_high_po.sym} -720 160 3 0 {name=RF3
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 220 0 0 {name=CF3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -1020 280 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -600 160 1 0 {name=l8 sig_type=std_logic lab=VF}
C {sky130_fd_pr/res_high_po.sym} -1400 450 0 0 {name=RPR
W=1.41
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1400 400 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1440 450 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1260 470 2 0 {name=CRR model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1180 520 3 0 {name=RRS
W=0.69
L=1.818
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} -1090 520 1 0 {name=l11 sig_type=std_logic lab=VTD}
C {sky130_fd_pr/res_high_po.sym} -1000 520 3 0 {name=RT1
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -930 580 0 0 {name=CT1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -930 520 1 0 {name=l12 sig_type=std_logic lab=T1}
C {sky130_fd_pr/res_high_po.sym} -860 520 3 0 {name=RT2
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -790 580 0 0 {name=CT2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} -790 520 1 0 {name=l13 sig_type=std_logic lab=T2}
C {sky130_fd_pr/res_high_po.sym} -720 520 3 0 {name=RT3
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 580 0 0 {name=CT3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 520 0 1 {name=l14 sig_type=std_logic lab=VT}
C {sky130_fd_pr/pfet_01v8.sym} -180 90 0 1 {name=ML3
L=0.5
W=64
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
C {sky130_fd_pr/pfet_01v8.sym} 180 90 0 0 {name=ML4
L=0.5
W=64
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
C {sky130_fd_pr/nfet_01v8.sym} -180 260 0 1 {name=ML1
L=0.5
W=64
nf=8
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
C {lab_pin.sym} -220 260 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 260 0 0 {name=ML2
L=0.5
W=64
nf=8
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
C {lab_pin.sym} 220 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -20 175 0 0 {name=MEQ1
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
C {lab_pin.sym} -60 175 0 0 {name=l17 sig_type=std_logic lab=CK}
C {lab_pin.sym} 60 175 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -200 180 0 0 {name=l19 sig_type=std_logic lab=QN}
C {lab_wire.sym} 320 180 0 1 {name=l20 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} -340 90 0 0 {name=MR1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 90 0 0 {name=l21 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 340 90 0 1 {name=MR2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 90 0 1 {name=l22 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} -420 330 0 0 {name=MR3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -400 260 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 330 0 0 {name=l24 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 420 330 0 1 {name=MR4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 260 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 330 0 1 {name=l26 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 1 1 {name=MEQ2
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
C {lab_pin.sym} 0 460 3 0 {name=l27 sig_type=std_logic lab=CK}
C {lab_pin.sym} 0 380 1 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -200 320 0 0 {name=l29 sig_type=std_logic lab=X1}
C {lab_wire.sym} 200 320 0 1 {name=l30 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_01v8.sym} -220 460 0 0 {name=MI1
L=1
W=128
nf=8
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
C {lab_pin.sym} -180 460 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 460 0 1 {name=MI2
L=1
W=128
nf=8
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
C {lab_pin.sym} 180 460 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 460 0 1 {name=l33 sig_type=std_logic lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} -20 610 0 0 {name=MT
L=0.15
W=16
nf=4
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
C {lab_wire.sym} -100 540 1 0 {name=l34 sig_type=std_logic lab=TL}
C {lab_pin.sym} -60 610 0 0 {name=l35 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} -1360 990 0 0 {name=MEP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1360 1290 0 0 {name=MEN
L=0.15
W=0.5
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
C {lab_wire.sym} -1260 1060 0 1 {name=l36 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} -1020 990 0 0 {name=MGP1
L=0.15
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} -1020 1100 0 0 {name=MGP2
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -1020 1290 0 0 {name=MGN1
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
C {sky130_fd_pr/nfet_01v8.sym} -880 1290 0 0 {name=MGN2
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
C {lab_wire.sym} -1000 1040 0 0 {name=l37 sig_type=std_logic lab=GX}
C {lab_pin.sym} -960 1100 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1060 1100 0 0 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -920 1290 1 0 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -760 1200 0 1 {name=l41 sig_type=std_logic lab=CK}
C {capa.sym} -600 1200 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} -600 1120 1 0 {name=l42 sig_type=std_logic lab=RX}
C {capa.sym} -510 1200 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} -510 1120 1 0 {name=l43 sig_type=std_logic lab=RR}
C {capa.sym} -420 1200 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} -420 1120 1 0 {name=l44 sig_type=std_logic lab=VF}
C {capa.sym} -330 1200 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} -330 1120 1 0 {name=l45 sig_type=std_logic lab=VT}
C {capa.sym} -240 1200 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} -240 1120 1 0 {name=l46 sig_type=std_logic lab=CK}
C {capa.sym} -150 1200 0 0 {name=Cw6 m=1 value=10f}
C {lab_pin.sym} -150 1120 1 0 {name=l47 sig_type=std_logic lab=DUTY_HI}
C {sky130_fd_pr/pfet_01v8.sym} 0 990 0 0 {name=MBP1
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1290 0 0 {name=MBN1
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
C {lab_pin.sym} -80 1140 0 0 {name=l48 sig_type=std_logic lab=QN}
C {sky130_fd_pr/pfet_01v8.sym} 200 990 0 0 {name=MS1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 240 1090 0 1 {name=MS2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 1290 0 0 {name=MS3
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 360 1290 0 0 {name=MS4
L=0.15
W=0.5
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
C {lab_wire.sym} 220 1040 0 0 {name=l49 sig_type=std_logic lab=SA}
C {lab_pin.sym} 200 1090 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1090 0 1 {name=l51 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 1290 1 0 {name=l52 sig_type=std_logic lab=QB}
C {lab_wire.sym} 120 1140 1 0 {name=l53 sig_type=std_logic lab=QNI}
C {lab_wire.sym} 420 1200 0 1 {name=l54 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 560 990 0 0 {name=MBP2
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 560 1290 0 0 {name=MBN2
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
C {lab_pin.sym} 480 1140 0 0 {name=l55 sig_type=std_logic lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 760 990 0 0 {name=MS5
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 1090 0 1 {name=MS6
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 1290 0 0 {name=MS7
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 920 1290 0 0 {name=MS8
L=0.15
W=0.5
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
C {lab_wire.sym} 780 1040 0 0 {name=l56 sig_type=std_logic lab=SB}
C {lab_pin.sym} 760 1090 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1090 0 1 {name=l58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 1290 1 0 {name=l59 sig_type=std_logic lab=Q}
C {lab_wire.sym} 680 1140 1 0 {name=l60 sig_type=std_logic lab=QPI}
C {sky130_fd_pr/pfet_01v8.sym} 1240 990 0 0 {name=MOP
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 1290 0 0 {name=MON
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
C {lab_wire.sym} 1100 1140 1 0 {name=l61 sig_type=std_logic lab=QB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1230 0 0 {name=CQ model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1230 0 0 {name=CQB model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
T {CQ, CQB: hold Q and QB against
the other's edge through the gate-drain
overlap (QB dipped to -0.10 V at ff -40 C)} 450 1300 0 0 0.2 0.2 {}
