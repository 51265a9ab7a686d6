* fingers of two stages, as Magic extracts them
.subckt stage VDD VSS A Y
X0 net1 bp ya VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 ya bp net1 VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.4 ps=2.9 w=5 l=0.15
X2 yb NB net4 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 net1 bp ya VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.5
X4 net1 A ya VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 GLO VB VSS sky130_fd_pr__res_high_po_1p41 l=7
Cw0 ya VSS 2.5e-15
.ends stage
