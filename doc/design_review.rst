Design review
=============

The plan of bunsub was reviewed before design work, and reviewed again when the first transistor
cut changed it. Each finding is kept here with its severity, what was done about it, and the test
or run that covers it. Figures in the first two tables are from the first cut's schematics. Later whole-circuit figures simulate the
drawn core and lo_drv extracted and the other blocks as schematics: the README's results table names
the CI run, and the review runs (`make review-*`) were run in the work tree on the same circuits.
"Block runs" are decks run while each cell was designed, on schematics, and are not kept in the
repository unless a make target is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - DR-1
     - blocking
     - Series switches into the amplifier left the IF current no return but C_AC, about 14 dB lost.
     - Shunt resistive-FET core: each switch pair shunts DP or DN to S, and the IF is taken from
       DP and DN (core.sch).
     - conversion bench at tt (gain of the tones from 10 to 560 MHz). The planned model test with
       C_AC of 10 pF against an infinite one had the wrong expected answer and was replaced (MR-2).
   * - DR-2
     - serious
     - One L 0.15 inverter (open-loop gain about 5) split against the mixer's IF source impedance
       costs 2.6 to 3.6 dB at ss.
     - One cascoded inverter a side, gain about 30 dB inside the loop at 20 MHz, 16 dB closed
       loop. The plan's 40 is missed, but the closed-loop gain moves only 0.6 dB over the five
       corners in the block runs.
     - conversion at ss_cold and ss_hot (cg_db), stability bench printing amp_loop_gain_20mhz_db
       at every corner.
   * - DR-3
     - serious
     - Replica current returned into IFP alone, and stopped at DONE, so the channels stepped.
     - The replica shares S, held by the VCM buffer; the sensor load is always on, CMP_EN gates
       only the comparator.
     - calibration bench: duty of all four switches, s_before_done_v and s_after_done_v.
   * - DR-4
     - serious
     - An unfiltered VT and two short RC sections left up to 1.5 % of duty of ripple at the fixed
       strobe phase.
     - VF and VT through identical three-section RC filters; the divider returns to S.
     - make review-strobe (calibration at tt, extracted core and lo_drv, CLK delayed by 0, 103,
       206 and 310 ps): code 15 and duty 49.00 % to 49.03 % in all four.
   * - DR-5
     - serious
     - Start-up and settle figures on raw nodes carrying the LO could never pass.
     - Biases averaged over one LO period, gate swing peak to peak per period, finals from the
       last 50 ns, start-up run 900 ns.
     - startup and calibration benches (measurement code in bunsub/measure.py and its tests).
   * - DR-6
     - serious
     - No probe point for the stability rows inside the leaf cells.
     - Loop-break port pairs on if_amp and lo_buf, joined in bunsub.sch; the stability deck wires
       the leaves with Middlebrook probes at each join.
     - stability bench at every corner; tests/test_middlebrook.py checks the probe on an RC loop
       of known margin.
   * - DR-7
     - serious
     - DAC settling ignored the 2.6 pF of the bias tees.
     - DAC source resistance at most 2 kohm at ss -40 C from code 15 up (6.7 kohm at code 0);
       bits 3 and 2 get two clock periods.
     - calibration bench printing VB at each strobe; sar_bench, whose loop lags by 12 ns (row
       logic_bench)
   * - DR-8
     - serious
     - A gate wave that goes flat on top at ff -40 C triples d(duty)/dVB.
     - A strong last inverter and passive shaping (R_S, Cc, gate) give a near-triangle whose
       slope at the crossing is 0.9 to 2.5 V/ns, under the first plan's 3 to 5 V/ns window, which
       the changed plan replaced by the duty step per code (at most 1.2 %).
     - calibration bench printing the gate slope at the half-peak crossing and the duty step per
       code (row duty_step).
   * - DR-9
     - minor
     - gds is saved by instance name, which extraction renumbers.
     - The calibration bench finds the switches by gate and channel nets, groups fingers and
       leaves out dummies (bunsub/switches.py and its tests).
     - make review-extracted (calibration at tt, drawn core and lo_drv against their schematics):
       on the landed circuits 49.05 % extracted at code 15 against 49.60 % with the schematics at
       code 12, 0.55 % apart, and 0.70 % with tighter tolerances (CR-5), after three recorded
       attempts (design notes, Drawn cells). The gap misses the 0.3 % this finding asks for: the
       drawn wiring lowers the gate swing from 0.67 V to 0.56 V peak to peak, and the calibrated duty
       follows the swing in part. It stays open in signoff/pending with these figures.
   * - DR-10
     - blocking
     - C_AC of 10 pF with 143 ohm through the switches limited the bandwidth to 54 to 93 MHz.
     - C_AC of 5 pF (cap_mim_m3_1 50 by 50 um).
     - conversion bench (bw_mhz) at every corner.
   * - DR-11
     - serious
     - A model using V_IF = i_IF R_F misses the real transimpedance by 2 to 5 dB.
     - The model takes the amplifier's transfer from an .ac block run at the same corner, driven
       from the mixer's IF source impedance with 1 pF loads (bunsub/model.py, benches/model.py).
     - model bench at ff_cold and ss_hot.
   * - DR-12
     - serious
     - A resistor load on RX makes the crossing depend on beta R_P, about 2.6 % of duty.
     - The sensor compares two pairs loaded by equal res_high_po R_P (the reference's 8 % over),
       so beta and R_P divide out of the ratio.
     - calibration at every corner; make review-load (R_P scaled by 0.85 and 1.15 at tt): 49.61 %
       at code 16 and 49.02 % at code 15.
   * - DR-13
     - serious
     - The CPU estimate left out the faults.
     - CI is timed and the time is in the README.
     - .ci/run prints its own time.

Second review of the plan
-------------------------

Four cases from a second reading of the plan and the specification, each checked against the first
cut.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - C-1
     - serious
     - Two inverters with R_F do not invert, so own-side R_F latches and crossed R_F makes the
       common mode positive.
     - Fixed: one inverting stage a side with own-side R_F (P1 below).
     - stability bench: pm_dm_deg and pm_fb_cm_deg (common mode through R_F), startup bench from a
       supply ramp.
   * - C-2
     - serious
     - A sensor that trips at a fixed overdrive makes the duty follow the LO swing (53.3 % at
       0.56 V, 46.6 % at 0.93 V), which alone uses most of the 4 % line.
     - Taken over by FC-1 (the revised drive and the reference-pair sensor). Block runs of the
       first cut measured 52.9 % and 48.3 % at tt for 0.56 and 0.93 V, and its whole circuit
       calibrated to 51.0 % to 58.6 % at four corners and 37.8 % at ss 85 C. What is left of the
       swing dependence is under FC-1.
     - calibration bench, duty_pct at every corner and under mismatch.
   * - C-3
     - serious
     - startup_ns passes when the circuit settles in a wrong state.
     - Fixed: the startup bench fails unless S and the IF output CM end within 20 mV of VDD/2,
       the gate swing ends between 1.12 and 1.86 V peak to peak, VB lies in the DAC range and
       both LO stage inputs sit near their trip point.
     - startup bench.
   * - C-4
     - serious
     - No minimum reset time, so calibration can finish before the biases settle.
     - Fixed: RST_N low for at least 500 ns after VDD, LO and CLK are valid, and at least 200 ns
       for recalibration (the comparator's kickback needs a few strobes to settle, design notes,
       Reference-pair sensor). The calibration and conversion benches release it after 175 ns
       of LO and CLK from the operating point.
     - startup bench: RST_N released 500 ns after VDD reaches 90 %, then a calibration to DONE
       (ramp_code, ramp_done_ns); the code equals the calibration bench's at every corner.

Changes to the plan
-------------------

The first transistor cut changed the plan as follows.

P1
   Each side of the IF amplifier is one inverting stage (a cascoded inverter) with R_F from its own
   output to its own summing node. R_in from INP (INN) sets the gain and keeps the input
   high-impedance at RF. R_F ends at port FBP (FBN), which bunsub.sch joins to OUTP (OUTN), so the
   differential loop break sits at the output end of R_F.
P2
   The startup bench checks absolute end values (C-3).
P3
   Minimum reset times (C-4).
P4
   DAC range 0.62 to 0.88 VDD in 31 steps of about 15 mV, because the switch threshold with its
   source at VDD/2 is near 0.75 V above the source.
P5
   Conversion gain budget with R_on of about 22 ohm at the peak: about -9.5 dB in the core.
P6
   The duty budget carries a swing term, measured, and the swing-tracking load stays open (C-2).

Review of the changes
---------------------

The changes were read against the specification and the plan by a reviewer with no part in them,
working single-device runs and hand analysis. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - R-1
     - blocking
     - With calibration inside the start-up run, VB always leaves its window after RST_N, so
       startup_ns would read 630 to 790 ns.
     - Fixed: start-up finals are the 50 ns before RST_N rises, and the calibration result is
       printed apart from startup_ns.
     - startup bench.
   * - R-2
     - blocking
     - A cascoded inverter trimmed by one starving device cannot meet bandwidth, power and margin
       together, because the cold PMOS is in subthreshold at VDD/2.
     - Fixed another way: the pfet gate is AC-coupled and biased from a replica, and a CMFB-driven
       nfet trims the trip point. Block runs gave 114 to 179 MHz, 2.5 mA at tt and at least 67
       degrees on every loop at all five corners.
     - conversion (bw_mhz, power_mw) and stability benches at every corner.
   * - R-3
     - serious
     - The swing term alone takes more than the 4 % duty line over 0.56 to 0.93 V of gate
       amplitude (54.2 % to 45.2 %).
     - Still open, with C-2. A second LO chain with matched phases was tried. Its gate wave
       changed shape over the corners, and with the sensor recentred the duty spread to 39.2 % to
       59.6 %, so it was set aside (design notes).
     - calibration bench at every corner.
   * - R-4
     - serious
     - P4 halved the duty step twice: one LSB of 15 mV moves the duty by 0.73 % to 1.21 %, and
       quantisation is +-0.70 %, not 0.55 %.
     - Formula corrected: duty step = LSB / (slope x T_2LO). The quantisation line is 0.70 %.
     - calibration bench printing duty_step_pct.
   * - R-5
     - minor
     - With the real conductance curve VB for 50 % duty is 0.796 VDD at tt and up to 0.888 VDD at
       ss -40 C with a small LO, above the DAC's top, and the gate peak reaches 2.3 V.
     - Not changed. The code saturates at 31 at both ss corners, because the LO swing there is
       lower than the reviewer assumed. The hazard is stated as 2.3 V in the design notes.
     - calibration bench (code at every corner).

Review of the first transistor cut
----------------------------------

The first cut's whole sign-off run and the gate waves and gds of its calibration runs were read as at a
design review, and the plan was changed where a run showed that the design could not meet its rows.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - FC-1
     - blocking
     - The gate wave followed transistor speed (GLO 0.59 V peak to peak at ss 85 C against 1.32 V at
       ff -40 C), and a sensor that tripped at a fixed mean conductance left the duty at 37.8 % to
       58.6 %.
     - lo_buf tapers at fan-out 3.7. Each lo_drv phase is AC-coupled into a strong self-biased last
       inverter (output resistance 0.09 of R_S at ss 85 C), and R_S, Cc and the gate capacitance shape
       a near-triangle with omega tau 2.6 to 3.8. The sensor compares the replica with a reference pair
       driven by the same wave through a capacitive divider. The amplitude still moves by -17 % to
       +21 % around tt, and the sensor only partly divides it out (design notes).
     - calibration at every corner (README); review-swing: R_S scaled by 0.7, 0.8, 1.25 and 1.3 at tt moved the gate swing to 0.70, 0.65, 0.47 and 0.45 V peak to peak (0.56 V unscaled) and the calibrated duty to 52.68, 51.21, 48.10 and 48.00 % at codes 15, 15, 16 and 16, all within the row (extracted core and lo_drv). The code hardly moves, so the sensor divides out little of the swing.
   * - FC-2
     - blocking
     - Threshold mismatch in the small LO stages gave up to 10 % of duty between the GLO and GLOB
       switches, and 7 of 10 seeds failed.
     - Each last stage switches at its own mid-point behind C_d. In the drive's block decks the GLO and
       GLOB switch pairs differ by -0.45 % to +0.51 % over 10 seeds at tt.
     - duty_mismatch, 10 seeds at tt, printing the four switch duties: the README's results table (duty_mismatch row)
   * - FC-3
     - serious
     - The DAC ran out of range (code 31 at both ss corners) because VB for 50 % sat near 0.88 VDD.
     - Switch bodies at S in a deep n-well (about 0.11 V lower threshold), and the DAC string hangs
       from a diode-connected nfet at S, so its taps follow the switch threshold.
     - rows dac_range and dac_range_mismatch (code 2 to 29 at every corner and seed)
   * - FC-4
     - serious (stretch row)
     - The DSB noise figure estimate is 28.5 dB against 14 dB.
     - Not changed. It comes with the model, which splits the output noise by contributor.
     - noise bench at tt (29.3 dB with the revised drive's held levels)
   * - FC-5
     - minor
     - The noise bench held the gates at levels from the first cut's drive.
     - The held levels are GLO's mean peak and trough after calibration at tt (1.856 V and 1.285 V),
       which the calibration bench prints as gate_peak_glo_v and gate_trough_glo_v.
     - noise bench at tt

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - RC-1
     - blocking
     - A 1 kohm bias tee shunts the gate, so omega tau can never exceed 1.9 and the wave's shape moves
       with the resistor corner.
     - R_B is 2.9 kohm with Cc of 1.5 pF (tee 5.5 ns at tt, 7.0 ns at ss 85 C), and omega R_B C_g is 8.6
       or more. R_S gives omega tau of 2.6 to 3.8 over the corners.
     - make drive-sensor-run (schematic block run, reset after 175 ns of LO): 49.60 % at tt (code 12), 52.20 % at tau -30 % (code 7) and 47.97 % at tau +30 % (code 14), and 47.00 % to 52.20 % over the five corners, all within the row; the sensor's gain is 0.3 to 14 mV per % of duty. review-swing in the whole
       circuit (FC-1 above) moved the duty from 48.00 % to 52.68 % for 0.45 to 0.70 V of swing.
   * - RC-2
     - serious
     - Pairs in saturation gave RX only 2.5 mV per 1 % of duty against a 5 mV comparator offset.
     - R_P about 4 kohm, so G R_P is about 13 at the trip and both pairs sit 50 to 140 mV above S. The
       StrongARM's offset is 0.93 mV at 3 sigma (20 seeds at tt, comparator block deck). The sensor's
       gain is still only about 1 to 6 mV per % of duty, so 1 mV of offset is worth up to 1 % of duty.
     - duty_mismatch: the README's results table (duty_mismatch row)
   * - RC-3
     - serious
     - With a deep n-well, an RG diode left with its body at VSS keeps a body effect that the pairs lose.
     - The deep n-well is taken and there is no RG: the reference pair sits at VB. Every device whose
       threshold matters (switches, replica, reference pair, the DAC's foot diode) has its body at S.
     - dac_range at every corner
   * - RC-4
     - serious
     - Five bits referred to VDD cannot give both range and step.
     - The string hangs from a threshold-tracking diode foot. Steps are 2.8 to 5.8 mV, and the codes
       end at 16 to 24 (README results table) over the corners.
     - dac_range, dac_range_mismatch and duty_step (README results table)
   * - RC-5
     - serious
     - The sensor's systematic budget was spent at ff -40 C by saturated pairs, a beta-multiplier RG
       and the drain gap.
     - Pairs in triode and no RG. The remaining systematic term is the gate amplitude, which the
       divider does not remove: the calibrated duty rises with amplitude.
     - make drive-sensor-run prints VB less the switch threshold at each corner: VB sits 62 to 77 mV below the switch's extrapolated threshold at the calibrated point over the five corners (schematic block run, reset after 175 ns of LO)

Decisions on the changed plan
-----------------------------

Three choices that the changed plan left open were taken on figures.

Deep n-well
   Taken. With the bodies at VSS a near-triangle at omega tau 2.5 needs VB of 1.73 V at ss -40 C,
   above VDD (design notes). The switches, replica, reference pair and the DAC's foot diode have their
   bodies at S, and the drawn core puts its devices in one isolated p-well whose deep n-well is also
   tied to S, so the core needs no supply port.
Reference pair
   Biased at VB with its wave through a capacitive divider (k about 0.67), not one threshold above S.
   RG would sit 80 mV under the supply at ss -40 C, and a diode at a fixed current moved its overdrive
   by 50 to 80 mV over the corners, against the +-4 mV asked for.
DAC
   The string hangs from a diode-connected nfet at S (W 240 um), fed from VDD through a top resistor,
   so there is no buffer loop to stabilise. Its taps follow the switch threshold as the foot does.

Review of the pfet tree
-----------------------

The DAC's tree lost the nfet halves of its transmission gates (design notes, Duty sensor and DAC).
A reviewer with no part in the change worked it on the bias_dac block alone: DC runs at every code at
the five corners and three crossed corners, 96 code-step transients along the SAR's sequences, and the
supply ramp with VDD, S, the codes and the drive nodes taken from the CI start-up runs. It found no
circuit fault. In steady state the nfets carried at most 6.6e-6 of the tree current, VB moved by at most
2 uV, the source resistance at ss -40 C stayed at 1.00 to 1.30 kohm over every code, and the kick at a
code change was the same in both trees. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - D-1
     - minor
     - The nfets do conduct during the supply ramp, while S is still low and the taps sit at 0.9 to
       1.1 V: at ss -40 C from 20 to 25 ns they carried 94 to 229 uA with the pfets off. Without them
       VB lags by up to 0.36 V, and its 1 % settle moves from 75.1 to 77.4 ns after VDD reaches 90 %
       (block run). The design note claimed that they never conducted.
     - The note now says that they conduct only during the ramp. No row changes its verdict, because
       VB settles long before the IF common mode that sets startup_ns.
     - startup bench at every corner (settle_vb_ns, ramp_code): with the pfet tree 78.98 ns at ss -40 C
       and 43.11 ns at ff 85 C (CI runs of commits 8b7c4c7 and 6ba8f58), against 77.48 and 43.84 ns in
       the CI run of commit b475699, with the same ramp codes
   * - D-2
     - minor
     - The note on weak transmission gates still gave 6.7 kohm at code 0 at ss -40 C, from the string
       that was referred to VDD. The present string gives 1.00 kohm there, with or without the nfets.
     - The note says which string it describes.
     - design notes only
   * - D-3
     - minor
     - Bits 1 and 0 enter their final 1/4 LSB band 22.6 to 23.8 ns after their code change at the
       worst corner, against 25 ns before the next strobe, in both trees (block runs, no LO ripple).
     - None: the margin is thin but held, and it was there before the change.
     - calibration prints VB at each strobe at every corner (DR-7)

Review of the drawn core and the corners
----------------------------------------

The landing that closed the corners and drew the core and lo_drv was read as at a design review: a
fresh-clone CI run of commit 455ce79, every leaf netlist, the calibration runs' gate waves and gds at
the five corners and ten seeds, the conversion and start-up waveforms, and short runs outside CI by a
reader with no part in the design. Duty and conversion gain recomputed from the waveforms by code
outside the benches agreed with the benches within 0.06 % and 0.02 dB.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - CR-1
     - serious
     - The calibrated duty follows the gate amplitude. Outside the locked corners, ff -40 C at 1.89 V
       with res and cap high ends at 46.1 %, and with mismatch seed 3 at 45.3 %.
     - Listed in signoff/pending with its figures. `make crossed` now also calibrates mismatch seeds 1
       to 10 at ss -40 C 1.71 V with res and cap low and at ff -40 C 1.89 V with res and cap high (the
       crossings of greatest and least gate amplitude). The datasheet's crossed-corner table is written
       from that run. At ss -40 C rc low the duty is 54.75 % and 52.82 to 55.80 % over the seeds (8 of
       10 over 54 %), and seed 7 ends at code 30. At ff -40 C rc high it is 46.12 % and 45.26 to
       46.91 % over the seeds (5 of 10 under 46 %, worst seed 3 at code 14). Not fixed: the next
       design step is a trip that does not move with the amplitude.
     - make crossed (seeds at ss_cold_rclow and ff_cold_rchigh), recorded in the datasheet;
       signoff/pending rows crossed_ss_cold_rclow_duty, crossed_ss_cold_rclow_code and
       crossed_ff_cold_rchigh_duty
   * - CR-2
     - serious
     - startup_ns at ff 85 C (495.9 ns) is the last crossing of a CLK-rate ripple on the IF output
       common mode, not a settling time.
     - Each bias settles as its trailing mean over 100 ns (121 LO periods, two CLK periods), against
       that mean at reset release, and the gate swings the same way. The bench prints the CLK-rate
       ripple of S and of the IF output CM (one-LO-period means over the last 100 ns) beside
       startup_ns. At ff 85 C the figure is 153.89 ns with reset released at 525 ns and the same with
       reset held to 750 ns (signoff sim --at rst_rise=525n,750n, benches of commit 7566538), where
       the old measure read 495.9 and 695.9 ns. The IF output CM still carries 40 mV pp at the CLK
       rate there while the comparator strobes during reset, and 20 to 32 mV at the other corners.
       The open item startup_clk_ripple is removed.
     - startup at every corner (startup_ns, s_clk_ripple_mv, if_cm_clk_ripple_mv);
       tests/test_startup_measure.py
   * - CR-3
     - serious (stretch row)
     - The noise figure estimate of 29.3 dB had no split by contributor, so the next amplifier change
       could not be planned on figures.
     - The noise bench prints each contributor's share of the output noise from ngspice's per-device
       noise, with a check that the groups add up to the total (`bunsub/noise_split.py`). At tt
       (CI run of commit 6cc464c, schematic amplifier, extracted core):
       R_in 35.2 %, the pfet-gate bias resistor 29.8 %, the input nfet 20.6 %, R_F 6.1 %, the CMFB
       nfet 4.1 %, the pfets 3.2 %, the switches 0.8 %. The model bench prints its own switch noise
       from the conductance train (8.5 nV/rtHz at the output at tt, against 5.8 nV/rtHz for the
       switches in the held-phase estimate and 65.8 nV/rtHz in all, same run).
     - noise bench at tt (share_*_pct, switch_noise_nv_rthz); model bench (switch_noise_nv_rthz);
       tests/test_noise_split.py
   * - CR-4
     - serious
     - The core's on-resistance row drives the gate at 2.1 V, which the circuit never reaches, and the
       documents used 15 ohm for R_on.
     - The row stays as a layout check and its comment says so (signoff/core.toml). The model bench
       prints R_on at the 50 % code's gate peak at every corner: 29.7 ohm at tt, 29.5 and 49.0 ohm at
       ss -40 C and 85 C, 17.0 and 35.5 ohm at ff -40 C and 85 C (model bench, `make model-sweep` at
       revision bce2828). The core schematic's note gives these figures.
     - model bench at every corner (ron_ohm)
   * - CR-5
     - minor
     - extracted_duty_run's three attempts and its 0.57 % predate the pfet tree, and a tolerance change
       moved the tt duty by 0.58 %, the size of the gap.
     - `make review-extracted` was run on the landed circuits, and `make review-extracted-tight` runs
       both sides again with reltol 1e-4, abstol 1e-13, vntol 1e-7 and chgtol 1e-15
       (benches/review_tight.toml). Drawn against schematic at tt: 49.05 % (code 15) against 49.60 %
       (code 12), 0.55 % apart, and 48.80 % against 49.50 %, 0.70 % apart, with the tighter
       tolerances. The gap is not numerical error. The tolerances move the drawn duty by 0.25 % and
       the schematic's by 0.10 %. signoff/pending's row says what was run and that two of the three
       attempts were calibrated.
     - make review-extracted and make review-extracted-tight (clean clone of commit 7566538), recorded
       in the design notes

Lesser findings of this review, and what covers each:

- The stability bench used an ideal 5 pF C_AC and left out the top level's wire loads. It now uses
  the kit's MIM as bunsub.sch does and the nine wire estimates of the top sheet. No phase margin moved
  by more than 3 degrees (stability at every corner).
- lo_drv's own bench drove VB and S from ideal sources. VB now comes through the DAC's output
  resistance (1.29 kohm, ss 85 C, code 17) with the DAC's MIM, and S through the VCM buffer's output
  impedance at 2.42 GHz (540 ohm and 160 fF). The swing moved by under 1 mV (lo_drv_swing at tt,
  ss 85 C and ff -40 C).
- At the end of the supply ramp lo_drv's inputs dip to -0.34 V at ss -40 C, so a pfet sees 2.04 V
  from gate to source for a few nanoseconds. Not fixed, and listed in signoff/pending
  (lo_drv_input_dip).
- The README gave the S decoupling as 3.6 pF. It is four 30 um MIM squares, 7.2 pF, and the README
  says so.
- The design notes named a folder that is not in the repository. The note now says that the run was a
  block run on schematic devices, not kept.

Review of the plan for the model and the logic
----------------------------------------------

A reader with no part in the plan read the specification, the plan for the model, the logic, the last
planted faults and the datasheet, and the landed design, and ran an idealised mixer model of its own, the
stock sky130hd flow on sar_cal and a short Icarus reset test. Its findings on the logic follow the
table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - MR-1
     - blocking
     - A model from R_on, C_off and duty alone assumes a rectangular conductance pulse, and overstates
       the core's gain by several dB on this near-triangular gate wave.
     - g(t) per code is built from the gate wave of one transient (code 16), gds against V_GS from a
       .dc of the extracted switch and VB - S per code from .op runs. Duty, R_on and C_off are printed
       for every code from the same runs. Model against transistors: 0.01 to 0.28 dB at 20 MHz and
       0.01 to 0.28 dB at 100 MHz over the five corners. gds read directly from the transients
       agrees with the model's duty within 0.15 % at code 16 and within 1.05 % at the picked code
       (model bench, `make model-sweep` at revision bce2828, `doc/model_sweep.md`).
     - model bench at every corner (cg_error_db, row model_agreement; duty_model_pct against
       duty_direct_pct, duty_wave_code_model_pct against duty_wave_code_direct_pct)
   * - MR-2
     - serious
     - The planned test of C_AC of 10 pF against an infinite C_AC had the wrong expected answer,
       because the IF is taken at the RF nodes, which C_AC and the source load.
     - Ideal switches with rectangular pulses and an infinite C_AC are checked against the closed form
       2(1 - a) / (pi (1 + a)) within 0.05 dB, and a 5 pF C_AC against an ngspice run of the same ideal
       network within 0.05 dB (model -1.920 dB, ngspice -1.915 dB; an infinite C_AC reads 5 dB away).
     - tests/test_model.py, tests/test_model_ideal.py with tests/cases/ideal_mixer.sp
   * - MR-3
     - serious
     - CPU: a 7-minute model bench at five corners and the flow would bring CI to about 205
       CPU-minutes on a busier machine.
     - The model bench's block runs and its 160 ns whole-circuit run take about one CPU-minute a
       corner. Its planted fault reruns it at tt alone.
     - .ci/run's printed CPU-minutes
   * - MR-4
     - serious
     - A slip in a drawn cell's schematic is never simulated, because the benches use the extraction,
       and the replica does not enter the model.
     - The planted slip is the IF amplifier's R_F at half its length (a quarter since the held swing raised
       the model's gain at tt to 10.70 dB, design notes), a schematic-only block that the
       model reads. It moves the model and the transistors together, so the agreement row cannot see it.
       The row model_gain holds the model's own gain at tt to the specification's 3 dB, and the slip
       takes it from 7.17 to 1.64 dB.
     - fault if_amp_rf_length (spec:model_gain) in signoff/bunsub.toml
   * - MR-5
     - serious
     - The 1/pi test alone cannot catch a swapped edge, a sign or a factor of 2.
     - The coefficient is signed and referred to the pulse centre: a 25 % pulse gives 1/pi, the same
       pulse inverted -1/pi, a quarter-period delay -1/pi, a third-period pulse 0.2757, and the LO and
       LOb pair 2/pi at 2LO with the LO fundamental cancelled.
     - tests/test_model.py

Findings on the logic, and what covers each:

- With the loop modelled as a first-order 12 ns lag (DR-7), bit 1 is judged with about 0.25 LSB of its
  2-LSB step unsettled, so a target within a quarter LSB of a code boundary can end one code away.
  sar_bench sweeps thresholds at 0.1, 0.35, 0.5, 0.65 and 0.9 LSB into every code from 0 to 31 with a
  12 ns lag. A threshold within a quarter LSB of a boundary may end one code across that boundary, and
  every other threshold must end at the ideal code (row logic_bench, 0 failures).
- With no LO at start-up the SAR runs to code 31 and holds it. sar_bench runs the comparator stuck low
  and stuck high, checks that the search ends at code 31 or 0 with DONE high and CMP_EN low, and that
  a new reset then calibrates normally.
- In Icarus a declaration `logic rst_n = 0;` gives no falling edge at time zero. sar_reset drives
  reset from an initial block, and fails on any unknown output after reset at power-up and in the
  middle of a search (row logic_reset).
- Hold slack at the stock flow's default corner was 0.003 ns. The flow script times the slow and fast
  corners with HOLD_SLACK_MARGIN 0.1 ns and a 5 % derate in the SDC (rows logic_setup_slack,
  logic_hold_slack).
- OpenROAD takes every core unless told. The flow script sets NUM_CORES to 2, and TMPDIR=/tmp for
  Yosys's abc.

Review of the built specification
---------------------------------

A reader with no part in the design read the landed downconverter as at a design review: a fresh-clone CI
run with an empty HOME (SIGNOFF PASS bunsub, core and lo_drv), the model's code and tests, the logic's
benches and flow reports, the datasheet and the pending list, with short runs of its own (the start-up
measure on the CI's waveforms with disturbances added, the model's gate-wave deck run longer, a copy of
the model with its Fourier kernel reversed, copies of sar_cal with an output left unreset).

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - LR-1
     - serious
     - Every bias was a trailing 100 ns mean, so a disturbance whose period divides 100 ns cancelled out of
       its settling time and final value: with 20 MHz at +-150 mV, or 60 MHz at +-300 mV, added to S and
       the IF outputs of the ss -40 C start-up run, the bench still printed 263.08 ns and exited 0.
     - The start-up bench prints each bias's ripple (peak to peak of its one-LO-period mean over the
       100 ns before reset release) for S, VB, the IF output CM, the LO stages' inputs and the DAC foot,
       and the largest as bias_ripple_mv. Row bias_ripple holds it to 45 mV, just above the CLK
       kickback on the IF output CM with the unheld drive (40 mV at ff 85 C). With the held swing the
       kickback reaches 79.4 mV there, so the row is missed and stands in signoff/pending with its
       figures (design notes, The CLK's ripple on the IF output grew with the held swing).
     - startup at every corner (row bias_ripple); tests/test_startup_measure.py: a synthetic bias with
       20 MHz at +-150 mV reads 300 mV and fails the 45 mV row, 60 MHz is read too, a clean bias reads
       nothing, a garbled input fails
   * - LR-2
     - serious
     - The model printed neither the conductance's 2LO coefficient against code nor an IF pole.
     - The model bench prints, for every code, the 2LO coefficient of each RF node's pair (mS, and over
       the mean conductance), and at the picked code the model's own -3 dB frequency (if_pole_mhz)
       beside band_gain; the results table prints the pole beside the conversion bench's bandwidth.
     - model at every corner; tests/test_model_mixer.py: the pole of a first-order network with a
       known pole, a -3 dB search on a known function, a network with no pole in range fails
   * - LR-3
     - moderate
     - The model's gate wave was read from 50 to 60 ns of an unsettled run: at ss -40 C the duty read
       from it fell from 48.26 % (30 ns) to 46.49 % (60 ns) and settled near 46.1 % from 90 ns on.
     - The wave is read from the last ten LO periods of a 200 ns run (120 ns until the swing loop's tail
       at ss 85 C moved the duty by 0.55 % between folds), and the ten periods before must give every
       switch the same duty within 0.1 %, or the bench stops. The direct duty is read over 60 LO periods,
       the 20 MHz IF's period to within one 2LO period.
     - model at every corner (wave_fold_early_duty_pct, wave_fold_late_duty_pct, wave_fold_change_pct);
       tests/test_model_bench.py: settled folds pass and moving ones fail
   * - LR-4
     - moderate
     - Every test pulse was symmetric about its centre, so the model's tests passed with the Fourier
       kernel reversed, and nothing tested the Mixer class.
     - Tests of a pulse from zero and of a ramp against their closed-form coefficients (a reversed kernel
       gives the conjugate and fails), and of time reversal giving the conjugate; Mixer tests on a
       synthetic law, wave and capacitance: the VB - S shift per code, duty per code against its closed
       form, R_on as the weakest switch at the peak, the pair coefficient of a clipped cosine, the node
       capacitance and C_off.
     - tests/test_model.py, tests/test_model_mixer.py
   * - LR-6
     - minor
     - Every schematic joined its devices by net labels on stubs in a grid, so a signal could not be
       followed through a sheet.
     - The sheets that the drive and sensor work changed (lo_drv, swing_ctl, duty_sensor, bias_dac,
       core and the top sheet bunsub) are drawn with wires in signal flow, inputs left, outputs right,
       supplies top and bottom, and labels only for ports and long runs.
     - the sheets as committed, read in xschem; make netlists builds each from them

LR-5 (CI time) is the next step's work and was not taken here. What was done for it on the way: the
start-up bench saves only the nodes that its figures need, the extracted core and lo_drv are simulated
with their fingers merged (`make pex`, bunsub/fingers.py: 197 lo_drv fingers into 14 devices and 90 core
fingers into 9), and .ci/run prints its wall time and CPU-minutes.

The lesser findings: the lo_drv_input_dip row gave way to the row gate_stress, which takes every MOSFET of
the start-up run at every corner, supply ramp included; doc/results.py refuses a clone with changes in its
work tree (tests/test_results.py); the flow's SDC times RST_N from the falling CLK edge, as the datasheet
has it rise; the datasheet says that conversion gain is referred to the RF pins' voltage, so that the
ideal pair gives 2/pi (-3.9 dB); the README keeps no CI-time history (the design notes do). The model is
still compared with the transistors at its own 50 % code, not at the calibrated code, as the design notes
say.

Review of the changed plan for the gate drive
---------------------------------------------

The plan for a duty that holds at every crossing (a current-limited last stage, swing_ctl, a peak
reference cell peak_ref, the DAC's range) was read before design work by a reader with no part in it,
who worked concrete cases through block runs and the kit's models. Its findings, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - GR-1, GR-2, GR-6
     - serious
     - Faults of peak_ref: its followers' error against the peak, the switch that sets RG, and its clock
       phases.
     - peak_ref was built, missed the peak by 12 to 63 mV over the corners in three recorded attempts
       (the trip moves about 0.25 % a millivolt), and was removed. The sensor keeps the k-referenced
       pair with the held swing (design notes, Trip referenced to the wave's peak, set aside).
     - `make drive-sensor-run`, its table in the design notes
   * - GR-3
     - serious
     - With the larger swing VB moves down, and the DAC's codes ran toward its ends at some corners and
       crossings.
     - The reference load and the DAC are centred so that the locked corners end at codes 7 to 15
       (calibration, core and lo_drv extracted); rows dac_range and dac_range_mismatch hold two codes to
       spare at each end, and the crossings are run by `make crossed`.
     - calibration at every corner and seed (rows dac_range, dac_range_mismatch, duty_step); make crossed
   * - GR-4
     - serious
     - R_on at the calibrated gate peak reached about 30 ohm at ss 85 C, over the 25 ohm asked for.
     - The held swing was raised to about 0.6 VDD, swing_ctl's NB feed widened to W 40 and lo_drv's
       switches to W 60 and W 26.65, so that the loop holds the swing at ss 85 C with the drawn wiring
       (it had railed at 0.98 V); row switch_on_resistance at 25 ohm. In the CI run of commit 7f1e545
       R_on is 9.4 to 24.8 ohm, at the row's edge at ss 85 C.
     - model at every corner (row switch_on_resistance); swing_loop (rows swing_level, swing_loop_*)
   * - GR-5
     - serious
     - The lo_drv pfet switches saw 1.999 V from gate to source at ss -40 C, from the inputs' dip of
       -0.29 V at the end of the supply ramp.
     - Row gate_stress takes the largest |Vgs|, |Vgd| or |Vgb| of every MOSFET of the start-up run at
       every corner, ramp included, and replaces the lo_drv_input_dip pending row. The duty sensor's SR
       latch, whose QB dipped to -0.10 V, has Q and QB held by small MIM capacitors. In the CI run of
       commit 7f1e545 the worst is 1.966 V (lo_drv's pfet at ff -40 C); at two crossings at 1.89 V it is
       2.02 V, listed in signoff/pending.
     - startup at every corner (row gate_stress)
   * - GR-7
     - minor
     - The review knob that scales the swing target moved a resistor found by position in the netlist.
     - swing_ctl's divider tap is labelled VREF on the sheet, and bunsub/variant.py moves the tap between
       named nets, failing on a missing net or a step that the top resistor cannot give.
     - tests/test_variant.py, including a move on the built swing_ctl netlist
   * - GR-8
     - serious
     - The drawn lo_drv extracted with one device a finger doubled the cost of a whole-circuit run.
     - `make pex` merges parallel fingers of the extraction (bunsub/fingers.py) and the benches simulate
       the merged netlists; .ci/run prints its CPU-minutes.
     - tests/test_fingers.py; .ci/run's printed CPU-minutes
   * - GR-9
     - moderate
     - At ss -40 C, VB and the reference gates settle with a time constant of about 17 ns after the
       code steps of bits 1 and 0, so the comparator reads them about 0.5 LSB short of settled.
     - Not changed. The calibration bench's duty rows judge the result at every corner and seed, and
       calibration prints VB at each strobe.
     - calibration at every corner and seed (rows duty, duty_mismatch)

Found after landing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - TR-1
     - moderate
     - Duty read from gds, without the switch's series resistance, read 1 to 2.5 % low; ff 85 C seeds end over 54 %.
     - Terminal conductance read; circuit unchanged after three attempts.
     - row duty_mismatch_ff_hot (listed); tests/test_measure.py
