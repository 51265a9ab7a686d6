* device subcircuits laid out as a kit library: one M line behind four ports
.lib typical
.include stress_devices.spice
.endl typical

* a section that is never called: its cell must not be read
.lib other
.subckt nch d g s b
R1 d s 1
.ends
.endl other
