core on-resistance: one switch at the peak gate level, S at mid-rail, 100 uA drain current

vs s 0 {vdd/2}
vglo glo 0 2.1
vglob glob 0 0
idp 0 dp 100u
xdut dp s s s s glo glob 0 core

.control
set num_threads=1
op
let ron = (v(dp) - v(s)) / 100u
echo "ron_ohm = $&ron"
alter vglo dc=0
alter vglob dc=2.1
op
let ron = (v(dp) - v(s)) / 100u
echo "ron_ohm = $&ron"
.endc
.end
