v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=RX}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=S}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=CLK}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=CMP_EN}
C {opin.sym} -700 -160 0 0 {name=p7 lab=DUTY_HI}
C {iopin.sym} -700 -120 0 0 {name=p8 lab=RR}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RPX
W=1.41
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=VDD}
C {lab_pin.sym} 0 -50 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 30 0 50 {lab=RX}
C {lab_pin.sym} 0 50 2 0 {name=l2 sig_type=std_logic lab=RX}
N -20 0 -40 0 {lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {replica load, G R_P about 13 at trip} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RPR
W=1.41
L=19.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 -30 200 -50 {lab=VDD}
C {lab_pin.sym} 200 -50 2 0 {name=l4 sig_type=std_logic lab=VDD}
N 200 30 200 50 {lab=RR}
C {lab_pin.sym} 200 50 2 0 {name=l5 sig_type=std_logic lab=RR}
N 180 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {reference load, 8 % over RPX, centres the extracted trip} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CX model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 400 -30 400 -50 {lab=RX}
C {lab_pin.sym} 400 -50 2 0 {name=l7 sig_type=std_logic lab=RX}
N 400 30 400 50 {lab=S}
C {lab_pin.sym} 400 50 2 0 {name=l8 sig_type=std_logic lab=S}
T {2LO ripple to S, RX about 60 mV} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CRR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 600 -30 600 -50 {lab=RR}
C {lab_pin.sym} 600 -50 2 0 {name=l9 sig_type=std_logic lab=RR}
N 600 30 600 50 {lab=S}
C {lab_pin.sym} 600 50 2 0 {name=l10 sig_type=std_logic lab=S}
T {same as CX} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RDA
W=0.69
L=2
model=res_high_po
spiceprefix=X
mult=1}
N 800 -30 800 -50 {lab=RX}
C {lab_pin.sym} 800 -50 2 0 {name=l11 sig_type=std_logic lab=RX}
N 800 30 800 50 {lab=VFD}
C {lab_pin.sym} 800 50 2 0 {name=l12 sig_type=std_logic lab=VFD}
N 780 0 760 0 {lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {divider top, 50 % plus 1/2 LSB} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RDB
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 1000 -30 1000 -50 {lab=VFD}
C {lab_pin.sym} 1000 -50 2 0 {name=l14 sig_type=std_logic lab=VFD}
N 1000 30 1000 50 {lab=S}
C {lab_pin.sym} 1000 50 2 0 {name=l15 sig_type=std_logic lab=S}
N 980 0 960 0 {lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {divider bottom, VF below VT when both pairs are off} 940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RF1
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 0 270 0 250 {lab=VFD}
C {lab_pin.sym} 0 250 2 0 {name=l17 sig_type=std_logic lab=VFD}
N 0 330 0 350 {lab=F1}
C {lab_pin.sym} 0 350 2 0 {name=l18 sig_type=std_logic lab=F1}
N -20 300 -40 300 {lab=VSS}
C {lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {2LO ripple filter} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CF1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 200 270 200 250 {lab=F1}
C {lab_pin.sym} 200 250 2 0 {name=l20 sig_type=std_logic lab=F1}
N 200 330 200 350 {lab=VSS}
C {lab_pin.sym} 200 350 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {pole near 250 MHz} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RF2
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 400 270 400 250 {lab=F1}
C {lab_pin.sym} 400 250 2 0 {name=l22 sig_type=std_logic lab=F1}
N 400 330 400 350 {lab=F2}
C {lab_pin.sym} 400 350 2 0 {name=l23 sig_type=std_logic lab=F2}
N 380 300 360 300 {lab=VSS}
C {lab_pin.sym} 360 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CF2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 600 270 600 250 {lab=F2}
C {lab_pin.sym} 600 250 2 0 {name=l25 sig_type=std_logic lab=F2}
N 600 330 600 350 {lab=VSS}
C {lab_pin.sym} 600 350 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RF3
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 800 270 800 250 {lab=F2}
C {lab_pin.sym} 800 250 2 0 {name=l27 sig_type=std_logic lab=F2}
N 800 330 800 350 {lab=VF}
C {lab_pin.sym} 800 350 2 0 {name=l28 sig_type=std_logic lab=VF}
N 780 300 760 300 {lab=VSS}
C {lab_pin.sym} 760 300 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CF3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1000 270 1000 250 {lab=VF}
C {lab_pin.sym} 1000 250 2 0 {name=l30 sig_type=std_logic lab=VF}
N 1000 330 1000 350 {lab=VSS}
C {lab_pin.sym} 1000 350 2 0 {name=l31 sig_type=std_logic lab=VSS}
T {holds kickback of large pair} 940 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RRS
W=0.69
L=1.818
model=res_high_po
spiceprefix=X
mult=1}
N 0 570 0 550 {lab=RR}
C {lab_pin.sym} 0 550 2 0 {name=l32 sig_type=std_logic lab=RR}
N 0 630 0 650 {lab=VTD}
C {lab_pin.sym} 0 650 2 0 {name=l33 sig_type=std_logic lab=VTD}
N -20 600 -40 600 {lab=VSS}
C {lab_pin.sym} -40 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {equals divider source R, kickback alike} -60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RT1
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 200 570 200 550 {lab=VTD}
C {lab_pin.sym} 200 550 2 0 {name=l35 sig_type=std_logic lab=VTD}
N 200 630 200 650 {lab=T1}
C {lab_pin.sym} 200 650 2 0 {name=l36 sig_type=std_logic lab=T1}
N 180 600 160 600 {lab=VSS}
C {lab_pin.sym} 160 600 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {same filter as VF} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CT1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 400 570 400 550 {lab=T1}
C {lab_pin.sym} 400 550 2 0 {name=l38 sig_type=std_logic lab=T1}
N 400 630 400 650 {lab=VSS}
C {lab_pin.sym} 400 650 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RT2
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 600 570 600 550 {lab=T1}
C {lab_pin.sym} 600 550 2 0 {name=l40 sig_type=std_logic lab=T1}
N 600 630 600 650 {lab=T2}
C {lab_pin.sym} 600 650 2 0 {name=l41 sig_type=std_logic lab=T2}
N 580 600 560 600 {lab=VSS}
C {lab_pin.sym} 560 600 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CT2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 800 570 800 550 {lab=T2}
C {lab_pin.sym} 800 550 2 0 {name=l43 sig_type=std_logic lab=T2}
N 800 630 800 650 {lab=VSS}
C {lab_pin.sym} 800 650 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RT3
W=0.69
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
N 1000 570 1000 550 {lab=T2}
C {lab_pin.sym} 1000 550 2 0 {name=l45 sig_type=std_logic lab=T2}
N 1000 630 1000 650 {lab=VT}
C {lab_pin.sym} 1000 650 2 0 {name=l46 sig_type=std_logic lab=VT}
N 980 600 960 600 {lab=VSS}
C {lab_pin.sym} 960 600 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CT3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1200 570 1200 550 {lab=VT}
C {lab_pin.sym} 1200 550 2 0 {name=l48 sig_type=std_logic lab=VT}
N 1200 630 1200 650 {lab=VSS}
C {lab_pin.sym} 1200 650 2 0 {name=l49 sig_type=std_logic lab=VSS}
T {same as CF3} 1140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MEP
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
N 20 870 20 850 {lab=VDD}
C {lab_pin.sym} 20 850 2 0 {name=l50 sig_type=std_logic lab=VDD}
N -20 900 -40 900 {lab=CMP_EN}
C {lab_pin.sym} -40 900 0 0 {name=l51 sig_type=std_logic lab=CMP_EN}
N 20 930 20 950 {lab=ENB}
C {lab_pin.sym} 20 950 2 0 {name=l52 sig_type=std_logic lab=ENB}
N 20 900 40 900 {lab=VDD}
C {lab_pin.sym} 40 900 2 0 {name=l53 sig_type=std_logic lab=VDD}
T {enable inverter} -60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MEN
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
N 220 870 220 850 {lab=ENB}
C {lab_pin.sym} 220 850 2 0 {name=l54 sig_type=std_logic lab=ENB}
N 180 900 160 900 {lab=CMP_EN}
C {lab_pin.sym} 160 900 0 0 {name=l55 sig_type=std_logic lab=CMP_EN}
N 220 930 220 950 {lab=VSS}
C {lab_pin.sym} 220 950 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 220 900 240 900 {lab=VSS}
C {lab_pin.sym} 240 900 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MGP1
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
N 420 870 420 850 {lab=VDD}
C {lab_pin.sym} 420 850 2 0 {name=l58 sig_type=std_logic lab=VDD}
N 380 900 360 900 {lab=CLK}
C {lab_pin.sym} 360 900 0 0 {name=l59 sig_type=std_logic lab=CLK}
N 420 930 420 950 {lab=GX}
C {lab_pin.sym} 420 950 2 0 {name=l60 sig_type=std_logic lab=GX}
N 420 900 440 900 {lab=VDD}
C {lab_pin.sym} 440 900 2 0 {name=l61 sig_type=std_logic lab=VDD}
T {NOR gives strobe CK} 340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MGP2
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
N 620 870 620 850 {lab=GX}
C {lab_pin.sym} 620 850 2 0 {name=l62 sig_type=std_logic lab=GX}
N 580 900 560 900 {lab=ENB}
C {lab_pin.sym} 560 900 0 0 {name=l63 sig_type=std_logic lab=ENB}
N 620 930 620 950 {lab=CK}
C {lab_pin.sym} 620 950 2 0 {name=l64 sig_type=std_logic lab=CK}
N 620 900 640 900 {lab=VDD}
C {lab_pin.sym} 640 900 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MGN1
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
N 820 870 820 850 {lab=CK}
C {lab_pin.sym} 820 850 2 0 {name=l66 sig_type=std_logic lab=CK}
N 780 900 760 900 {lab=CLK}
C {lab_pin.sym} 760 900 0 0 {name=l67 sig_type=std_logic lab=CLK}
N 820 930 820 950 {lab=VSS}
C {lab_pin.sym} 820 950 2 0 {name=l68 sig_type=std_logic lab=VSS}
N 820 900 840 900 {lab=VSS}
C {lab_pin.sym} 840 900 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MGN2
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
N 1020 870 1020 850 {lab=CK}
C {lab_pin.sym} 1020 850 2 0 {name=l70 sig_type=std_logic lab=CK}
N 980 900 960 900 {lab=ENB}
C {lab_pin.sym} 960 900 0 0 {name=l71 sig_type=std_logic lab=ENB}
N 1020 930 1020 950 {lab=VSS}
C {lab_pin.sym} 1020 950 2 0 {name=l72 sig_type=std_logic lab=VSS}
N 1020 900 1040 900 {lab=VSS}
C {lab_pin.sym} 1040 900 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MT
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
N 20 1170 20 1150 {lab=TL}
C {lab_pin.sym} 20 1150 2 0 {name=l74 sig_type=std_logic lab=TL}
N -20 1200 -40 1200 {lab=CK}
C {lab_pin.sym} -40 1200 0 0 {name=l75 sig_type=std_logic lab=CK}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 2 0 {name=l76 sig_type=std_logic lab=VSS}
N 20 1200 40 1200 {lab=VSS}
C {lab_pin.sym} 40 1200 2 0 {name=l77 sig_type=std_logic lab=VSS}
T {tail, fast decision} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MI1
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
N 220 1170 220 1150 {lab=X1}
C {lab_pin.sym} 220 1150 2 0 {name=l78 sig_type=std_logic lab=X1}
N 180 1200 160 1200 {lab=VT}
C {lab_pin.sym} 160 1200 0 0 {name=l79 sig_type=std_logic lab=VT}
N 220 1230 220 1250 {lab=TL}
C {lab_pin.sym} 220 1250 2 0 {name=l80 sig_type=std_logic lab=TL}
N 220 1200 240 1200 {lab=VSS}
C {lab_pin.sym} 240 1200 2 0 {name=l81 sig_type=std_logic lab=VSS}
T {input pair, 0.9 mV 3 sigma} 140 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MI2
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
N 420 1170 420 1150 {lab=X2}
C {lab_pin.sym} 420 1150 2 0 {name=l82 sig_type=std_logic lab=X2}
N 380 1200 360 1200 {lab=VF}
C {lab_pin.sym} 360 1200 0 0 {name=l83 sig_type=std_logic lab=VF}
N 420 1230 420 1250 {lab=TL}
C {lab_pin.sym} 420 1250 2 0 {name=l84 sig_type=std_logic lab=TL}
N 420 1200 440 1200 {lab=VSS}
C {lab_pin.sym} 440 1200 2 0 {name=l85 sig_type=std_logic lab=VSS}
T {matched to MI1} 340 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=ML1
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
N 620 1170 620 1150 {lab=QN}
C {lab_pin.sym} 620 1150 2 0 {name=l86 sig_type=std_logic lab=QN}
N 580 1200 560 1200 {lab=QP}
C {lab_pin.sym} 560 1200 0 0 {name=l87 sig_type=std_logic lab=QP}
N 620 1230 620 1250 {lab=X1}
C {lab_pin.sym} 620 1250 2 0 {name=l88 sig_type=std_logic lab=X1}
N 620 1200 640 1200 {lab=VSS}
C {lab_pin.sym} 640 1200 2 0 {name=l89 sig_type=std_logic lab=VSS}
T {latch n, wide so its offset is under the pair's} 540 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=ML2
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
N 820 1170 820 1150 {lab=QP}
C {lab_pin.sym} 820 1150 2 0 {name=l90 sig_type=std_logic lab=QP}
N 780 1200 760 1200 {lab=QN}
C {lab_pin.sym} 760 1200 0 0 {name=l91 sig_type=std_logic lab=QN}
N 820 1230 820 1250 {lab=X2}
C {lab_pin.sym} 820 1250 2 0 {name=l92 sig_type=std_logic lab=X2}
N 820 1200 840 1200 {lab=VSS}
C {lab_pin.sym} 840 1200 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=ML3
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
N 1020 1170 1020 1150 {lab=VDD}
C {lab_pin.sym} 1020 1150 2 0 {name=l94 sig_type=std_logic lab=VDD}
N 980 1200 960 1200 {lab=QP}
C {lab_pin.sym} 960 1200 0 0 {name=l95 sig_type=std_logic lab=QP}
N 1020 1230 1020 1250 {lab=QN}
C {lab_pin.sym} 1020 1250 2 0 {name=l96 sig_type=std_logic lab=QN}
N 1020 1200 1040 1200 {lab=VDD}
C {lab_pin.sym} 1040 1200 2 0 {name=l97 sig_type=std_logic lab=VDD}
T {latch p, same area as latch n} 940 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=ML4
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
N 1220 1170 1220 1150 {lab=VDD}
C {lab_pin.sym} 1220 1150 2 0 {name=l98 sig_type=std_logic lab=VDD}
N 1180 1200 1160 1200 {lab=QN}
C {lab_pin.sym} 1160 1200 0 0 {name=l99 sig_type=std_logic lab=QN}
N 1220 1230 1220 1250 {lab=QP}
C {lab_pin.sym} 1220 1250 2 0 {name=l100 sig_type=std_logic lab=QP}
N 1220 1200 1240 1200 {lab=VDD}
C {lab_pin.sym} 1240 1200 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MR1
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
N 20 1470 20 1450 {lab=VDD}
C {lab_pin.sym} 20 1450 2 0 {name=l102 sig_type=std_logic lab=VDD}
N -20 1500 -40 1500 {lab=CK}
C {lab_pin.sym} -40 1500 0 0 {name=l103 sig_type=std_logic lab=CK}
N 20 1530 20 1550 {lab=QN}
C {lab_pin.sym} 20 1550 2 0 {name=l104 sig_type=std_logic lab=QN}
N 20 1500 40 1500 {lab=VDD}
C {lab_pin.sym} 40 1500 2 0 {name=l105 sig_type=std_logic lab=VDD}
T {precharge high} -60 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MR2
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
N 220 1470 220 1450 {lab=VDD}
C {lab_pin.sym} 220 1450 2 0 {name=l106 sig_type=std_logic lab=VDD}
N 180 1500 160 1500 {lab=CK}
C {lab_pin.sym} 160 1500 0 0 {name=l107 sig_type=std_logic lab=CK}
N 220 1530 220 1550 {lab=QP}
C {lab_pin.sym} 220 1550 2 0 {name=l108 sig_type=std_logic lab=QP}
N 220 1500 240 1500 {lab=VDD}
C {lab_pin.sym} 240 1500 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MR3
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
N 420 1470 420 1450 {lab=VDD}
C {lab_pin.sym} 420 1450 2 0 {name=l110 sig_type=std_logic lab=VDD}
N 380 1500 360 1500 {lab=CK}
C {lab_pin.sym} 360 1500 0 0 {name=l111 sig_type=std_logic lab=CK}
N 420 1530 420 1550 {lab=X1}
C {lab_pin.sym} 420 1550 2 0 {name=l112 sig_type=std_logic lab=X1}
N 420 1500 440 1500 {lab=VDD}
C {lab_pin.sym} 440 1500 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MR4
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
N 620 1470 620 1450 {lab=VDD}
C {lab_pin.sym} 620 1450 2 0 {name=l114 sig_type=std_logic lab=VDD}
N 580 1500 560 1500 {lab=CK}
C {lab_pin.sym} 560 1500 0 0 {name=l115 sig_type=std_logic lab=CK}
N 620 1530 620 1550 {lab=X2}
C {lab_pin.sym} 620 1550 2 0 {name=l116 sig_type=std_logic lab=X2}
N 620 1500 640 1500 {lab=VDD}
C {lab_pin.sym} 640 1500 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MBP1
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
N 20 1770 20 1750 {lab=VDD}
C {lab_pin.sym} 20 1750 2 0 {name=l118 sig_type=std_logic lab=VDD}
N -20 1800 -40 1800 {lab=QN}
C {lab_pin.sym} -40 1800 0 0 {name=l119 sig_type=std_logic lab=QN}
N 20 1830 20 1850 {lab=QNI}
C {lab_pin.sym} 20 1850 2 0 {name=l120 sig_type=std_logic lab=QNI}
N 20 1800 40 1800 {lab=VDD}
C {lab_pin.sym} 40 1800 2 0 {name=l121 sig_type=std_logic lab=VDD}
T {buffer, so latch nodes see equal loads} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MBN1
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
N 220 1770 220 1750 {lab=QNI}
C {lab_pin.sym} 220 1750 2 0 {name=l122 sig_type=std_logic lab=QNI}
N 180 1800 160 1800 {lab=QN}
C {lab_pin.sym} 160 1800 0 0 {name=l123 sig_type=std_logic lab=QN}
N 220 1830 220 1850 {lab=VSS}
C {lab_pin.sym} 220 1850 2 0 {name=l124 sig_type=std_logic lab=VSS}
N 220 1800 240 1800 {lab=VSS}
C {lab_pin.sym} 240 1800 2 0 {name=l125 sig_type=std_logic lab=VSS}
T {low trip, ignores common-mode dip} 140 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MBP2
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
N 420 1770 420 1750 {lab=VDD}
C {lab_pin.sym} 420 1750 2 0 {name=l126 sig_type=std_logic lab=VDD}
N 380 1800 360 1800 {lab=QP}
C {lab_pin.sym} 360 1800 0 0 {name=l127 sig_type=std_logic lab=QP}
N 420 1830 420 1850 {lab=QPI}
C {lab_pin.sym} 420 1850 2 0 {name=l128 sig_type=std_logic lab=QPI}
N 420 1800 440 1800 {lab=VDD}
C {lab_pin.sym} 440 1800 2 0 {name=l129 sig_type=std_logic lab=VDD}
T {same as MBP1} 340 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MBN2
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
N 620 1770 620 1750 {lab=QPI}
C {lab_pin.sym} 620 1750 2 0 {name=l130 sig_type=std_logic lab=QPI}
N 580 1800 560 1800 {lab=QP}
C {lab_pin.sym} 560 1800 0 0 {name=l131 sig_type=std_logic lab=QP}
N 620 1830 620 1850 {lab=VSS}
C {lab_pin.sym} 620 1850 2 0 {name=l132 sig_type=std_logic lab=VSS}
N 620 1800 640 1800 {lab=VSS}
C {lab_pin.sym} 640 1800 2 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MS1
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
N 20 2070 20 2050 {lab=VDD}
C {lab_pin.sym} 20 2050 2 0 {name=l134 sig_type=std_logic lab=VDD}
N -20 2100 -40 2100 {lab=QNI}
C {lab_pin.sym} -40 2100 0 0 {name=l135 sig_type=std_logic lab=QNI}
N 20 2130 20 2150 {lab=SA}
C {lab_pin.sym} 20 2150 2 0 {name=l136 sig_type=std_logic lab=SA}
N 20 2100 40 2100 {lab=VDD}
C {lab_pin.sym} 40 2100 2 0 {name=l137 sig_type=std_logic lab=VDD}
T {SR latch, NOR pair} -60 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MS2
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
N 220 2070 220 2050 {lab=SA}
C {lab_pin.sym} 220 2050 2 0 {name=l138 sig_type=std_logic lab=SA}
N 180 2100 160 2100 {lab=QB}
C {lab_pin.sym} 160 2100 0 0 {name=l139 sig_type=std_logic lab=QB}
N 220 2130 220 2150 {lab=Q}
C {lab_pin.sym} 220 2150 2 0 {name=l140 sig_type=std_logic lab=Q}
N 220 2100 240 2100 {lab=VDD}
C {lab_pin.sym} 240 2100 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MS3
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
N 420 2070 420 2050 {lab=Q}
C {lab_pin.sym} 420 2050 2 0 {name=l142 sig_type=std_logic lab=Q}
N 380 2100 360 2100 {lab=QNI}
C {lab_pin.sym} 360 2100 0 0 {name=l143 sig_type=std_logic lab=QNI}
N 420 2130 420 2150 {lab=VSS}
C {lab_pin.sym} 420 2150 2 0 {name=l144 sig_type=std_logic lab=VSS}
N 420 2100 440 2100 {lab=VSS}
C {lab_pin.sym} 440 2100 2 0 {name=l145 sig_type=std_logic lab=VSS}
T {Q low on QN low} 340 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MS4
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
N 620 2070 620 2050 {lab=Q}
C {lab_pin.sym} 620 2050 2 0 {name=l146 sig_type=std_logic lab=Q}
N 580 2100 560 2100 {lab=QB}
C {lab_pin.sym} 560 2100 0 0 {name=l147 sig_type=std_logic lab=QB}
N 620 2130 620 2150 {lab=VSS}
C {lab_pin.sym} 620 2150 2 0 {name=l148 sig_type=std_logic lab=VSS}
N 620 2100 640 2100 {lab=VSS}
C {lab_pin.sym} 640 2100 2 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MS5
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
N 820 2070 820 2050 {lab=VDD}
C {lab_pin.sym} 820 2050 2 0 {name=l150 sig_type=std_logic lab=VDD}
N 780 2100 760 2100 {lab=QPI}
C {lab_pin.sym} 760 2100 0 0 {name=l151 sig_type=std_logic lab=QPI}
N 820 2130 820 2150 {lab=SB}
C {lab_pin.sym} 820 2150 2 0 {name=l152 sig_type=std_logic lab=SB}
N 820 2100 840 2100 {lab=VDD}
C {lab_pin.sym} 840 2100 2 0 {name=l153 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2100 0 0 {name=MS6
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
N 1020 2070 1020 2050 {lab=SB}
C {lab_pin.sym} 1020 2050 2 0 {name=l154 sig_type=std_logic lab=SB}
N 980 2100 960 2100 {lab=Q}
C {lab_pin.sym} 960 2100 0 0 {name=l155 sig_type=std_logic lab=Q}
N 1020 2130 1020 2150 {lab=QB}
C {lab_pin.sym} 1020 2150 2 0 {name=l156 sig_type=std_logic lab=QB}
N 1020 2100 1040 2100 {lab=VDD}
C {lab_pin.sym} 1040 2100 2 0 {name=l157 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MS7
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
N 1220 2070 1220 2050 {lab=QB}
C {lab_pin.sym} 1220 2050 2 0 {name=l158 sig_type=std_logic lab=QB}
N 1180 2100 1160 2100 {lab=QPI}
C {lab_pin.sym} 1160 2100 0 0 {name=l159 sig_type=std_logic lab=QPI}
N 1220 2130 1220 2150 {lab=VSS}
C {lab_pin.sym} 1220 2150 2 0 {name=l160 sig_type=std_logic lab=VSS}
N 1220 2100 1240 2100 {lab=VSS}
C {lab_pin.sym} 1240 2100 2 0 {name=l161 sig_type=std_logic lab=VSS}
T {QB low on QP low} 1140 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MS8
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
N 1420 2070 1420 2050 {lab=QB}
C {lab_pin.sym} 1420 2050 2 0 {name=l162 sig_type=std_logic lab=QB}
N 1380 2100 1360 2100 {lab=Q}
C {lab_pin.sym} 1360 2100 0 0 {name=l163 sig_type=std_logic lab=Q}
N 1420 2130 1420 2150 {lab=VSS}
C {lab_pin.sym} 1420 2150 2 0 {name=l164 sig_type=std_logic lab=VSS}
N 1420 2100 1440 2100 {lab=VSS}
C {lab_pin.sym} 1440 2100 2 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=MOP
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
N 1620 2070 1620 2050 {lab=VDD}
C {lab_pin.sym} 1620 2050 2 0 {name=l166 sig_type=std_logic lab=VDD}
N 1580 2100 1560 2100 {lab=QB}
C {lab_pin.sym} 1560 2100 0 0 {name=l167 sig_type=std_logic lab=QB}
N 1620 2130 1620 2150 {lab=DUTY_HI}
C {lab_pin.sym} 1620 2150 2 0 {name=l168 sig_type=std_logic lab=DUTY_HI}
N 1620 2100 1640 2100 {lab=VDD}
C {lab_pin.sym} 1640 2100 2 0 {name=l169 sig_type=std_logic lab=VDD}
T {output, high if VF above VT} 1540 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MON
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
N 1820 2070 1820 2050 {lab=DUTY_HI}
C {lab_pin.sym} 1820 2050 2 0 {name=l170 sig_type=std_logic lab=DUTY_HI}
N 1780 2100 1760 2100 {lab=QB}
C {lab_pin.sym} 1760 2100 0 0 {name=l171 sig_type=std_logic lab=QB}
N 1820 2130 1820 2150 {lab=VSS}
C {lab_pin.sym} 1820 2150 2 0 {name=l172 sig_type=std_logic lab=VSS}
N 1820 2100 1840 2100 {lab=VSS}
C {lab_pin.sym} 1840 2100 2 0 {name=l173 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2400 0 0 {name=Cw1 m=1 value=10f}
N 0 2370 0 2350 {lab=RX}
C {lab_pin.sym} 0 2350 2 0 {name=l174 sig_type=std_logic lab=RX}
N 0 2430 0 2450 {lab=VSS}
C {lab_pin.sym} 0 2450 2 0 {name=l175 sig_type=std_logic lab=VSS}
T {wire est.} -60 2470 0 0 0.2 0.2 {}
C {capa.sym} 200 2400 0 0 {name=Cw2 m=1 value=10f}
N 200 2370 200 2350 {lab=RR}
C {lab_pin.sym} 200 2350 2 0 {name=l176 sig_type=std_logic lab=RR}
N 200 2430 200 2450 {lab=VSS}
C {lab_pin.sym} 200 2450 2 0 {name=l177 sig_type=std_logic lab=VSS}
T {wire est.} 140 2470 0 0 0.2 0.2 {}
C {capa.sym} 400 2400 0 0 {name=Cw3 m=1 value=10f}
N 400 2370 400 2350 {lab=VF}
C {lab_pin.sym} 400 2350 2 0 {name=l178 sig_type=std_logic lab=VF}
N 400 2430 400 2450 {lab=VSS}
C {lab_pin.sym} 400 2450 2 0 {name=l179 sig_type=std_logic lab=VSS}
T {wire est.} 340 2470 0 0 0.2 0.2 {}
C {capa.sym} 600 2400 0 0 {name=Cw4 m=1 value=10f}
N 600 2370 600 2350 {lab=VT}
C {lab_pin.sym} 600 2350 2 0 {name=l180 sig_type=std_logic lab=VT}
N 600 2430 600 2450 {lab=VSS}
C {lab_pin.sym} 600 2450 2 0 {name=l181 sig_type=std_logic lab=VSS}
T {wire est.} 540 2470 0 0 0.2 0.2 {}
C {capa.sym} 800 2400 0 0 {name=Cw5 m=1 value=10f}
N 800 2370 800 2350 {lab=CK}
C {lab_pin.sym} 800 2350 2 0 {name=l182 sig_type=std_logic lab=CK}
N 800 2430 800 2450 {lab=VSS}
C {lab_pin.sym} 800 2450 2 0 {name=l183 sig_type=std_logic lab=VSS}
T {wire est.} 740 2470 0 0 0.2 0.2 {}
C {capa.sym} 1000 2400 0 0 {name=Cw6 m=1 value=10f}
N 1000 2370 1000 2350 {lab=DUTY_HI}
C {lab_pin.sym} 1000 2350 2 0 {name=l184 sig_type=std_logic lab=DUTY_HI}
N 1000 2430 1000 2450 {lab=VSS}
C {lab_pin.sym} 1000 2450 2 0 {name=l185 sig_type=std_logic lab=VSS}
T {wire est.} 940 2470 0 0 0.2 0.2 {}
