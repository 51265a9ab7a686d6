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

The switch core and the LO last stages are drawn in Magic and signed off as blocks (DRC, LVS and
capacitance extraction), and every whole-circuit bench simulates their extracted netlists. The other
blocks are schematics with sizes, reasons, junction areas and estimated wire loads. The whole circuit
calibrates from reset and converts in ngspice at every corner of the specification.

The gate wave is shaped by passives: each phase's last inverter is AC-coupled and self-biased, and a
series resistor R_S, the coupling capacitor Cc and the gate capacitance round its square into a
near-triangle (omega tau 2.6 to 3.8), so the wave moves only with the resistor and capacitor corners.
The duty sensor compares the replica pair's mean conductance with that of a reference pair at the same
VB, driven by the same wave through a capacitive divider (k about 0.67), so the switch threshold and beta
divide out. The switches, replica and reference pair sit in an isolated p-well in a deep n-well with
their bodies at S. The DAC's string hangs from a diode-connected nfet at S, so its taps follow the
switch threshold.

## Block diagram

```
                 C_AC 5 pF        core (drawn; isolated p-well at S)
 RFP o---||---+---- DP ----+--[M1, gate GLO ]--+
              |            +--[M2, gate GLOB]--+-- S <-- VCM buffer (if_amp)
 RFN o---||---+---- DN ----+--[M3, gate GLO ]--+
              |            +--[M4, gate GLOB]--+
              |            replica M5 (GLO), M6 (GLOB): RX -- S
              |            reference M7, M8 (2x): RR -- S, gates from GLO, GLOB through C_r/C_k, DC at VB
              +--> DP, DN --R_in--> if_amp (cascoded inverter a side, R_F, CMFB) --> IFP, IFN

 LOP, LON --> lo_buf (C_in, self-biased inverter, taper at fan-out 3.7) --> DA, DB
 DA, DB --> lo_drv (drawn; C_d, self-biased last inverter, R_S, Cc, bias tee R_B from VB) --> GLO, GLOB
 bias_dac (diode foot at S, 31-step res_high_po string, top resistor to VDD, pfet tree) --> VB
 duty_sensor: VDD --R_P--> RX --divider--3 RC--> VF ; VDD --R_P--> RR --3 RC--> VT
              StrongARM (VF, VT) while CLK low and CMP_EN high --> SR latch --> DUTY_HI
 sar_cal (rtl/, 20 MHz CLK): DUTY_HI --> D[4:0], CMP_EN, DONE
```

## Results

Every figure below comes from `.ci/run` in a fresh clone of commit 8b7c4c7 with an empty HOME
(`signoff run` of signoff/bunsub.toml, every bench at every corner). The core and lo_drv are their
extracted layouts (capacitance only) and every other block is its schematic. Corners: tt 1.8 V 27 C;
ss 1.71 V -40 C and 85 C with res and cap high; ff 1.89 V -40 C and 85 C with res and cap low;
mismatch is 10 fixed seeds at tt. All rows that are built are met; the two stretch rows are printed and
the noise figure estimate misses its row.

| figure (bench) | limit | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C | mismatch, 10 seeds |
|---|---|---|---|---|---|---|---|
| least gain 10 to 100 MHz, band_gain_db (conversion) | >= 0 dB | 5.55 | 4.49 | 3.27 | 6.50 | 4.42 |  |
| conversion gain at 20 MHz, cg_db (conversion) | >= 3 dB, extracted core | 7.03 | 6.99 | 5.95 | 7.25 | 5.70 |  |
| IF bandwidth, bw_mhz (conversion) | >= 100 MHz | 147.7 | 109.9 | 105.6 | 206.6 | 156.4 |  |
| compression at -15 dBm, compression_db (conversion) | <= 1 dB | 0.05 | 0.10 | 0.05 | 0.02 | 0.18 |  |
| supply power, power_mw (conversion) | <= 20 mW at tt | 7.75 | 5.02 | 5.82 | 10.50 | 11.11 |  |
| final code, code (conversion) |  | 15 | 24 | 17 | 15 | 15 |  |
| calibration settle, settle_ns (calibration) | <= 400 ns | 343.2 | 335.8 | 342.9 | 338.2 | 342.4 | 341.1 to 343.7 |
| duty, duty_pct (calibration) | 46 to 54 % | 49.05 | 49.39 | 47.60 | 52.00 | 52.26 | 48.37 to 49.70 |
| final code, code (calibration) | 2 to 29 | 15 | 24 | 17 | 15 | 15 | 14 to 17 |
| duty step per code, duty_step_pct (calibration) | <= 1.2 % | 1.01 | 0.72 | 1.04 | 0.93 | 1.15 | 0.98 to 1.05 |
| gate swing, gate_pp_glo_v (calibration) |  | 0.555 | 0.466 | 0.448 | 0.686 | 0.646 | 0.547 to 0.561 |
| LO leakage at the RF pins, lo_leak_dbm (calibration), stretch | <= -50 dBm | -101.1 | -103.6 | -101.8 | -100.7 | -99.5 | -80.6 to -61.6 |
| IF amplifier phase margin, pm_dm_deg (stability) | >= 45 deg | 87.3 | 87.3 | 87.8 | 87.3 | 92.5 |  |
| CMFB phase margin, pm_cm_deg (stability) | >= 45 deg | 72.8 | 75.2 | 74.4 | 70.6 | 71.9 |  |
| VCM buffer phase margin, pm_vcm_deg (stability) | >= 45 deg | 82.9 | 89.5 | 81.3 | 84.3 | 78.5 |  |
| LO input stage phase margin, pm_lo_deg (stability) | >= 45 deg | 87.6 | 88.2 | 85.3 | 90.3 | 90.8 |  |
| LO last stage phase margin, pm_drv_deg (stability) | >= 45 deg | 105.5 | 91.9 | 96.7 | 121.8 | 127.2 |  |
| start-up, startup_ns (startup) | <= 500 ns | 175.5 | 284.7 | 231.6 | 129.9 | 495.9 |  |
| code after the ramp, ramp_code (startup) |  | 15 | 24 | 17 | 15 | 15 |  |
| LO last stage self-bias error, drv_self_bias_mv (startup) | <= 50 mV | 0.09 | 0.28 | 0.21 | 0.24 | 0.05 |  |
| DAC foot above S, dac_foot_above_s_v (startup) | 0.45 to 0.95 V | 0.605 | 0.670 | 0.583 | 0.613 | 0.544 |  |
| DSB noise figure, nf_dsb_db (noise), stretch, estimate | <= 14 dB at tt | 29.3 |  |  |  |  |  |
| model against transistors, cg_error_db (model) | <= 1 dB | not built | | | | | |
| logic bench, reset test, flow slack and routing | 0 failures, slack >= 0 | not built | | | | | |

Supply power is judged at tt only; the other corners are printed for reference. The noise figure is an
estimate from `.noise` with the switches held at GLO's calibrated peak and trough in each phase,
because ngspice has no periodic noise analysis and its devices are silent in transient
(`benches/noise.py` says how the converted source noise is formed). The gate swing, duty step,
self-bias error and DAC foot are rows of the project's own (signoff/bunsub.toml).

The drawn cells' own rows, from the same CI run (`signoff run` of signoff/core.toml and
signoff/lo_drv.toml, extracted): switch on-resistance 14.6, 17.3 and 11.6 ohm at tt, ss 85 C and ff -40 C
(at most 22 ohm), and gate swing 0.55, 0.45 and 0.69 V peak to peak (0.42 to 0.90 V), each with zero DRC
errors and an LVS match. The review runs at tt (`make review-*`, work tree at the circuits and benches of
commit 06bd98c, before KLU and the DAC's pfet tree) gave duty 49.00 % to 49.03 % with CLK delayed by up
to 310 ps, 49.61 % and 49.02 % with R_P scaled by 0.85 and 1.15, and 48.00 % to 52.68 % with R_S scaled
by 1.3 to 0.7 (gate swing 0.45 to 0.70 V), at codes 15 and 16. The drawn cells calibrate to 49.03 % (code
15) and their schematics to 49.60 % (code 12), 0.57 % apart where the design review asks for 0.3 %.

![Calibrated conversion gain against IF frequency at the five corners](doc/conversion_gain.png)

The plot is made by `doc/plots.py` from the same CI run's conversion logs.

### Where it falls short

The duty meets its row at every locked corner and mismatch seed, from 47.60 % at ss 85 C to 52.26 % at ff
85 C, and from 48.37 % to 49.70 % over the seeds. The reference pair divides out the threshold, beta and
R_P, but little of the gate amplitude: the calibrated duty follows the swing, which moves from 0.45 V
peak to peak at ss 85 C to 0.69 V at ff -40 C because R_S moves with the resistor corner. The crossed
corner ss -40 C with res and cap low calibrates to 54.72 %, over the row, and the drawn cells and their
schematics calibrate 0.57 % apart at tt where the design review asks for 0.3 % (the drawn wiring lowers
the swing by about 17 %). While the comparator strobes during reset, the IF output common mode carries
about 35 mV peak to peak at the CLK rate at ff 85 C, and the start-up figure there (495.9 ns) depends on
where its final window sits. These three are listed in `signoff/pending`. The noise figure estimate
(stretch row) is near 29 dB, and the model and the logic's bench, reset test and flow are not built yet.

### CI time

`.ci/run` took 1249 s (20.8 minutes) and 129 CPU-minutes on 8 cores in the fresh clone of commit 8b7c4c7,
within the 25 minutes and 200 CPU-minutes aimed at. A second run of the same circuits (commit 6ba8f58,
which changed only these documents and the gain plot) gave the same figures but took 1576 s and 166
CPU-minutes, over 25 minutes. The CPU-minutes moved with the wall time, which points to the machine's own
speed, not the work: every run of the second took about as long as in the CI run of commit b475699,
before the DAC change. A 2-core machine needs 65 to 83 minutes of its two hours. Set-up, netlists,
layout, logic and tests take about a minute, and the three sign-off configurations run side by side. The
whole-circuit run holds five conversion runs of 750 ns, fifteen calibration runs of 570 ns and five
start-up runs of 860 ns (extracted core and lo_drv, KLU, a 20 ps step limit), the small-signal benches
and the planted fault's stability reruns. signoff starts the five start-up runs last, so they set the
end. On this machine eight ngspice runs side by side each take 1.6 to 1.7 times as long as three do, so
the wall time follows the total work. The DAC's tree lost 62 nfets that never conducted in operation
(design notes, Duty sensor and DAC), and eight tt calibrations side by side, four with the old tree and
four with the new, took 368 to 390 s and 289 to 300 s. Earlier runs took 2318 s and 242 CPU-minutes
(commit f0c4c09, before KLU), 1722 s and 190 CPU-minutes (commit aed0a9c) and 1594 s and 172 CPU-minutes
(commit b475699).

## Views

| view | path |
|---|---|
| schematics and symbols (xschem), one a cell | `xschem/` (lo_buf, lo_drv, core, if_amp, bias_dac, duty_sensor, top bunsub) |
| SPICE netlists, made by `make netlists` | `build/netlist/` (not committed) |
| layout of core and lo_drv, one Magic script a cell, made by `make layout` | `layout/`, GDS in `build/layout/` (not committed) |
| layout pictures, made by `make layout-plots` | `doc/core_layout.png`, `doc/lo_drv_layout.png` |
| calibration logic | `rtl/sar_cal.sv` |
| benches | `benches/` (ngspice decks, their post scripts, the calibration and model commands, the block run and review runs) |
| model of the mixer (conductance train, conversion matrix, switch noise) | `bunsub/model.py`, its block runs in `benches/model.py` |
| model sweeps over code, corner and mismatch, made by `make model-sweep` | `doc/model_sweep.md`, `doc/model_sweep.png` |
| measurement code and its tests | `bunsub/`, `tests/` |
| sign-off configurations, locked rows, open items | `signoff/bunsub.toml`, `signoff/core.toml`, `signoff/lo_drv.toml`, `signoff/bunsub.limits.toml`, `signoff/pending` |
| planted faults | `tests/faults/` |
| design review, design notes | `doc/design_review.rst`, `doc/design_notes.md` |

![Drawn switch core](doc/core_layout.png)

The core is one row, D0 M1a M2a M4a M3a, M5 M7 M8 M6, M3b M4b M2b M1b D1, in an isolated p-well
tied to S. Each switch is two 9-finger halves at equal distances from the centre, the replica and
reference pairs sit in the middle, and GLO and GLOB reach their switches through feeds of equal
length, on two rails that cross at the centre. Each C_r sits over its reference device, with R_b and C_k
beside it, and the S decoupling (3.6 pF) is below the row.

![Drawn LO last stages](doc/lo_drv_layout.png)

lo_drv's two phases are mirror images about the centre line.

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
and a recalibration pulse must be at least 200 ns long, because the comparator needs a few strobes
after CMP_EN rises before its first decision is right (the benches release RST_N after 175 ns of LO
and CLK). RST_N should rise at a falling CLK edge. Calibration then ends 325 ns after RST_N with DONE
high and the code held.

## Using it

The project needs these tools, all on this machine: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, the SKY130 PDK under
`$PDK_ROOT` (sky130A) and Python 3.11 with the packages in `requirements.txt`, which the make
targets install.

| command | what it does |
|---|---|
| `make sim` | builds the netlists, the layout and the logic, and runs the conversion bench at tt, printing its figures |
| `make test` | builds everything and runs the tests of the measurement code |
| `make check` | `signoff run` of signoff/core.toml, signoff/lo_drv.toml and signoff/bunsub.toml, every bench at every corner and mismatch sample |
| `make layout` | draws core and lo_drv into `build/layout/` |
| `make drive-sensor-run` | block run of the LO drive with the duty sensor and the SAR, five corners and tau moved by -30 % and +30 % |
| `make review-swing`, `review-strobe`, `review-load`, `review-extracted` | calibration at tt with R_S scaled, CLK delayed, the sensor loads scaled, and the drawn cells against their schematics |
| `make model-sweep` | the model bench at the five corners, then the model's duty and gain at every code and its gain over 100 mismatch seeds, written to `doc/model_sweep.md` |
| `make crossed` | each block's shortest bench at the crossed corners (ss -40 C with res and cap low, ff 85 C at 1.71 V, ff -40 C with res and cap high) |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list in `signoff/pending`, which CI prints on every run.
