# bunsub

bunsub is a subharmonically pumped, mixer-first downconverter for the receiver of a 2.4 GHz
low-power radio, on SKY130. A differential 2.44 GHz RF input is AC-coupled onto two RF nodes, and
each node is shunted to a mid-rail channel node S by a pair of nfet switches, one pumped by LO and
one by LOb at 1.21 GHz. The gate bias sets each switch's on-time to a quarter of the LO period, so
each pair is a 50 %-duty conductance train at twice the LO, where the conversion gain of a
subharmonic resistive mixer peaks (Lopez-Diaz, *Broadband Transceiver Circuits for Millimeter-Wave
Wireless Communication*, sect. 2.2.2). The 20 MHz IF is taken from the RF nodes by an inverter-based
amplifier. At start-up a replica switch pair, a StrongARM comparator, a 5-bit resistor-string DAC
and a SystemVerilog SAR set the gate bias so that the switch duty is 50 %.

This is the first transistor cut. Every analog block is a schematic with sizes and reasons; nothing
is drawn yet. The whole circuit calibrates from reset and converts in ngspice at every corner of
the specification, and the figures below say where it meets its rows and where not.

## Block diagram

```
                 C_AC 5 pF        core
 RFP o---||---+---- DP ----+--[M1, gate GLO ]--+
              |            +--[M2, gate GLOB]--+-- S <-- VCM buffer (if_amp)
 RFN o---||---+---- DN ----+--[M3, gate GLO ]--+
              |            +--[M4, gate GLOB]--+
              |            replica M5 (GLO), M6 (GLOB): RX -- S
              +--> DP, DN --R_in--> if_amp (cascoded inverter a side, R_F, CMFB) --> IFP, IFN

 LOP, LON --> lo_buf (C_in, self-biased inverter, taper) --> DA, DB
 DA, DB --> lo_drv (last inverter, R_S, Cc, bias tee R_B from VB) --> GLO, GLOB
 bias_dac (5-bit res_high_po string, TG tree) --> VB
 duty_sensor: VDD --R_P--> RX --3 RC--> VF ; VDD..S divider --3 RC--> VT
              StrongARM (VF, VT) while CLK low and CMP_EN high --> SR latch --> DUTY_HI
 sar_cal (rtl/, 20 MHz CLK): DUTY_HI --> D[4:0], CMP_EN, DONE
```

## Views

| view | path |
|---|---|
| schematics and symbols (xschem), one a cell | `xschem/` (lo_buf, lo_drv, core, if_amp, bias_dac, duty_sensor, top bunsub) |
| SPICE netlists, made by `make netlists` | `build/netlist/` (not committed) |
| calibration logic | `rtl/sar_cal.sv` |
| benches | `benches/` (ngspice decks, their post scripts, the calibration command) |
| measurement code and its tests | `bunsub/`, `tests/` |
| sign-off configuration, locked rows, open items | `signoff/bunsub.toml`, `signoff/bunsub.limits.toml`, `signoff/pending` |
| design review, design notes | `doc/design_review.rst`, `doc/design_notes.md` |

## Ports

| signal | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | | 1.71 to 1.89 V |
| RFP, RFN | in | RF | differential 2.44 GHz input, AC-coupled inside, 100 ohm differential source |
| LOP, LON | in | LO | 1.21 GHz antiphase sines, AC-coupled inside, 0 dBm available (works at -6 dBm) |
| IFP, IFN | out | IF | differential IF at 20 MHz, mid-rail common mode, 1 pF load each |
| CLK | in | logic | 20 MHz calibration clock; the comparator evaluates while CLK is low |
| CMP_EN | in | logic | comparator enable, from sar_cal |
| D0 to D4 | in | logic | gate-bias code, from sar_cal |
| DUTY_HI | out | logic | high when the switch duty is above 50 % |

sar_cal (`rtl/sar_cal.sv`) sits beside the analog top: it takes CLK, RST_N and DUTY_HI and gives
D[4:0], CMP_EN and DONE. RST_N must stay low for at least 500 ns after VDD, LO and CLK are valid,
and a recalibration pulse must be at least 100 ns long. RST_N should rise at a falling CLK edge.
Calibration then ends 325 ns after RST_N with DONE high and the code held.

## Results

RESULTS_TABLE

## Using it

The project needs these tools, all on this machine: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` (sky130A) and
Python 3.11 with the packages in `requirements.txt`, which the make targets install.

| command | what it does |
|---|---|
| `make sim` | builds the netlists and the logic, and runs the conversion bench at tt, printing its figures |
| `make test` | builds everything and runs the tests of the measurement code |
| `make check` | `signoff run signoff/bunsub.toml`, every bench at every corner and mismatch sample |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list in `signoff/pending`, which CI prints on every run.
