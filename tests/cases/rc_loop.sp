* two-pole loop with loading at the break, for the loop-gain probe
.param gain=100 rin=1k rout=100 r1=10k c1=15.9155p r2=1k c2=3.1831p
.param vinj_ac=1 iinj_ac=0

* forward path: inverting gain, two RC poles, output resistance
rin x 0 {rin}
e1 a 0 x 0 {-gain}
r1 a b {r1}
cp1 b 0 {c1}
e2 c 0 b 0 1
r2 c d {r2}
cp2 d 0 {c2}
e3 e 0 d 0 1
ro e y {rout}

* probe: series voltage, shunt current at the driver side
vinj x y dc 0 ac {vinj_ac}
iinj 0 y dc 0 ac {iinj_ac}

.control
set wr_singlescale
ac dec 40 1k 10g
wrdata probe_v.txt v(x) v(y) i(vinj)
alterparam vinj_ac=0
alterparam iinj_ac=1
reset
ac dec 40 1k 10g
wrdata probe_i.txt v(x) v(y) i(vinj)
.endc
.end
