v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=RFP}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=RFN}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=LOP}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=LON}
C {opin.sym} -700 -160 0 0 {name=p7 lab=IFP}
C {opin.sym} -700 -120 0 0 {name=p8 lab=IFN}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=CLK}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=CMP_EN}
C {ipin.sym} -700 0 0 0 {name=p11 lab=D0}
C {ipin.sym} -700 40 0 0 {name=p12 lab=D1}
C {ipin.sym} -700 80 0 0 {name=p13 lab=D2}
C {ipin.sym} -700 120 0 0 {name=p14 lab=D3}
C {ipin.sym} -700 160 0 0 {name=p15 lab=D4}
C {opin.sym} -700 200 0 0 {name=p16 lab=DUTY_HI}
C {lo_buf.sym} 0 0 0 0 {name=xbuf}
N 120 -100 140 -100 {lab=VDD}
C {lab_pin.sym} 140 -100 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 120 20 140 20 {lab=VSS}
C {lab_pin.sym} 140 20 2 0 {name=l2 sig_type=std_logic lab=VSS}
N -120 -100 -140 -100 {lab=LOP}
C {lab_pin.sym} -140 -100 0 0 {name=l3 sig_type=std_logic lab=LOP}
N -120 -60 -140 -60 {lab=LON}
C {lab_pin.sym} -140 -60 0 0 {name=l4 sig_type=std_logic lab=LON}
N 120 -60 140 -60 {lab=DA}
C {lab_pin.sym} 140 -60 2 0 {name=l5 sig_type=std_logic lab=DA}
N 120 -20 140 -20 {lab=DB}
C {lab_pin.sym} 140 -20 2 0 {name=l6 sig_type=std_logic lab=DB}
N -120 -20 -140 -20 {lab=LIA}
C {lab_pin.sym} -140 -20 0 0 {name=l7 sig_type=std_logic lab=LIA}
N -120 20 -140 20 {lab=LIB}
C {lab_pin.sym} -140 20 0 0 {name=l8 sig_type=std_logic lab=LIB}
N -120 60 -140 60 {lab=LIA}
C {lab_pin.sym} -140 60 0 0 {name=l9 sig_type=std_logic lab=LIA}
N -120 100 -140 100 {lab=LIB}
C {lab_pin.sym} -140 100 0 0 {name=l10 sig_type=std_logic lab=LIB}
T {LO input buffer, loop break LBA-LIA joined here} -100 -190 0 0 0.25 0.25 {}
C {lo_drv.sym} 500 0 0 0 {name=xdrv}
N 620 -60 640 -60 {lab=VDD}
C {lab_pin.sym} 640 -60 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 620 60 640 60 {lab=VSS}
C {lab_pin.sym} 640 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 380 -60 360 -60 {lab=DA}
C {lab_pin.sym} 360 -60 0 0 {name=l13 sig_type=std_logic lab=DA}
N 380 -20 360 -20 {lab=DB}
C {lab_pin.sym} 360 -20 0 0 {name=l14 sig_type=std_logic lab=DB}
N 380 20 360 20 {lab=VB}
C {lab_pin.sym} 360 20 0 0 {name=l15 sig_type=std_logic lab=VB}
N 620 -20 640 -20 {lab=GLO}
C {lab_pin.sym} 640 -20 2 0 {name=l16 sig_type=std_logic lab=GLO}
N 620 20 640 20 {lab=GLOB}
C {lab_pin.sym} 640 20 2 0 {name=l17 sig_type=std_logic lab=GLOB}
N 380 60 360 60 {lab=IA}
C {lab_pin.sym} 360 60 0 0 {name=l78 sig_type=std_logic lab=IA}
N 380 100 360 100 {lab=IB}
C {lab_pin.sym} 360 100 0 0 {name=l79 sig_type=std_logic lab=IB}
N 380 140 360 140 {lab=IA}
C {lab_pin.sym} 360 140 0 0 {name=l80 sig_type=std_logic lab=IA}
N 380 180 360 180 {lab=IB}
C {lab_pin.sym} 360 180 0 0 {name=l81 sig_type=std_logic lab=IB}
T {LO last stage and bias tee} 400 -190 0 0 0.25 0.25 {}
C {core.sym} 1000 0 0 0 {name=xcore}
N 880 -100 860 -100 {lab=DP}
C {lab_pin.sym} 860 -100 0 0 {name=l18 sig_type=std_logic lab=DP}
N 880 -60 860 -60 {lab=DN}
C {lab_pin.sym} 860 -60 0 0 {name=l19 sig_type=std_logic lab=DN}
N 1120 -100 1140 -100 {lab=S}
C {lab_pin.sym} 1140 -100 2 0 {name=l20 sig_type=std_logic lab=S}
N 1120 -60 1140 -60 {lab=RX}
C {lab_pin.sym} 1140 -60 2 0 {name=l21 sig_type=std_logic lab=RX}
N 1120 -20 1140 -20 {lab=RR}
C {lab_pin.sym} 1140 -20 2 0 {name=l22 sig_type=std_logic lab=RR}
N 880 20 860 20 {lab=GLO}
C {lab_pin.sym} 860 20 0 0 {name=l24 sig_type=std_logic lab=GLO}
N 880 60 860 60 {lab=GLOB}
C {lab_pin.sym} 860 60 0 0 {name=l25 sig_type=std_logic lab=GLOB}
N 1120 100 1140 100 {lab=VSS}
C {lab_pin.sym} 1140 100 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {switch core with replica and reference pairs} 900 -190 0 0 0.25 0.25 {}
C {if_amp.sym} 1000 500 0 0 {name=xamp}
N 880 400 860 400 {lab=VDD}
C {lab_pin.sym} 860 400 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 880 440 860 440 {lab=VSS}
C {lab_pin.sym} 860 440 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 880 480 860 480 {lab=DP}
C {lab_pin.sym} 860 480 0 0 {name=l29 sig_type=std_logic lab=DP}
N 880 520 860 520 {lab=DN}
C {lab_pin.sym} 860 520 0 0 {name=l30 sig_type=std_logic lab=DN}
N 880 560 860 560 {lab=IFP}
C {lab_pin.sym} 860 560 0 0 {name=l31 sig_type=std_logic lab=IFP}
N 880 600 860 600 {lab=IFN}
C {lab_pin.sym} 860 600 0 0 {name=l32 sig_type=std_logic lab=IFN}
N 880 640 860 640 {lab=S}
C {lab_pin.sym} 860 640 0 0 {name=l33 sig_type=std_logic lab=S}
N 1120 400 1140 400 {lab=IFP}
C {lab_pin.sym} 1140 400 2 0 {name=l34 sig_type=std_logic lab=IFP}
N 1120 440 1140 440 {lab=IFN}
C {lab_pin.sym} 1140 440 2 0 {name=l35 sig_type=std_logic lab=IFN}
N 1120 480 1140 480 {lab=CMC}
C {lab_pin.sym} 1140 480 2 0 {name=l36 sig_type=std_logic lab=CMC}
N 1120 520 1140 520 {lab=CMC}
C {lab_pin.sym} 1140 520 2 0 {name=l37 sig_type=std_logic lab=CMC}
N 1120 560 1140 560 {lab=S}
C {lab_pin.sym} 1140 560 2 0 {name=l38 sig_type=std_logic lab=S}
T {IF amplifier, breaks FBP-OUTP, CMA-CMB, S-VBF joined here} 900 310 0 0 0.25 0.25 {}
C {bias_dac.sym} 0 500 0 0 {name=xdac}
N -120 360 -140 360 {lab=VDD}
C {lab_pin.sym} -140 360 0 0 {name=l39 sig_type=std_logic lab=VDD}
N -120 400 -140 400 {lab=VSS}
C {lab_pin.sym} -140 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
N -120 440 -140 440 {lab=D0}
C {lab_pin.sym} -140 440 0 0 {name=l41 sig_type=std_logic lab=D0}
N -120 480 -140 480 {lab=D1}
C {lab_pin.sym} -140 480 0 0 {name=l42 sig_type=std_logic lab=D1}
N -120 520 -140 520 {lab=D2}
C {lab_pin.sym} -140 520 0 0 {name=l43 sig_type=std_logic lab=D2}
N -120 560 -140 560 {lab=D3}
C {lab_pin.sym} -140 560 0 0 {name=l44 sig_type=std_logic lab=D3}
N -120 600 -140 600 {lab=D4}
C {lab_pin.sym} -140 600 0 0 {name=l45 sig_type=std_logic lab=D4}
N 120 360 140 360 {lab=VB}
C {lab_pin.sym} 140 360 2 0 {name=l46 sig_type=std_logic lab=VB}
N 120 400 140 400 {lab=S}
C {lab_pin.sym} 140 400 2 0 {name=l46a sig_type=std_logic lab=S}
T {gate-bias DAC, string foot referred to S} -100 310 0 0 0.25 0.25 {}
C {duty_sensor.sym} 500 500 0 0 {name=xsen}
N 380 400 360 400 {lab=VDD}
C {lab_pin.sym} 360 400 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 380 440 360 440 {lab=VSS}
C {lab_pin.sym} 360 440 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 620 400 640 400 {lab=RX}
C {lab_pin.sym} 640 400 2 0 {name=l49 sig_type=std_logic lab=RX}
N 380 480 360 480 {lab=S}
C {lab_pin.sym} 360 480 0 0 {name=l50 sig_type=std_logic lab=S}
N 380 520 360 520 {lab=CLK}
C {lab_pin.sym} 360 520 0 0 {name=l51 sig_type=std_logic lab=CLK}
N 380 560 360 560 {lab=CMP_EN}
C {lab_pin.sym} 360 560 0 0 {name=l52 sig_type=std_logic lab=CMP_EN}
N 620 440 640 440 {lab=DUTY_HI}
C {lab_pin.sym} 640 440 2 0 {name=l53 sig_type=std_logic lab=DUTY_HI}
N 620 480 640 480 {lab=RR}
C {lab_pin.sym} 640 480 2 0 {name=l54 sig_type=std_logic lab=RR}
T {duty sensor and StrongARM} 400 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CACP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 1500 -30 1520 -30 {lab=RFP}
C {lab_pin.sym} 1520 -30 2 0 {name=l56 sig_type=std_logic lab=RFP}
N 1500 30 1520 30 {lab=DP}
C {lab_pin.sym} 1520 30 2 0 {name=l57 sig_type=std_logic lab=DP}
T {C_AC 5 pF, 13 ohm at RF} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CACN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 1700 -30 1720 -30 {lab=RFN}
C {lab_pin.sym} 1720 -30 2 0 {name=l58 sig_type=std_logic lab=RFN}
N 1700 30 1720 30 {lab=DN}
C {lab_pin.sym} 1720 30 2 0 {name=l59 sig_type=std_logic lab=DN}
T {same as CACP} 1660 50 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cw1 m=1 value=20f}
N 1500 370 1520 370 {lab=VB}
C {lab_pin.sym} 1520 370 2 0 {name=l60 sig_type=std_logic lab=VB}
N 1500 430 1520 430 {lab=VSS}
C {lab_pin.sym} 1520 430 2 0 {name=l61 sig_type=std_logic lab=VSS}
T {wire est.} 1460 450 0 0 0.2 0.2 {}
C {capa.sym} 1620 400 0 0 {name=Cw2 m=1 value=30f}
N 1620 370 1640 370 {lab=S}
C {lab_pin.sym} 1640 370 2 0 {name=l62 sig_type=std_logic lab=S}
N 1620 430 1640 430 {lab=VSS}
C {lab_pin.sym} 1640 430 2 0 {name=l63 sig_type=std_logic lab=VSS}
T {wire est.} 1580 450 0 0 0.2 0.2 {}
C {capa.sym} 1740 400 0 0 {name=Cw3 m=1 value=20f}
N 1740 370 1760 370 {lab=RX}
C {lab_pin.sym} 1760 370 2 0 {name=l64 sig_type=std_logic lab=RX}
N 1740 430 1760 430 {lab=VSS}
C {lab_pin.sym} 1760 430 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {wire est.} 1700 450 0 0 0.2 0.2 {}
C {capa.sym} 1860 400 0 0 {name=Cw4 m=1 value=20f}
N 1860 370 1880 370 {lab=DA}
C {lab_pin.sym} 1880 370 2 0 {name=l66 sig_type=std_logic lab=DA}
N 1860 430 1880 430 {lab=VSS}
C {lab_pin.sym} 1880 430 2 0 {name=l67 sig_type=std_logic lab=VSS}
T {wire est.} 1820 450 0 0 0.2 0.2 {}
C {capa.sym} 1980 400 0 0 {name=Cw5 m=1 value=20f}
N 1980 370 2000 370 {lab=DB}
C {lab_pin.sym} 2000 370 2 0 {name=l68 sig_type=std_logic lab=DB}
N 1980 430 2000 430 {lab=VSS}
C {lab_pin.sym} 2000 430 2 0 {name=l69 sig_type=std_logic lab=VSS}
T {wire est.} 1940 450 0 0 0.2 0.2 {}
C {capa.sym} 2100 400 0 0 {name=Cw6 m=1 value=20f}
N 2100 370 2120 370 {lab=IFP}
C {lab_pin.sym} 2120 370 2 0 {name=l70 sig_type=std_logic lab=IFP}
N 2100 430 2120 430 {lab=VSS}
C {lab_pin.sym} 2120 430 2 0 {name=l71 sig_type=std_logic lab=VSS}
T {wire est.} 2060 450 0 0 0.2 0.2 {}
C {capa.sym} 2220 400 0 0 {name=Cw7 m=1 value=20f}
N 2220 370 2240 370 {lab=IFN}
C {lab_pin.sym} 2240 370 2 0 {name=l72 sig_type=std_logic lab=IFN}
N 2220 430 2240 430 {lab=VSS}
C {lab_pin.sym} 2240 430 2 0 {name=l73 sig_type=std_logic lab=VSS}
T {wire est.} 2180 450 0 0 0.2 0.2 {}
C {capa.sym} 2340 400 0 0 {name=Cw8 m=1 value=30f}
N 2340 370 2360 370 {lab=RFP}
C {lab_pin.sym} 2360 370 2 0 {name=l74 sig_type=std_logic lab=RFP}
N 2340 430 2360 430 {lab=VSS}
C {lab_pin.sym} 2360 430 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {wire est.} 2300 450 0 0 0.2 0.2 {}
C {capa.sym} 2460 400 0 0 {name=Cw9 m=1 value=30f}
N 2460 370 2480 370 {lab=RFN}
C {lab_pin.sym} 2480 370 2 0 {name=l76 sig_type=std_logic lab=RFN}
N 2460 430 2480 430 {lab=VSS}
C {lab_pin.sym} 2480 430 2 0 {name=l77 sig_type=std_logic lab=VSS}
T {wire est.} 2420 450 0 0 0.2 0.2 {}
