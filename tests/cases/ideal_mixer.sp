* ideal switch mixer behind a coupling capacitor, a test case for the model
.param flo=1.21g tlo={1/flo} width={tlo/4} edge=1p

* RF source and the node
vs emf 0 sin(0 1 2.44g)
rs emf pin 50
cac pin node 5p
rl node 0 1k

* switch a is centred on t = 0 mod T_LO, switch b half a period later. Each pulse
* is held for width - edge so that the control is above half level for exactly width.
va ca 0 pulse(0 1 {tlo - width/2 - edge/2} {edge} {edge} {width - edge} {tlo})
vb cb 0 pulse(0 1 {tlo/2 - width/2 - edge/2} {edge} {edge} {width - edge} {tlo})
sa node 0 ca 0 swideal
sb node 0 cb 0 swideal
.model swideal sw vt=0.5 vh=0 ron=10 roff=1e12

* settle, then one IF period from 10 ns to 60 ns
.control
set num_threads=1
set wr_singlescale
tran 1p 60n 9n 1p
wrdata ideal_mixer.txt v(pin) v(node)
.endc
.end
