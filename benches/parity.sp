Ridge parity: forced latch patterns through the parity trees, 25 clocks on a bench island at code 0
* The 128-latch core on a bench island supply at code 0 (0.95 V), clocked at 2.5 MHz from CLK through
* the top's own clock path (two kit delay cells into the core's clock buffers), with the top's RND
* path (island-to-core shifter, sampling flip-flop on the inverted CLK, output buffer) and the
* observe path as the top loads it. This is ridge_top's wiring less its regulator, which the bench
* supply stands in for. Bench currents force every latch's state each cycle: two all-zero cycles,
* then a thermometer through the 16 inputs of bank 0's parity tree, then one latch of each of banks
* 1..7 (the core's eight bank parities). Each step changes one latch, so each step must flip PAR
* and RND. Printed:
*   parity_errors   cycles in which PAR (10 ns before the falling edge) or RND (50 ns after it) is
*                   not the parity of the forced pattern, or not a valid logic level
*   inputs_toggled  of the 16 + 8 inputs (bank 0's 16 latches, the 8 bank parities), those seen to
*                   flip both PAR and RND in the cycle that changed them (all 24 wanted)
* Forcing currents, expected parities and the checks: benches/inc/parity_*.inc, written by
* benches/gen/make_macro_inc.py (make benches).

* circuit files, leaf first
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice
.include circuit/ridge_core.spice
.include circuit/ridge_lshift.spice

* --- rails: the core rail from the corner, the island from a bench supply at code 0
vvdd vdd 0 {vdd}
vvisl visl 0 0.95

* --- clock: 2.5 MHz, 50% duty, CLK high = evaluate, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 200n 100p 100p 199.9n 400n)
rclk clk_s clk 50

* --- observe select, static: latch 0 (the observe path is kept as the top loads the core)
vsel sel_s 0 0
rsel sel_s sel 1k

* --- ridge_top's clock and output paths (same cells, same nets), without the regulator
xckinv ck_ff clk vdd 0 sg13g2_inv_1
xdly1 ck_d1 clk vdd 0 sg13g2_dlygate4sd3_1
xdly2 ck_isl ck_d1 vdd 0 sg13g2_dlygate4sd3_1
xcore ck_isl par obs_i sel sel sel sel sel sel sel visl 0 ridge_core
xlsr par d_rnd visl vdd 0 ridge_lshift
xlso obs_i d_obs visl vdd 0 ridge_lshift
xffr q_rnd qn_rnd ck_ff d_rnd vdd vdd 0 sg13g2_dfrbp_1
xffo q_obs qn_obs ck_ff d_obs vdd vdd 0 sg13g2_dfrbp_1
xbufr rnd q_rnd vdd 0 sg13g2_buf_2
xbufo obs q_obs vdd 0 sg13g2_buf_2
crnd rnd 0 10f                 ; estimated load: counter D pin and ~50 um of wire
cobs obs 0 10f                 ; estimated load: counter D pin and ~50 um of wire

* --- forced latch states, one pattern a cycle
.include benches/inc/parity_force.inc

.save v(par) v(rnd) v(visl) v(vdd)
.options klu
* --- integration pacing after each rising edge, and the run length (.tran)
.include benches/inc/parity_tran.inc
.control
* looser relative tolerance than the sign-off's 1e-4, as the whole macro: the figures are logic
* levels. Unpaced, 1e-3 stopped 2.3 ns after the rising edge at 3.0 us ("timestep too small"), and
* 1e-4 did not finish in 60 minutes (design notes); the pacing in parity_tran.inc mends the stop.
option reltol=1e-3
run
* expected parity of each cycle, PAR and RND against it, and the inputs seen to flip the output
.include benches/inc/parity_meas.inc
.endc
.end
