v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO input buffer, loop breaks
LBA-LIA and LBB-LIB joined here} -1100 -320 0 0 0.25 0.25 {}
T {LO last stage and bias tee, loop
breaks FA-IA and FB-IB joined here} -550 -320 0 0 0.25 0.25 {}
T {C_AC 5 pF, 13 ohm at RF} -60 -350 0 0 0.2 0.2 {}
T {switch core with replica
and reference pairs} 220 -240 0 0 0.25 0.25 {}
T {IF amplifier, breaks FBP-OUTP,
CMA-CMB and S-VBF joined here} 720 -240 0 0 0.25 0.25 {}
T {gate-bias DAC, string
foot referred to S} -1200 180 0 0 0.25 0.25 {}
T {gate swing control, loop
break CTLO-CTLI joined here} -150 220 0 0 0.25 0.25 {}
T {duty sensor and StrongARM} 710 220 0 0 0.25 0.25 {}
T {wire loads, estimated} 470 540 0 0 0.25 0.25 {}
N -1400 -500 1400 -500 {}
N -1400 800 1400 800 {}
N -1400 -200 -1120 -200 {}
N -1400 -160 -1120 -160 {}
N -880 -200 -860 -200 {}
N -860 -200 -860 -500 {}
N -880 -80 -840 -80 {}
N -840 -80 -840 800 {}
N -880 -160 -570 -160 {}
N -880 -120 -570 -120 {}
N -330 -160 -310 -160 {}
N -310 -160 -310 -500 {}
N -330 -40 -290 -40 {}
N -290 -40 -290 800 {}
N -330 -120 -200 -120 {}
N -200 -120 -200 -40 {}
N -200 -40 180 -40 {}
N -330 -80 -240 -80 {}
N -240 -80 -240 0 {}
N -240 0 180 0 {}
N 30 -280 140 -280 {}
N 140 -280 140 -160 {}
N 140 -160 180 -160 {}
N 30 -200 100 -200 {}
N 100 -200 100 -120 {}
N 100 -120 180 -120 {}
N 420 40 440 40 {}
N 440 40 440 800 {}
N 680 -140 660 -140 {}
N 660 -140 660 -500 {}
N 920 -140 1400 -140 {}
N 920 -100 1400 -100 {}
N 920 -60 960 -60 {}
N 960 -60 960 -20 {}
N 960 -20 920 -20 {}
N -1400 340 -1220 340 {}
N -1400 380 -1220 380 {}
N -1400 420 -1220 420 {}
N -1400 460 -1220 460 {}
N -1400 500 -1220 500 {}
N 70 340 90 340 {}
N 90 340 90 380 {}
N 90 380 70 380 {}
N 580 420 680 420 {}
N 580 460 680 460 {}
N 920 340 1400 340 {}
N 480 610 480 590 {}
N 480 670 480 800 {}
N 580 610 580 590 {}
N 580 670 580 800 {}
N 680 610 680 590 {}
N 680 670 680 800 {}
N 780 610 780 590 {}
N 780 670 780 800 {}
N 880 610 880 590 {}
N 880 670 880 800 {}
N 980 610 980 590 {}
N 980 670 980 800 {}
N 1080 610 1080 590 {}
N 1080 670 1080 800 {}
N 1180 610 1180 590 {}
N 1180 670 1180 800 {}
N 1280 610 1280 590 {}
N 1280 670 1280 800 {}
N 1380 610 1380 590 {}
N 1380 670 1380 800 {}
C {iopin.sym} -1400 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1400 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1400 -360 0 0 {name=p3 lab=RFP}
C {ipin.sym} -1400 -320 0 0 {name=p4 lab=RFN}
C {ipin.sym} -1400 -200 0 0 {name=p5 lab=LOP}
C {ipin.sym} -1400 -160 0 0 {name=p6 lab=LON}
C {opin.sym} 1400 -140 0 0 {name=p7 lab=IFP}
C {opin.sym} 1400 -100 0 0 {name=p8 lab=IFN}
C {ipin.sym} 580 420 0 0 {name=p9 lab=CLK}
C {ipin.sym} 580 460 0 0 {name=p10 lab=CMP_EN}
C {ipin.sym} -1400 340 0 0 {name=p11 lab=D0}
C {ipin.sym} -1400 380 0 0 {name=p12 lab=D1}
C {ipin.sym} -1400 420 0 0 {name=p13 lab=D2}
C {ipin.sym} -1400 460 0 0 {name=p14 lab=D3}
C {ipin.sym} -1400 500 0 0 {name=p15 lab=D4}
C {opin.sym} 1400 340 0 0 {name=p16 lab=DUTY_HI}
C {lo_buf.sym} -1000 -100 0 0 {name=xbuf}
C {lab_pin.sym} -1120 -120 0 0 {name=l1 sig_type=std_logic lab=LIA}
C {lab_pin.sym} -1120 -80 0 0 {name=l2 sig_type=std_logic lab=LIB}
C {lab_pin.sym} -1120 -40 0 0 {name=l3 sig_type=std_logic lab=LIA}
C {lab_pin.sym} -1120 0 0 0 {name=l4 sig_type=std_logic lab=LIB}
C {lo_drv.sym} -450 -100 0 0 {name=xdrv}
C {lab_wire.sym} -700 -160 0 0 {name=l5 sig_type=std_logic lab=DA}
C {lab_wire.sym} -700 -120 0 0 {name=l6 sig_type=std_logic lab=DB}
C {lab_pin.sym} -570 -80 0 0 {name=l7 sig_type=std_logic lab=VB}
C {lab_pin.sym} -570 -40 0 0 {name=l8 sig_type=std_logic lab=IA}
C {lab_pin.sym} -570 0 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} -570 40 0 0 {name=l10 sig_type=std_logic lab=IA}
C {lab_pin.sym} -570 80 0 0 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} -570 120 0 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_wire.sym} 120 -40 0 0 {name=l13 sig_type=std_logic lab=GLO}
C {lab_wire.sym} 120 0 0 0 {name=l14 sig_type=std_logic lab=GLOB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 3 0 {name=CACP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 3 0 {name=CACN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} -30 -280 0 0 {name=l15 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -30 -200 0 0 {name=l16 sig_type=std_logic lab=RFN}
C {lab_wire.sym} 120 -280 0 0 {name=l17 sig_type=std_logic lab=DP}
C {lab_wire.sym} 80 -200 0 0 {name=l18 sig_type=std_logic lab=DN}
C {core.sym} 300 -60 0 0 {name=xcore}
C {lab_pin.sym} 420 -160 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 -120 0 1 {name=l20 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 -80 0 1 {name=l21 sig_type=std_logic lab=RR}
C {if_amp.sym} 800 -40 0 0 {name=xamp}
C {lab_pin.sym} 680 -100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -60 0 0 {name=l23 sig_type=std_logic lab=DP}
C {lab_pin.sym} 680 -20 0 0 {name=l24 sig_type=std_logic lab=DN}
C {lab_pin.sym} 680 20 0 0 {name=l25 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 680 60 0 0 {name=l26 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 680 100 0 0 {name=l27 sig_type=std_logic lab=S}
C {lab_pin.sym} 960 -40 0 1 {name=l28 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 920 20 0 1 {name=l29 sig_type=std_logic lab=S}
C {bias_dac.sym} -1100 400 0 0 {name=xdac}
C {lab_pin.sym} -1220 260 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1220 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 260 0 1 {name=l32 sig_type=std_logic lab=VB}
C {lab_pin.sym} -980 300 0 1 {name=l33 sig_type=std_logic lab=S}
C {swing_ctl.sym} -50 400 0 0 {name=xctl}
C {lab_pin.sym} -170 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 340 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -170 380 0 0 {name=l36 sig_type=std_logic lab=GLO}
C {lab_pin.sym} -170 420 0 0 {name=l37 sig_type=std_logic lab=GLOB}
C {lab_pin.sym} 70 300 0 1 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 90 360 0 1 {name=l39 sig_type=std_logic lab=CTLI}
C {duty_sensor.sym} 800 400 0 0 {name=xsen}
C {lab_pin.sym} 680 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 340 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 380 0 0 {name=l42 sig_type=std_logic lab=S}
C {lab_pin.sym} 920 300 0 1 {name=l43 sig_type=std_logic lab=RX}
C {lab_pin.sym} 920 380 0 1 {name=l44 sig_type=std_logic lab=RR}
C {capa.sym} 480 640 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 480 590 0 0 {name=l45 sig_type=std_logic lab=VB}
C {capa.sym} 580 640 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 580 590 0 0 {name=l46 sig_type=std_logic lab=S}
C {capa.sym} 680 640 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 680 590 0 0 {name=l47 sig_type=std_logic lab=RX}
C {capa.sym} 780 640 0 0 {name=Cw4 m=1 value=20f}
C {lab_pin.sym} 780 590 0 0 {name=l48 sig_type=std_logic lab=DA}
C {capa.sym} 880 640 0 0 {name=Cw5 m=1 value=20f}
C {lab_pin.sym} 880 590 0 0 {name=l49 sig_type=std_logic lab=DB}
C {capa.sym} 980 640 0 0 {name=Cw6 m=1 value=20f}
C {lab_pin.sym} 980 590 0 0 {name=l50 sig_type=std_logic lab=IFP}
C {capa.sym} 1080 640 0 0 {name=Cw7 m=1 value=20f}
C {lab_pin.sym} 1080 590 0 0 {name=l51 sig_type=std_logic lab=IFN}
C {capa.sym} 1180 640 0 0 {name=Cw8 m=1 value=30f}
C {lab_pin.sym} 1180 590 0 0 {name=l52 sig_type=std_logic lab=RFP}
C {capa.sym} 1280 640 0 0 {name=Cw9 m=1 value=30f}
C {lab_pin.sym} 1280 590 0 0 {name=l53 sig_type=std_logic lab=RFN}
C {capa.sym} 1380 640 0 0 {name=Cw10 m=1 value=10f}
C {lab_pin.sym} 1380 590 0 0 {name=l54 sig_type=std_logic lab=NB}
