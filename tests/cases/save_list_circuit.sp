gate stress case for the start-up bench's save list, with a node on no MOSFET terminal
.lib stress_models.lib typical
.include stress_cells.spice
.param tend=50n
.csparam tend={tend}

* A: gate 2.0 V over its grounded source from 11 to 20 ns
vga ga 0 pwl(0 0 10n 0 11n 2.0 20n 2.0 21n 0)
vda da 0 1.0
vba ba 0 0.5
vgb gb 0 0.2
vsb sb 0 1.0
vbb bb 0 pwl(0 1.0 30n 1.0 31n 1.9 40n 1.9 41n 1.0)
xtop ga da ba gb sb bb 0 pair
rspare ga spare 1k
cspare spare 0 1p
