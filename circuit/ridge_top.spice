* ridge_top: the Ridge macro. Island regulator, 128-latch core on the island, two shifters,
* two sampling flip-flops and output buffers on the core rail.
* Ports: VDDA VDD VSS CLK VREF IBIAS TRIM0 TRIM1 TRIM2 SEL0..SEL6 RND OBS
* Timing (Ridge architecture, Design decisions: Sampling, F7): RND and OBS are registered at the
* falling CLK edge. The flip-flops take CLK through one inverter; the island clock tree takes CLK
* through a delay cell first, so the latch reset that follows the same edge reaches D only after the
* flip-flops have closed (hold). Core-rail logic is kit standard cells; island logic is transistors
* inside ridge_core and ridge_lshift.
.subckt ridge_top VDDA VDD VSS CLK VREF IBIAS TRIM0 TRIM1 TRIM2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ RND OBS
* --- island supply (VISL internal, 0.95-1.20 V by TRIM)
xreg VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 visl ridge_regulator
* --- clocks (core rail)
* sampling clock: one inverter, so the rising-edge flip-flops capture at the falling CLK edge
xckinv ck_ff CLK VDD VSS sg13g2_inv_1
* island clock: two kit 4-stage delay cells in series (inner stages 0.5 um long), aimed at >= 1 ns at
* the fastest crossing, so that the reset of the latches reaches D only after the flip-flops' hold
* window (F7); the hold bench measures the margin from the flip-flops' clock pin to D
xdly1 ck_d1 CLK VDD VSS sg13g2_dlygate4sd3_1
xdly2 ck_isl ck_d1 VDD VSS sg13g2_dlygate4sd3_1
* --- latch core on the island
xcore ck_isl par obs_i SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 visl VSS ridge_core
* --- island -> core shifters, each loaded by one flip-flop D pin
xlsr par d_rnd visl VDD VSS ridge_lshift
xlso obs_i d_obs visl VDD VSS ridge_lshift
* --- sampling flip-flops, reset held inactive (RESET_B at VDD)
xffr q_rnd qn_rnd ck_ff d_rnd VDD VDD VSS sg13g2_dfrbp_1
xffo q_obs qn_obs ck_ff d_obs VDD VDD VSS sg13g2_dfrbp_1
* --- output buffers: drive the counter and the pin wire off the flip-flops' Q
xbufr RND q_rnd VDD VSS sg13g2_buf_2
xbufo OBS q_obs VDD VSS sg13g2_buf_2
.ends ridge_top
