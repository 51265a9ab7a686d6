v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=S}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=FBP}
C {iopin.sym} -400 20 0 0 {name=p9 lab=FBN}
C {opin.sym} -400 60 0 0 {name=p10 lab=CMA}
C {ipin.sym} -400 100 0 0 {name=p11 lab=CMB}
C {ipin.sym} -400 140 0 0 {name=p12 lab=VBF}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP
W=2
L=6.2
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=INP}
C {lab_pin.sym} 0 -50 2 0 {name=l1 sig_type=std_logic lab=INP}
N 0 30 0 50 {lab=XP}
C {lab_pin.sym} 0 50 2 0 {name=l2 sig_type=std_logic lab=XP}
N -20 0 -40 0 {lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {Rin, RF-blocking input} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RFP
W=1
L=27
model=res_high_po
spiceprefix=X
mult=1}
N 200 -30 200 -50 {lab=XP}
C {lab_pin.sym} 200 -50 2 0 {name=l4 sig_type=std_logic lab=XP}
N 200 30 200 50 {lab=FBP}
C {lab_pin.sym} 200 50 2 0 {name=l5 sig_type=std_logic lab=FBP}
N 180 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RF, sets 16 dB} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1P
L=0.18
W=20
nf=5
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
N 420 -30 420 -50 {lab=BP}
C {lab_pin.sym} 420 -50 2 0 {name=l7 sig_type=std_logic lab=BP}
N 380 0 360 0 {lab=XP}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=XP}
N 420 30 420 50 {lab=VSS}
C {lab_pin.sym} 420 50 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 420 0 440 0 {lab=VSS}
C {lab_pin.sym} 440 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {input nfet, gm for 1 GHz GBW} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNCP
L=0.18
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
N 620 -30 620 -50 {lab=BP}
C {lab_pin.sym} 620 -50 2 0 {name=l11 sig_type=std_logic lab=BP}
N 580 0 560 0 {lab=CMB}
C {lab_pin.sym} 560 0 0 0 {name=l12 sig_type=std_logic lab=CMB}
N 620 30 620 50 {lab=VSS}
C {lab_pin.sym} 620 50 2 0 {name=l13 sig_type=std_logic lab=VSS}
N 620 0 640 0 {lab=VSS}
C {lab_pin.sym} 640 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {CM trim, a fifth of MN1} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2P
L=0.25
W=20
nf=5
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
N 820 -30 820 -50 {lab=OUTP}
C {lab_pin.sym} 820 -50 2 0 {name=l15 sig_type=std_logic lab=OUTP}
N 780 0 760 0 {lab=VBN}
C {lab_pin.sym} 760 0 0 0 {name=l16 sig_type=std_logic lab=VBN}
N 820 30 820 50 {lab=BP}
C {lab_pin.sym} 820 50 2 0 {name=l17 sig_type=std_logic lab=BP}
N 820 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {nfet cascode for gain} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2P
L=0.25
W=80
nf=20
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
N 1020 30 1020 50 {lab=OUTP}
C {lab_pin.sym} 1020 50 2 0 {name=l19 sig_type=std_logic lab=OUTP}
N 980 0 960 0 {lab=VBPC}
C {lab_pin.sym} 960 0 0 0 {name=l20 sig_type=std_logic lab=VBPC}
N 1020 -30 1020 -50 {lab=AP}
C {lab_pin.sym} 1020 -50 2 0 {name=l21 sig_type=std_logic lab=AP}
N 1020 0 1040 0 {lab=VDD}
C {lab_pin.sym} 1040 0 2 0 {name=l22 sig_type=std_logic lab=VDD}
T {pfet cascode for gain} 940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1P
L=0.15
W=80
nf=20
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
N 1220 30 1220 50 {lab=AP}
C {lab_pin.sym} 1220 50 2 0 {name=l23 sig_type=std_logic lab=AP}
N 1180 0 1160 0 {lab=GP}
C {lab_pin.sym} 1160 0 0 0 {name=l24 sig_type=std_logic lab=GP}
N 1220 -30 1220 -50 {lab=VDD}
C {lab_pin.sym} 1220 -50 2 0 {name=l25 sig_type=std_logic lab=VDD}
N 1220 0 1240 0 {lab=VDD}
C {lab_pin.sym} 1240 0 2 0 {name=l26 sig_type=std_logic lab=VDD}
T {input pfet, gate AC-coupled} 1140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1400 -30 1400 -50 {lab=XP}
C {lab_pin.sym} 1400 -50 2 0 {name=l27 sig_type=std_logic lab=XP}
N 1400 30 1400 50 {lab=GP}
C {lab_pin.sym} 1400 50 2 0 {name=l28 sig_type=std_logic lab=GP}
T {couples X to pfet gate} 1340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RGP
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 0 190 0 170 {lab=VBPB}
C {lab_pin.sym} 0 170 2 0 {name=l29 sig_type=std_logic lab=VBPB}
N 0 250 0 270 {lab=GP}
C {lab_pin.sym} 0 270 2 0 {name=l30 sig_type=std_logic lab=GP}
N -20 220 -40 220 {lab=VSS}
C {lab_pin.sym} -40 220 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {pfet gate bias, 4 MHz corner} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=RINN
W=2
L=6.2
model=res_high_po
spiceprefix=X
mult=1}
N 200 190 200 170 {lab=INN}
C {lab_pin.sym} 200 170 2 0 {name=l32 sig_type=std_logic lab=INN}
N 200 250 200 270 {lab=XN}
C {lab_pin.sym} 200 270 2 0 {name=l33 sig_type=std_logic lab=XN}
N 180 220 160 220 {lab=VSS}
C {lab_pin.sym} 160 220 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Rin, RF-blocking input} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=RFN
W=1
L=27
model=res_high_po
spiceprefix=X
mult=1}
N 400 190 400 170 {lab=XN}
C {lab_pin.sym} 400 170 2 0 {name=l35 sig_type=std_logic lab=XN}
N 400 250 400 270 {lab=FBN}
C {lab_pin.sym} 400 270 2 0 {name=l36 sig_type=std_logic lab=FBN}
N 380 220 360 220 {lab=VSS}
C {lab_pin.sym} 360 220 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {RF, sets 16 dB} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN1N
L=0.18
W=20
nf=5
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
N 620 190 620 170 {lab=BN}
C {lab_pin.sym} 620 170 2 0 {name=l38 sig_type=std_logic lab=BN}
N 580 220 560 220 {lab=XN}
C {lab_pin.sym} 560 220 0 0 {name=l39 sig_type=std_logic lab=XN}
N 620 250 620 270 {lab=VSS}
C {lab_pin.sym} 620 270 2 0 {name=l40 sig_type=std_logic lab=VSS}
N 620 220 640 220 {lab=VSS}
C {lab_pin.sym} 640 220 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {input nfet, gm for 1 GHz GBW} 540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MNCN
L=0.18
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
N 820 190 820 170 {lab=BN}
C {lab_pin.sym} 820 170 2 0 {name=l42 sig_type=std_logic lab=BN}
N 780 220 760 220 {lab=CMB}
C {lab_pin.sym} 760 220 0 0 {name=l43 sig_type=std_logic lab=CMB}
N 820 250 820 270 {lab=VSS}
C {lab_pin.sym} 820 270 2 0 {name=l44 sig_type=std_logic lab=VSS}
N 820 220 840 220 {lab=VSS}
C {lab_pin.sym} 840 220 2 0 {name=l45 sig_type=std_logic lab=VSS}
T {CM trim, a fifth of MN1} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MN2N
L=0.25
W=20
nf=5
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
N 1020 190 1020 170 {lab=OUTN}
C {lab_pin.sym} 1020 170 2 0 {name=l46 sig_type=std_logic lab=OUTN}
N 980 220 960 220 {lab=VBN}
C {lab_pin.sym} 960 220 0 0 {name=l47 sig_type=std_logic lab=VBN}
N 1020 250 1020 270 {lab=BN}
C {lab_pin.sym} 1020 270 2 0 {name=l48 sig_type=std_logic lab=BN}
N 1020 220 1040 220 {lab=VSS}
C {lab_pin.sym} 1040 220 2 0 {name=l49 sig_type=std_logic lab=VSS}
T {nfet cascode for gain} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MP2N
L=0.25
W=80
nf=20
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
N 1220 250 1220 270 {lab=OUTN}
C {lab_pin.sym} 1220 270 2 0 {name=l50 sig_type=std_logic lab=OUTN}
N 1180 220 1160 220 {lab=VBPC}
C {lab_pin.sym} 1160 220 0 0 {name=l51 sig_type=std_logic lab=VBPC}
N 1220 190 1220 170 {lab=AN}
C {lab_pin.sym} 1220 170 2 0 {name=l52 sig_type=std_logic lab=AN}
N 1220 220 1240 220 {lab=VDD}
C {lab_pin.sym} 1240 220 2 0 {name=l53 sig_type=std_logic lab=VDD}
T {pfet cascode for gain} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MP1N
L=0.15
W=80
nf=20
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
N 1420 250 1420 270 {lab=AN}
C {lab_pin.sym} 1420 270 2 0 {name=l54 sig_type=std_logic lab=AN}
N 1380 220 1360 220 {lab=GN}
C {lab_pin.sym} 1360 220 0 0 {name=l55 sig_type=std_logic lab=GN}
N 1420 190 1420 170 {lab=VDD}
C {lab_pin.sym} 1420 170 2 0 {name=l56 sig_type=std_logic lab=VDD}
N 1420 220 1440 220 {lab=VDD}
C {lab_pin.sym} 1440 220 2 0 {name=l57 sig_type=std_logic lab=VDD}
T {input pfet, gate AC-coupled} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 0 410 0 390 {lab=XN}
C {lab_pin.sym} 0 390 2 0 {name=l58 sig_type=std_logic lab=XN}
N 0 470 0 490 {lab=GN}
C {lab_pin.sym} 0 490 2 0 {name=l59 sig_type=std_logic lab=GN}
T {couples X to pfet gate} -60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=RGN
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 200 410 200 390 {lab=VBPB}
C {lab_pin.sym} 200 390 2 0 {name=l60 sig_type=std_logic lab=VBPB}
N 200 470 200 490 {lab=GN}
C {lab_pin.sym} 200 490 2 0 {name=l61 sig_type=std_logic lab=GN}
N 180 440 160 440 {lab=VSS}
C {lab_pin.sym} 160 440 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {pfet gate bias, 4 MHz corner} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 440 0 0 {name=RREF1
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
N 400 410 400 390 {lab=VDD}
C {lab_pin.sym} 400 390 2 0 {name=l63 sig_type=std_logic lab=VDD}
N 400 470 400 490 {lab=VREF}
C {lab_pin.sym} 400 490 2 0 {name=l64 sig_type=std_logic lab=VREF}
N 380 440 360 440 {lab=VSS}
C {lab_pin.sym} 360 440 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {VDD/2 divider, upper} 340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 440 0 0 {name=RREF2
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
N 600 410 600 390 {lab=VREF}
C {lab_pin.sym} 600 390 2 0 {name=l66 sig_type=std_logic lab=VREF}
N 600 470 600 490 {lab=VSS}
C {lab_pin.sym} 600 490 2 0 {name=l67 sig_type=std_logic lab=VSS}
N 580 440 560 440 {lab=VSS}
C {lab_pin.sym} 560 440 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {VDD/2 divider, lower} 540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 440 0 0 {name=CREF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 800 410 800 390 {lab=VREF}
C {lab_pin.sym} 800 390 2 0 {name=l69 sig_type=std_logic lab=VREF}
N 800 470 800 490 {lab=VSS}
C {lab_pin.sym} 800 490 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {reference decoupling} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MNR
L=0.18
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
N 1020 410 1020 390 {lab=BR}
C {lab_pin.sym} 1020 390 2 0 {name=l71 sig_type=std_logic lab=BR}
N 980 440 960 440 {lab=VREF}
C {lab_pin.sym} 960 440 0 0 {name=l72 sig_type=std_logic lab=VREF}
N 1020 470 1020 490 {lab=VSS}
C {lab_pin.sym} 1020 490 2 0 {name=l73 sig_type=std_logic lab=VSS}
N 1020 440 1040 440 {lab=VSS}
C {lab_pin.sym} 1040 440 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {MN1 replica, one fifth} 940 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MNRC
L=0.25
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
N 1220 410 1220 390 {lab=VBPB}
C {lab_pin.sym} 1220 390 2 0 {name=l75 sig_type=std_logic lab=VBPB}
N 1180 440 1160 440 {lab=VBN}
C {lab_pin.sym} 1160 440 0 0 {name=l76 sig_type=std_logic lab=VBN}
N 1220 470 1220 490 {lab=BR}
C {lab_pin.sym} 1220 490 2 0 {name=l77 sig_type=std_logic lab=BR}
N 1220 440 1240 440 {lab=VSS}
C {lab_pin.sym} 1240 440 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {replica nfet cascode} 1140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=MPRC
L=0.25
W=13.3
nf=3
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
N 1420 470 1420 490 {lab=VBPB}
C {lab_pin.sym} 1420 490 2 0 {name=l79 sig_type=std_logic lab=VBPB}
N 1380 440 1360 440 {lab=VBPC}
C {lab_pin.sym} 1360 440 0 0 {name=l80 sig_type=std_logic lab=VBPC}
N 1420 410 1420 390 {lab=AR}
C {lab_pin.sym} 1420 390 2 0 {name=l81 sig_type=std_logic lab=AR}
N 1420 440 1440 440 {lab=VDD}
C {lab_pin.sym} 1440 440 2 0 {name=l82 sig_type=std_logic lab=VDD}
T {replica pfet cascode} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPR
L=0.15
W=13.3
nf=3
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
N 20 690 20 710 {lab=AR}
C {lab_pin.sym} 20 710 2 0 {name=l83 sig_type=std_logic lab=AR}
N -20 660 -40 660 {lab=VBPB}
C {lab_pin.sym} -40 660 0 0 {name=l84 sig_type=std_logic lab=VBPB}
N 20 630 20 610 {lab=VDD}
C {lab_pin.sym} 20 610 2 0 {name=l85 sig_type=std_logic lab=VDD}
N 20 660 40 660 {lab=VDD}
C {lab_pin.sym} 40 660 2 0 {name=l86 sig_type=std_logic lab=VDD}
T {MP1 mirror, 20 % over MN1} -60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 660 0 0 {name=RVBN
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1}
N 200 630 200 610 {lab=VDD}
C {lab_pin.sym} 200 610 2 0 {name=l87 sig_type=std_logic lab=VDD}
N 200 690 200 710 {lab=VBN}
C {lab_pin.sym} 200 710 2 0 {name=l88 sig_type=std_logic lab=VBN}
N 180 660 160 660 {lab=VSS}
C {lab_pin.sym} 160 660 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {VBN feed} 140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MNB
L=0.5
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
N 420 630 420 610 {lab=VBN}
C {lab_pin.sym} 420 610 2 0 {name=l90 sig_type=std_logic lab=VBN}
N 380 660 360 660 {lab=VBN}
C {lab_pin.sym} 360 660 0 0 {name=l91 sig_type=std_logic lab=VBN}
N 420 690 420 710 {lab=VSS}
C {lab_pin.sym} 420 710 2 0 {name=l92 sig_type=std_logic lab=VSS}
N 420 660 440 660 {lab=VSS}
C {lab_pin.sym} 440 660 2 0 {name=l93 sig_type=std_logic lab=VSS}
T {VBN diode, long L} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=MPB
L=0.25
W=0.5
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
N 620 690 620 710 {lab=VBPC}
C {lab_pin.sym} 620 710 2 0 {name=l94 sig_type=std_logic lab=VBPC}
N 580 660 560 660 {lab=VBPC}
C {lab_pin.sym} 560 660 0 0 {name=l95 sig_type=std_logic lab=VBPC}
N 620 630 620 610 {lab=VDD}
C {lab_pin.sym} 620 610 2 0 {name=l96 sig_type=std_logic lab=VDD}
N 620 660 640 660 {lab=VDD}
C {lab_pin.sym} 640 660 2 0 {name=l97 sig_type=std_logic lab=VDD}
T {VBPC diode} 540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 660 0 0 {name=RVBP
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
N 800 630 800 610 {lab=VBPC}
C {lab_pin.sym} 800 610 2 0 {name=l98 sig_type=std_logic lab=VBPC}
N 800 690 800 710 {lab=VSS}
C {lab_pin.sym} 800 710 2 0 {name=l99 sig_type=std_logic lab=VSS}
N 780 660 760 660 {lab=VSS}
C {lab_pin.sym} 760 660 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {VBPC feed} 740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 660 0 0 {name=RBIAS
W=0.35
L=26
model=res_high_po
spiceprefix=X
mult=1}
N 1000 630 1000 610 {lab=VDD}
C {lab_pin.sym} 1000 610 2 0 {name=l101 sig_type=std_logic lab=VDD}
N 1000 690 1000 710 {lab=VBIAS}
C {lab_pin.sym} 1000 710 2 0 {name=l102 sig_type=std_logic lab=VBIAS}
N 980 660 960 660 {lab=VSS}
C {lab_pin.sym} 960 660 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {tail reference feed} 940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MNT0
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
N 1220 630 1220 610 {lab=VBIAS}
C {lab_pin.sym} 1220 610 2 0 {name=l104 sig_type=std_logic lab=VBIAS}
N 1180 660 1160 660 {lab=VBIAS}
C {lab_pin.sym} 1160 660 0 0 {name=l105 sig_type=std_logic lab=VBIAS}
N 1220 690 1220 710 {lab=VSS}
C {lab_pin.sym} 1220 710 2 0 {name=l106 sig_type=std_logic lab=VSS}
N 1220 660 1240 660 {lab=VSS}
C {lab_pin.sym} 1240 660 2 0 {name=l107 sig_type=std_logic lab=VSS}
T {tail reference diode} 1140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 660 0 0 {name=RCMP
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 1400 630 1400 610 {lab=OUTP}
C {lab_pin.sym} 1400 610 2 0 {name=l108 sig_type=std_logic lab=OUTP}
N 1400 690 1400 710 {lab=VOCM}
C {lab_pin.sym} 1400 710 2 0 {name=l109 sig_type=std_logic lab=VOCM}
N 1380 660 1360 660 {lab=VSS}
C {lab_pin.sym} 1360 660 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {CM sense, light load} 1340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RCMN
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 0 850 0 830 {lab=OUTN}
C {lab_pin.sym} 0 830 2 0 {name=l111 sig_type=std_logic lab=OUTN}
N 0 910 0 930 {lab=VOCM}
C {lab_pin.sym} 0 930 2 0 {name=l112 sig_type=std_logic lab=VOCM}
N -20 880 -40 880 {lab=VSS}
C {lab_pin.sym} -40 880 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {CM sense, light load} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 880 0 0 {name=CCMP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 200 850 200 830 {lab=OUTP}
C {lab_pin.sym} 200 830 2 0 {name=l114 sig_type=std_logic lab=OUTP}
N 200 910 200 930 {lab=VOCM}
C {lab_pin.sym} 200 930 2 0 {name=l115 sig_type=std_logic lab=VOCM}
T {sense lead cap} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 880 0 0 {name=CCMN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 400 850 400 830 {lab=OUTN}
C {lab_pin.sym} 400 830 2 0 {name=l116 sig_type=std_logic lab=OUTN}
N 400 910 400 930 {lab=VOCM}
C {lab_pin.sym} 400 930 2 0 {name=l117 sig_type=std_logic lab=VOCM}
T {sense lead cap} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MCT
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
N 620 850 620 830 {lab=CT}
C {lab_pin.sym} 620 830 2 0 {name=l118 sig_type=std_logic lab=CT}
N 580 880 560 880 {lab=VBIAS}
C {lab_pin.sym} 560 880 0 0 {name=l119 sig_type=std_logic lab=VBIAS}
N 620 910 620 930 {lab=VSS}
C {lab_pin.sym} 620 930 2 0 {name=l120 sig_type=std_logic lab=VSS}
N 620 880 640 880 {lab=VSS}
C {lab_pin.sym} 640 880 2 0 {name=l121 sig_type=std_logic lab=VSS}
T {CMFB tail} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=MCA1
L=0.25
W=40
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
N 820 850 820 830 {lab=CD}
C {lab_pin.sym} 820 830 2 0 {name=l122 sig_type=std_logic lab=CD}
N 780 880 760 880 {lab=VOCM}
C {lab_pin.sym} 760 880 0 0 {name=l123 sig_type=std_logic lab=VOCM}
N 820 910 820 930 {lab=CT}
C {lab_pin.sym} 820 930 2 0 {name=l124 sig_type=std_logic lab=CT}
N 820 880 840 880 {lab=VSS}
C {lab_pin.sym} 840 880 2 0 {name=l125 sig_type=std_logic lab=VSS}
T {CMFB pair, sense side} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MCA2
L=0.25
W=40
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
N 1020 850 1020 830 {lab=CMA}
C {lab_pin.sym} 1020 830 2 0 {name=l126 sig_type=std_logic lab=CMA}
N 980 880 960 880 {lab=VREF}
C {lab_pin.sym} 960 880 0 0 {name=l127 sig_type=std_logic lab=VREF}
N 1020 910 1020 930 {lab=CT}
C {lab_pin.sym} 1020 930 2 0 {name=l128 sig_type=std_logic lab=CT}
N 1020 880 1040 880 {lab=VSS}
C {lab_pin.sym} 1040 880 2 0 {name=l129 sig_type=std_logic lab=VSS}
T {CMFB pair, reference side} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MCM1
L=0.25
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
N 1220 910 1220 930 {lab=CD}
C {lab_pin.sym} 1220 930 2 0 {name=l130 sig_type=std_logic lab=CD}
N 1180 880 1160 880 {lab=CD}
C {lab_pin.sym} 1160 880 0 0 {name=l131 sig_type=std_logic lab=CD}
N 1220 850 1220 830 {lab=VDD}
C {lab_pin.sym} 1220 830 2 0 {name=l132 sig_type=std_logic lab=VDD}
N 1220 880 1240 880 {lab=VDD}
C {lab_pin.sym} 1240 880 2 0 {name=l133 sig_type=std_logic lab=VDD}
T {CMFB mirror diode} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MCM2
L=0.25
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
N 1420 910 1420 930 {lab=CMA}
C {lab_pin.sym} 1420 930 2 0 {name=l134 sig_type=std_logic lab=CMA}
N 1380 880 1360 880 {lab=CD}
C {lab_pin.sym} 1360 880 0 0 {name=l135 sig_type=std_logic lab=CD}
N 1420 850 1420 830 {lab=VDD}
C {lab_pin.sym} 1420 830 2 0 {name=l136 sig_type=std_logic lab=VDD}
N 1420 880 1440 880 {lab=VDD}
C {lab_pin.sym} 1440 880 2 0 {name=l137 sig_type=std_logic lab=VDD}
T {CMFB mirror out} 1340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CCMA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 0 1070 0 1050 {lab=CMA}
C {lab_pin.sym} 0 1050 2 0 {name=l138 sig_type=std_logic lab=CMA}
N 0 1130 0 1150 {lab=VSS}
C {lab_pin.sym} 0 1150 2 0 {name=l139 sig_type=std_logic lab=VSS}
T {CM loop dominant pole} -60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MBT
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
N 220 1070 220 1050 {lab=BT}
C {lab_pin.sym} 220 1050 2 0 {name=l140 sig_type=std_logic lab=BT}
N 180 1100 160 1100 {lab=VBIAS}
C {lab_pin.sym} 160 1100 0 0 {name=l141 sig_type=std_logic lab=VBIAS}
N 220 1130 220 1150 {lab=VSS}
C {lab_pin.sym} 220 1150 2 0 {name=l142 sig_type=std_logic lab=VSS}
N 220 1100 240 1100 {lab=VSS}
C {lab_pin.sym} 240 1100 2 0 {name=l143 sig_type=std_logic lab=VSS}
T {buffer tail} 140 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MBA1
L=0.25
W=40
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
N 420 1070 420 1050 {lab=BO}
C {lab_pin.sym} 420 1050 2 0 {name=l144 sig_type=std_logic lab=BO}
N 380 1100 360 1100 {lab=VREF}
C {lab_pin.sym} 360 1100 0 0 {name=l145 sig_type=std_logic lab=VREF}
N 420 1130 420 1150 {lab=BT}
C {lab_pin.sym} 420 1150 2 0 {name=l146 sig_type=std_logic lab=BT}
N 420 1100 440 1100 {lab=VSS}
C {lab_pin.sym} 440 1100 2 0 {name=l147 sig_type=std_logic lab=VSS}
T {buffer pair, reference side} 340 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MBA2
L=0.25
W=40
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
N 620 1070 620 1050 {lab=BD}
C {lab_pin.sym} 620 1050 2 0 {name=l148 sig_type=std_logic lab=BD}
N 580 1100 560 1100 {lab=VBF}
C {lab_pin.sym} 560 1100 0 0 {name=l149 sig_type=std_logic lab=VBF}
N 620 1130 620 1150 {lab=BT}
C {lab_pin.sym} 620 1150 2 0 {name=l150 sig_type=std_logic lab=BT}
N 620 1100 640 1100 {lab=VSS}
C {lab_pin.sym} 640 1100 2 0 {name=l151 sig_type=std_logic lab=VSS}
T {buffer pair, feedback side} 540 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MBM1
L=0.25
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
N 820 1130 820 1150 {lab=BD}
C {lab_pin.sym} 820 1150 2 0 {name=l152 sig_type=std_logic lab=BD}
N 780 1100 760 1100 {lab=BD}
C {lab_pin.sym} 760 1100 0 0 {name=l153 sig_type=std_logic lab=BD}
N 820 1070 820 1050 {lab=VDD}
C {lab_pin.sym} 820 1050 2 0 {name=l154 sig_type=std_logic lab=VDD}
N 820 1100 840 1100 {lab=VDD}
C {lab_pin.sym} 840 1100 2 0 {name=l155 sig_type=std_logic lab=VDD}
T {buffer mirror diode} 740 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MBM2
L=0.25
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
N 1020 1130 1020 1150 {lab=BO}
C {lab_pin.sym} 1020 1150 2 0 {name=l156 sig_type=std_logic lab=BO}
N 980 1100 960 1100 {lab=BD}
C {lab_pin.sym} 960 1100 0 0 {name=l157 sig_type=std_logic lab=BD}
N 1020 1070 1020 1050 {lab=VDD}
C {lab_pin.sym} 1020 1050 2 0 {name=l158 sig_type=std_logic lab=VDD}
N 1020 1100 1040 1100 {lab=VDD}
C {lab_pin.sym} 1040 1100 2 0 {name=l159 sig_type=std_logic lab=VDD}
T {buffer mirror out} 940 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MBO
L=0.15
W=48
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
N 1220 1130 1220 1150 {lab=BC}
C {lab_pin.sym} 1220 1150 2 0 {name=l160 sig_type=std_logic lab=BC}
N 1180 1100 1160 1100 {lab=BO}
C {lab_pin.sym} 1160 1100 0 0 {name=l161 sig_type=std_logic lab=BO}
N 1220 1070 1220 1050 {lab=VDD}
C {lab_pin.sym} 1220 1050 2 0 {name=l162 sig_type=std_logic lab=VDD}
N 1220 1100 1240 1100 {lab=VDD}
C {lab_pin.sym} 1240 1100 2 0 {name=l163 sig_type=std_logic lab=VDD}
T {output pfet, sources load} 1140 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MBOC
L=0.15
W=48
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
N 1420 1130 1420 1150 {lab=S}
C {lab_pin.sym} 1420 1150 2 0 {name=l164 sig_type=std_logic lab=S}
N 1380 1100 1360 1100 {lab=VBPC}
C {lab_pin.sym} 1360 1100 0 0 {name=l165 sig_type=std_logic lab=VBPC}
N 1420 1070 1420 1050 {lab=BC}
C {lab_pin.sym} 1420 1050 2 0 {name=l166 sig_type=std_logic lab=BC}
N 1420 1100 1440 1100 {lab=VDD}
C {lab_pin.sym} 1440 1100 2 0 {name=l167 sig_type=std_logic lab=VDD}
T {output cascode, raises gain} 1340 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MBS
L=0.5
W=80
nf=16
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
N 20 1290 20 1270 {lab=S}
C {lab_pin.sym} 20 1270 2 0 {name=l168 sig_type=std_logic lab=S}
N -20 1320 -40 1320 {lab=VBIAS}
C {lab_pin.sym} -40 1320 0 0 {name=l169 sig_type=std_logic lab=VBIAS}
N 20 1350 20 1370 {lab=VSS}
C {lab_pin.sym} 20 1370 2 0 {name=l170 sig_type=std_logic lab=VSS}
N 20 1320 40 1320 {lab=VSS}
C {lab_pin.sym} 40 1320 2 0 {name=l171 sig_type=std_logic lab=VSS}
T {output sink, 0.8 mA} -60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1320 0 0 {name=CBC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 200 1290 200 1270 {lab=BO}
C {lab_pin.sym} 200 1270 2 0 {name=l172 sig_type=std_logic lab=BO}
N 200 1350 200 1370 {lab=BZ}
C {lab_pin.sym} 200 1370 2 0 {name=l173 sig_type=std_logic lab=BZ}
T {Miller compensation} 140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1320 0 0 {name=RBZ
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
N 400 1290 400 1270 {lab=BZ}
C {lab_pin.sym} 400 1270 2 0 {name=l174 sig_type=std_logic lab=BZ}
N 400 1350 400 1370 {lab=S}
C {lab_pin.sym} 400 1370 2 0 {name=l175 sig_type=std_logic lab=S}
N 380 1320 360 1320 {lab=VSS}
C {lab_pin.sym} 360 1320 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {zero-nulling resistor} 340 1390 0 0 0.2 0.2 {}
C {capa.sym} 600 1320 0 0 {name=Cw1 m=1 value=20f}
N 600 1290 600 1270 {lab=XP}
C {lab_pin.sym} 600 1270 2 0 {name=l177 sig_type=std_logic lab=XP}
N 600 1350 600 1370 {lab=VSS}
C {lab_pin.sym} 600 1370 2 0 {name=l178 sig_type=std_logic lab=VSS}
T {wire est.} 540 1390 0 0 0.2 0.2 {}
C {capa.sym} 800 1320 0 0 {name=Cw2 m=1 value=20f}
N 800 1290 800 1270 {lab=XN}
C {lab_pin.sym} 800 1270 2 0 {name=l179 sig_type=std_logic lab=XN}
N 800 1350 800 1370 {lab=VSS}
C {lab_pin.sym} 800 1370 2 0 {name=l180 sig_type=std_logic lab=VSS}
T {wire est.} 740 1390 0 0 0.2 0.2 {}
C {capa.sym} 1000 1320 0 0 {name=Cw3 m=1 value=30f}
N 1000 1290 1000 1270 {lab=OUTP}
C {lab_pin.sym} 1000 1270 2 0 {name=l181 sig_type=std_logic lab=OUTP}
N 1000 1350 1000 1370 {lab=VSS}
C {lab_pin.sym} 1000 1370 2 0 {name=l182 sig_type=std_logic lab=VSS}
T {wire est.} 940 1390 0 0 0.2 0.2 {}
C {capa.sym} 1200 1320 0 0 {name=Cw4 m=1 value=30f}
N 1200 1290 1200 1270 {lab=OUTN}
C {lab_pin.sym} 1200 1270 2 0 {name=l183 sig_type=std_logic lab=OUTN}
N 1200 1350 1200 1370 {lab=VSS}
C {lab_pin.sym} 1200 1370 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {wire est.} 1140 1390 0 0 0.2 0.2 {}
C {capa.sym} 1400 1320 0 0 {name=Cw5 m=1 value=10f}
N 1400 1290 1400 1270 {lab=GP}
C {lab_pin.sym} 1400 1270 2 0 {name=l185 sig_type=std_logic lab=GP}
N 1400 1350 1400 1370 {lab=VSS}
C {lab_pin.sym} 1400 1370 2 0 {name=l186 sig_type=std_logic lab=VSS}
T {wire est.} 1340 1390 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=Cw6 m=1 value=10f}
N 0 1510 0 1490 {lab=GN}
C {lab_pin.sym} 0 1490 2 0 {name=l187 sig_type=std_logic lab=GN}
N 0 1570 0 1590 {lab=VSS}
C {lab_pin.sym} 0 1590 2 0 {name=l188 sig_type=std_logic lab=VSS}
T {wire est.} -60 1610 0 0 0.2 0.2 {}
C {capa.sym} 200 1540 0 0 {name=Cw7 m=1 value=10f}
N 200 1510 200 1490 {lab=CMB}
C {lab_pin.sym} 200 1490 2 0 {name=l189 sig_type=std_logic lab=CMB}
N 200 1570 200 1590 {lab=VSS}
C {lab_pin.sym} 200 1590 2 0 {name=l190 sig_type=std_logic lab=VSS}
T {wire est.} 140 1610 0 0 0.2 0.2 {}
C {capa.sym} 400 1540 0 0 {name=Cw8 m=1 value=10f}
N 400 1510 400 1490 {lab=VOCM}
C {lab_pin.sym} 400 1490 2 0 {name=l191 sig_type=std_logic lab=VOCM}
N 400 1570 400 1590 {lab=VSS}
C {lab_pin.sym} 400 1590 2 0 {name=l192 sig_type=std_logic lab=VSS}
T {wire est.} 340 1610 0 0 0.2 0.2 {}
C {capa.sym} 600 1540 0 0 {name=Cw9 m=1 value=20f}
N 600 1510 600 1490 {lab=VREF}
C {lab_pin.sym} 600 1490 2 0 {name=l193 sig_type=std_logic lab=VREF}
N 600 1570 600 1590 {lab=VSS}
C {lab_pin.sym} 600 1590 2 0 {name=l194 sig_type=std_logic lab=VSS}
T {wire est.} 540 1610 0 0 0.2 0.2 {}
C {capa.sym} 800 1540 0 0 {name=Cw10 m=1 value=10f}
N 800 1510 800 1490 {lab=BO}
C {lab_pin.sym} 800 1490 2 0 {name=l195 sig_type=std_logic lab=BO}
N 800 1570 800 1590 {lab=VSS}
C {lab_pin.sym} 800 1590 2 0 {name=l196 sig_type=std_logic lab=VSS}
T {wire est.} 740 1610 0 0 0.2 0.2 {}
C {capa.sym} 1000 1540 0 0 {name=Cw11 m=1 value=50f}
N 1000 1510 1000 1490 {lab=S}
C {lab_pin.sym} 1000 1490 2 0 {name=l197 sig_type=std_logic lab=S}
N 1000 1570 1000 1590 {lab=VSS}
C {lab_pin.sym} 1000 1590 2 0 {name=l198 sig_type=std_logic lab=VSS}
T {wire est.} 940 1610 0 0 0.2 0.2 {}
C {capa.sym} 1200 1540 0 0 {name=Cw12 m=1 value=10f}
N 1200 1510 1200 1490 {lab=VBF}
C {lab_pin.sym} 1200 1490 2 0 {name=l199 sig_type=std_logic lab=VBF}
N 1200 1570 1200 1590 {lab=VSS}
C {lab_pin.sym} 1200 1590 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {wire est.} 1140 1610 0 0 0.2 0.2 {}
