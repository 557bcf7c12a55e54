.subckt stave_tdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 vddd vss
* fb input buffer, also the fixed offset placing zero on the 3/4 boundary
XM_fbin_n fb_in_b fb vss vss sg13_lv_nmos w=0.2u l=0.14u ng=1 $ light load on fb40, length trimmed at tt for the offset
XM_fbin_p fb_in_b fb vddd vddd sg13_lv_pmos w=0.4u l=0.14u ng=1 $ twice the nmos for equal edges
XM_fbout_n fb_in fb_in_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives the down side of the pfd
XM_fbout_p fb_in fb_in_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ twice the nmos
* pfd up side
XM_up_arm_p arm_up ref vddd vddd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ rearms while the clock is low
XM_up_arm_n arm_up reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ beats the rearm device in a cycle slip
XM_up_set_n1 up_b ref up_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fast set at the clock edge
XM_up_set_n2 up_stack arm_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series arm device
XM_up_clear_p up_b arm_up vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clears the state when disarmed
XM_up_out_n up up_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ drives the wide slow line head and the timeout
XM_up_out_p up up_b vddd vddd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ twice the nmos
XM_up_keep_n up_b up vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper, overpowered by set and clear
XM_up_keep_p up_b up vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper
* pfd down side
XM_down_arm_p arm_down fb_in vddd vddd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ rearms while the clock is low
XM_down_arm_n arm_down reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ beats the rearm device in a cycle slip
XM_down_set_n1 down_b fb_in down_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fast set at the clock edge
XM_down_set_n2 down_stack arm_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series arm device
XM_down_clear_p down_b arm_down vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clears the state when disarmed
XM_down_out_n down down_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feeds only the keeper
XM_down_out_p down down_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ twice the nmos
XM_down_keep_n down_b down vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper, overpowered by set and clear
XM_down_keep_p down_b down vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper
* reset after both are high, delayed by four long inverters
XM_both_n1 both up_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of the two state nodes
XM_both_n2 both down_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of the two state nodes
XM_both_p1 both_mid up_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pull up
XM_both_p2 both down_b both_mid vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pull up
XM_delay1_n delay1 both vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay1_p delay1 both vddd vddd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay2_p delay2 delay1 vddd vddd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay3_n delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay3_p delay3 delay2 vddd vddd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay4_n reset delay3 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ l 0.25u sets the reset delay
XM_delay4_p reset delay3 vddd vddd sg13_lv_pmos w=0.6u l=0.25u ng=1 $ l 0.25u sets the reset delay
* timeout starts the fast line when fb never comes
XM_timeout_n late_b up vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak pull down, about 2 ns into the capacitor
XM_timeout_p late_b up vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ fast release after reset
XC_timeout late_b vss cap_cmim w=4u l=4u $ 24 fF timing capacitor
XM_start_n1 fast0 down_b start_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, fb edge or timeout
XM_start_n2 start_stack late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand, fb edge or timeout
XM_start_p1 fast0 down_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the fast line head
XM_start_p2 fast0 late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ timeout path, speed uncritical
* slow line, ref side
* arbiter k reads stage k+1, one slow stage of fixed delay in the reference path
* the stages are wide because an arbiter input loads its tap more once its clock has come, and a small share keeps the step the same at every lag
XM_slow1a_n slow1_b up vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow1a_p slow1_b up vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow1b_n slow1 slow1_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow1b_p slow1 slow1_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow2a_n slow2_b slow1 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow2a_p slow2_b slow1 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow2b_n slow2 slow2_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow2b_p slow2 slow2_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow3a_n slow3_b slow2 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow3a_p slow3_b slow2 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow3b_n slow3 slow3_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow3b_p slow3 slow3_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow4a_n slow4_b slow3 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow4a_p slow4_b slow3 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow4b_n slow4 slow4_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow4b_p slow4 slow4_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow5a_n slow5_b slow4 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow5a_p slow5_b slow4 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow5b_n slow5 slow5_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow5b_p slow5 slow5_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow6a_n slow6_b slow5 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow6a_p slow6_b slow5 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow6b_n slow6 slow6_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow6b_p slow6 slow6_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow7a_n slow7_b slow6 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow7a_p slow7_b slow6 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow7b_n slow7 slow7_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow7b_p slow7 slow7_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow8a_n slow8_b slow7 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow8a_p slow8_b slow7 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow8b_n slow8 slow8_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow8b_p slow8 slow8_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ l 0.16u against the fast line gives the 10 ps step
XM_slow9a_n slow9_b slow8 vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ end stage, loads the last tap like every other
XM_slow9a_p slow9_b slow8 vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ end stage
XM_slow9b_n slow9 slow9_b vss vss sg13_lv_nmos w=0.7u l=0.16u ng=1 $ end stage
XM_slow9b_p slow9 slow9_b vddd vddd sg13_lv_pmos w=1.4u l=0.16u ng=1 $ end stage
* fast line, fb side
XM_fast1a_n fast1_b fast0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast1a_p fast1_b fast0 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast1b_n fast1 fast1_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast1b_p fast1 fast1_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast2a_n fast2_b fast1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast2a_p fast2_b fast1 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast2b_n fast2 fast2_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast2b_p fast2 fast2_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast3a_n fast3_b fast2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast3a_p fast3_b fast2 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast3b_n fast3 fast3_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast3b_p fast3 fast3_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast4a_n fast4_b fast3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast4a_p fast4_b fast3 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast4b_n fast4 fast4_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast4b_p fast4 fast4_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast5a_n fast5_b fast4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast5a_p fast5_b fast4 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast5b_n fast5 fast5_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast5b_p fast5 fast5_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast6a_n fast6_b fast5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast6a_p fast6_b fast5 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast6b_n fast6 fast6_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast6b_p fast6 fast6_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast7a_n fast7_b fast6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast7a_p fast7_b fast6 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast7b_n fast7 fast7_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide for a short stage delay
XM_fast7b_p fast7 fast7_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ wide for a short stage delay
XM_fast8a_n fast8_b fast7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ end load, so fast7 switches like every other tap
XM_fast8a_p fast8_b fast7 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ end load
* arbiter reference at three quarters of the supply
* a reference at half the supply leaves the reference side too weak to decide before a late data edge wins
XR_vref_top vddd vref vss rppd w=0.5u l=19u $ about 10 kohm, 30 uA through both
XR_vref_bottom vref vss vss rppd w=0.5u l=57u $ three times the upper one
XC_vref vref vss cap_cmim w=14u l=14u $ 290 fF holds vref against the arbiters' kickback
* arbiters, strongarm clocked by the fast line, slow tap against vref
XM_arb0_tail arb0_tail fast0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb0_in arb0_x slow1 arb0_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb0_ref arb0_xb vref arb0_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb0_cn arb0_late_b arb0_early_b arb0_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb0_cnb arb0_early_b arb0_late_b arb0_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb0_cp arb0_late_b arb0_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb0_cpb arb0_early_b arb0_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb0_pre arb0_late_b fast0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb0_preb arb0_early_b fast0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb0_equal arb0_x fast0 arb0_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb0_set q0 arb0_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb0_clr q0_b arb0_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb0_hn q0 q0_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb0_hp q0 q0_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb0_hnb q0_b q0 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb0_hpb q0_b q0 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb1_tail arb1_tail fast1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb1_in arb1_x slow2 arb1_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb1_ref arb1_xb vref arb1_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb1_cn arb1_late_b arb1_early_b arb1_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb1_cnb arb1_early_b arb1_late_b arb1_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb1_cp arb1_late_b arb1_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb1_cpb arb1_early_b arb1_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb1_pre arb1_late_b fast1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb1_preb arb1_early_b fast1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb1_equal arb1_x fast1 arb1_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb1_set q1 arb1_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb1_clr q1_b arb1_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb1_hn q1 q1_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb1_hp q1 q1_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb1_hnb q1_b q1 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb1_hpb q1_b q1 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb2_tail arb2_tail fast2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb2_in arb2_x slow3 arb2_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb2_ref arb2_xb vref arb2_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb2_cn arb2_late_b arb2_early_b arb2_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb2_cnb arb2_early_b arb2_late_b arb2_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb2_cp arb2_late_b arb2_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb2_cpb arb2_early_b arb2_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb2_pre arb2_late_b fast2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb2_preb arb2_early_b fast2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb2_equal arb2_x fast2 arb2_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb2_set q2 arb2_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb2_clr q2_b arb2_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb2_hn q2 q2_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb2_hp q2 q2_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb2_hnb q2_b q2 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb2_hpb q2_b q2 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb3_tail arb3_tail fast3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb3_in arb3_x slow4 arb3_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb3_ref arb3_xb vref arb3_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb3_cn arb3_late_b arb3_early_b arb3_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb3_cnb arb3_early_b arb3_late_b arb3_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb3_cp arb3_late_b arb3_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb3_cpb arb3_early_b arb3_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb3_pre arb3_late_b fast3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb3_preb arb3_early_b fast3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb3_equal arb3_x fast3 arb3_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb3_set q3 arb3_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb3_clr q3_b arb3_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb3_hn q3 q3_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb3_hp q3 q3_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb3_hnb q3_b q3 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb3_hpb q3_b q3 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb4_tail arb4_tail fast4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb4_in arb4_x slow5 arb4_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb4_ref arb4_xb vref arb4_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb4_cn arb4_late_b arb4_early_b arb4_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb4_cnb arb4_early_b arb4_late_b arb4_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb4_cp arb4_late_b arb4_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb4_cpb arb4_early_b arb4_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb4_pre arb4_late_b fast4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb4_preb arb4_early_b fast4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb4_equal arb4_x fast4 arb4_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb4_set q4 arb4_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb4_clr q4_b arb4_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb4_hn q4 q4_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb4_hp q4 q4_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb4_hnb q4_b q4 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb4_hpb q4_b q4 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb5_tail arb5_tail fast5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb5_in arb5_x slow6 arb5_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb5_ref arb5_xb vref arb5_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb5_cn arb5_late_b arb5_early_b arb5_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb5_cnb arb5_early_b arb5_late_b arb5_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb5_cp arb5_late_b arb5_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb5_cpb arb5_early_b arb5_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb5_pre arb5_late_b fast5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb5_preb arb5_early_b fast5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb5_equal arb5_x fast5 arb5_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb5_set q5 arb5_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb5_clr q5_b arb5_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb5_hn q5 q5_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb5_hp q5 q5_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb5_hnb q5_b q5 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb5_hpb q5_b q5 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb6_tail arb6_tail fast6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb6_in arb6_x slow7 arb6_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb6_ref arb6_xb vref arb6_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb6_cn arb6_late_b arb6_early_b arb6_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb6_cnb arb6_early_b arb6_late_b arb6_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb6_cp arb6_late_b arb6_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb6_cpb arb6_early_b arb6_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb6_pre arb6_late_b fast6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb6_preb arb6_early_b fast6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb6_equal arb6_x fast6 arb6_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb6_set q6 arb6_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb6_clr q6_b arb6_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb6_hn q6 q6_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb6_hp q6 q6_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb6_hnb q6_b q6 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb6_hpb q6_b q6 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
XM_arb7_tail arb7_tail fast7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tail, light load on the fast tap
XM_arb7_in arb7_x slow8 arb7_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ data input, same load on every slow tap
XM_arb7_ref arb7_xb vref arb7_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ reference input, matched to the data input
XM_arb7_cn arb7_late_b arb7_early_b arb7_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb7_cnb arb7_early_b arb7_late_b arb7_xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb7_cp arb7_late_b arb7_early_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb7_cpb arb7_early_b arb7_late_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
XM_arb7_pre arb7_late_b fast7 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb7_preb arb7_early_b fast7 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge
XM_arb7_equal arb7_x fast7 arb7_xb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ equalises the inner nodes between conversions, so no decision leaves a charge behind
XM_arb7_set q7 arb7_late_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the code bit, small because its gate load on the regeneration node depends on the held bit
XM_arb7_clr q7_b arb7_early_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the code bit, small for the same reason
XM_arb7_hn q7 q7_b vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the set device wins at every corner
XM_arb7_hp q7 q7_b vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, as weak as the nmos so it trips near mid-supply
XM_arb7_hnb q7_b q7 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 $ hold latch, weak so the clear device wins at every corner
XM_arb7_hpb q7_b q7 vddd vddd sg13_lv_pmos w=0.15u l=0.2u ng=1 $ hold latch, trips near mid-supply
.ends
