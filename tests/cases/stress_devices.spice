* device subcircuits of the gate stress case
.subckt nch d g s b w=1 l=0.15
Mmain d g s b nmod w={w*1u} l={l*1u}
.model nmod nmos level=1 vto=0.7 kp=100u
.ends

.subckt pch d g s b w=1 l=0.15
Mmain d g s b pmod w={w*1u} l={l*1u}
.model pmod pmos level=1 vto=-0.7 kp=40u
.ends

.subckt rpoly r0 r1 b l=10
R0 r0 r1 {l*1k}
.ends
