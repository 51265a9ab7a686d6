* LO, clock, reset and the calibration logic of every whole-circuit bench

* LO: antiphase sines through 50 ohm a side, lo_amp EMF (0.6325 V is 0 dBm available)
vlop slop 0 sin(0 {lo_amp} {flo} 0 0 0)
vlon slon 0 sin(0 {lo_amp} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

* clock and reset through 50 ohm with 1 ns edges, reset released at a falling edge
vclk sclk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk sclk clk 50
vrst srst 0 pwl(0 0 {rst_rise} 0 {rst_rise+1n} {vdd})
rrst srst rst_n 50

* sar_cal in Icarus, bridged with 100 ps edges
* The input bridge has no undefined band: a clock passing through X would give
* the RTL two rising edges per period.
aadc [clk rst_n duty_hi] [clk_d rst_n_d duty_hi_d] adc_logic
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asar [clk_d rst_n_d duty_hi_d] [code4_d code3_d code2_d code1_d code0_d cmp_en_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
adac [code4_d code3_d code2_d code1_d code0_d cmp_en_d done_d] [d4 d3 d2 d1 d0 cmp_en done] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
