* cells of the gate stress case: renumbered devices, an internal node, a direct M line
.subckt pair GA DA BA GB SB BB VSS
xn GA DA BA VSS side_n
X7 mid GB SB BB pch w=2 l=0.15
M9 mid GB SB BB plain_p w=1u l=0.15u
X5 mid VSS VSS rpoly l=10
.model plain_p pmos level=1 vto=-0.7 kp=40u
.ends

.subckt side_n G D B S
X3 D G S B nch w=1 l=0.15
X4 inner G D B nch w=1 l=0.15
Rload inner D 1k
.ends
