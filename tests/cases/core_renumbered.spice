* a core written as Magic would give it: renumbered, fingers split, dummies at the ends
.subckt core DP DN S RX RD RG GLO GLOB VSS
X0 S GLO DP VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=45 l=0.15
X1 DP GLO S VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=45 l=0.15
X2 DP GLOB S VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15
X3 DN GLO S VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15
X4 S GLOB DN VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15
X5 RX GLO S VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X6 DP VSS S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 S GLO S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 DP VSS 12f
.ends
