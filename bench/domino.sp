Domino buffer hold and evaluation at 5 MHz

* Models and cells are given here for runs outside signoff, which drops them
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/cells/drape_domino_buf.spice

* Noise on a low input, a 20 ns pulse with 1 ns edges late in the evaluate phase
.param vnoise=0.5

* Supply and a 5 MHz CLK with 0.1 ns edges, evaluating from 100 ns to 200 ns and from 300 ns to 400 ns
Vvdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 100n 0.1n 0.1n 99.9n 200n)

* Hold: A low through the first evaluate phase but for the noise pulse
Vnoise a_hold 0 PWL(0 0 169n 0 170n {vnoise} 189n {vnoise} 190n 0)
Xhold a_hold clk y_hold vdd 0 drape_domino_buf
Cy_hold y_hold 0 5f

* Evaluate: A high throughout
Xeval vdd clk y_eval vdd 0 drape_domino_buf
Cy_eval y_eval 0 5f

* Adiabatic input: one 20 MHz sinusoid bump in the first evaluate phase, low in the second
Bpulse a_pulse 0 V={vdd} * (time > 110n && time < 160n ? (1 - cos(2 * pi * 20e6 * (time - 110n))) / 2 : 0)
Xpulse a_pulse clk y_pulse vdd 0 drape_domino_buf
Cy_pulse y_pulse 0 5f

.tran 0.05n 400n 0 0.2n

.control
set num_threads=1
run

meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply

* Held output and dynamic node through the first evaluate phase, in percent of VDD
meas tran hold_y_max max v(y_hold) from=100.2n to=200n
meas tran hold_x_min min v(xhold.x) from=100.2n to=200n
let hold_y_pct = 100 * hold_y_max / supply
let hold_x_pct = 100 * hold_x_min / supply

* Delays from the CLK edge at half swing to the output at 90 % and at 10 %
meas tran clk_rise when v(clk)=$&half rise=1
meas tran eval_high when v(y_eval)=$&high rise=1
meas tran clk_fall when v(clk)=$&half fall=1
meas tran reset_low when v(y_eval)=$&low fall=1
let eval_delay_ns = (eval_high - clk_rise) * 1e9
let reset_delay_ns = (reset_low - clk_fall) * 1e9

* Adiabatic input: Y high from 150 ns to the CLK fall, and low through the second evaluate phase
meas tran pulse_y_min min v(y_pulse) from=150n to=200n
meas tran again_y_max max v(y_pulse) from=300.2n to=400n
let pulse_y_pct = 100 * pulse_y_min / supply
let again_y_pct = 100 * again_y_max / supply

echo hold_y_pct = $&hold_y_pct
echo hold_x_pct = $&hold_x_pct
echo eval_delay_ns = $&eval_delay_ns
echo reset_delay_ns = $&reset_delay_ns
echo pulse_y_pct = $&pulse_y_pct
echo again_y_pct = $&again_y_pct
.endc

.end
