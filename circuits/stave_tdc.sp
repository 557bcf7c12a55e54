.subckt stave_tdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 vddd vss
* ref and fb pass through the same structure from pin to line head, so the lock point is zero
* by symmetry at every corner
* ref input buffer
XM_ref_input1_n ref_input_b ref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ strong, so a slow rising edge switches it early and moves the lock point half as much
XM_ref_input1_p ref_input_b ref vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ release only, small to keep the pin's load light
XM_ref_input2_n ref_input ref_input_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ release only
XM_ref_input2_p ref_input ref_input_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the pfd input
* fb input buffer
XM_fb_input1_n fb_input_b fb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ strong, so a slow rising edge switches it early and moves the lock point half as much
XM_fb_input1_p fb_input_b fb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ release only, small to keep the pin's load light
XM_fb_input2_n fb_input fb_input_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ release only
XM_fb_input2_p fb_input fb_input_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the pfd input
* pfd up side
XM_up_arm_p arm_up ref_input vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ rearms while the input is low
XM_up_arm_n arm_up reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ beats the rearm device in a cycle slip
XM_up_set_n1 up_b ref_input up_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fast set at the input edge
XM_up_set_n2 up_stack arm_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series arm device
XM_up_clear_p up_b arm_up vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clears the state while disarmed
XM_up_out_n up up_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the head driver, the keeper and the reset gate
XM_up_out_p up up_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos
XM_up_keep_n up_b up vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak keeper, overpowered by set and clear
XM_up_keep_p up_b up vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak keeper
XM_ref_drive_n ref_drive up vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ turns the wide head pmos on fast, so the head's edge is like a tap's
XM_ref_drive_p ref_drive up vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, also ends the reset through the delay stack
* pfd down side
XM_down_arm_p arm_down fb_input vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ rearms while the input is low
XM_down_arm_n arm_down reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ beats the rearm device in a cycle slip
XM_down_set_n1 down_b fb_input down_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fast set at the input edge
XM_down_set_n2 down_stack arm_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series arm device
XM_down_clear_p down_b arm_down vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clears the state while disarmed
XM_down_out_n down down_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the head driver, the keeper and the reset gate
XM_down_out_p down down_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos
XM_down_keep_n down_b down vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak keeper, overpowered by set and clear
XM_down_keep_p down_b down vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak keeper
XM_fb_drive_n fb_drive down vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ turns the wide head pmos on fast, so the head's edge is like a tap's
XM_fb_drive_p fb_drive down vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, also ends the reset through the delay stack
* reset once both states are set. It ends only once both head drives have risen again, because
* an input already low rearms its side at once, and a state whose keeper input had not yet
* fallen would set itself again.
XM_both_n1 both_b up both_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on up
XM_both_n2 both_stack down vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on down
XM_both_p1 both_b up vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
XM_both_p2 both_b down vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
XM_delay_p reset both_b vddd vddd sg13_lv_pmos w=0.3u l=1.2u ng=1 $ l 1.2u sets the reset delay, over 300 ps at fast
XM_delay_n1 reset ref_drive delay_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on ref_drive
XM_delay_n2 delay_stack fb_drive vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on fb_drive
* line heads
* the fb head's timeout branch starts the fb lines when the ref slow line has ended and fb has not
* come. It is gated by ref_drive so that it lets go with the reset. The ref head holds the same
* branch tied off, so that both heads and both drives carry the same load.
XM_ref_head_p ref_head ref_drive vddd vddd sg13_lv_pmos w=18u l=0.13u ng=4 $ drives two line inputs and an arbiter, edge like a tap's
XM_ref_head_pt ref_head_rise vddd vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ timeout branch, speed uncritical
XM_ref_head_po ref_head fb_drive ref_head_rise vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ timeout branch, small so it adds little load
XM_ref_head_n ref_head ref_drive ref_head_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 $ release only, twice a line's for the head's two lines
XM_ref_head_nt ref_head_stack vddd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ release only
XM_ref_head_no ref_head_stack fb_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ release only
XM_fb_head_p fb_head fb_drive vddd vddd sg13_lv_pmos w=18u l=0.13u ng=4 $ drives two line inputs and an arbiter, edge like a tap's
XM_fb_head_pt fb_head_rise slow_right_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ timeout branch, speed uncritical
XM_fb_head_po fb_head ref_drive fb_head_rise vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ timeout branch, small so it adds little load
XM_fb_head_n fb_head fb_drive fb_head_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 $ release only, twice a line's for the head's two lines
XM_fb_head_nt fb_head_stack slow_right_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ release only
XM_fb_head_no fb_head_stack ref_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ release only
* lines
* a slow stage differs from a fast one only by the gate load on its middle node, so every tap's edge
* is alike. Only the rising conversion edge is timed, so its devices are wide and the release
* devices small.
* ref slow line, columns 4 to 7
XM_slow4a_n slow4_b ref_head vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow4a_p slow4_b ref_head vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow4b_n slow4 slow4_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow4b_p slow4 slow4_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow4_load vss slow4_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow5a_n slow5_b slow4 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow5a_p slow5_b slow4 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow5b_n slow5 slow5_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow5b_p slow5 slow5_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow5_load vss slow5_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow6a_n slow6_b slow5 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow6a_p slow6_b slow5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow6b_n slow6 slow6_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow6b_p slow6 slow6_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow6_load vss slow6_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow7a_n slow7_b slow6 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow7a_p slow7_b slow6 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow7b_n slow7 slow7_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow7b_p slow7 slow7_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow7_load vss slow7_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow_right_n slow_right_b slow7 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ end load, so the last tap switches like every other
XM_slow_right_p slow_right_b slow7 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ end load
* fb fast line, columns 4 to 7
XM_fast4a_n fast4_b fb_head vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast4a_p fast4_b fb_head vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast4b_n fast4 fast4_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast4b_p fast4 fast4_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast5a_n fast5_b fast4 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast5a_p fast5_b fast4 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast5b_n fast5 fast5_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast5b_p fast5 fast5_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast6a_n fast6_b fast5 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast6a_p fast6_b fast5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast6b_n fast6 fast6_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast6b_p fast6 fast6_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast7a_n fast7_b fast6 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast7a_p fast7_b fast6 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast7b_n fast7 fast7_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast7b_p fast7 fast7_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast_right_n fast_right_b fast7 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ end load, so the last tap switches like every other
XM_fast_right_p fast_right_b fast7 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ end load
* ref fast line, columns 2 to 0
XM_fast2a_n fast2_b ref_head vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast2a_p fast2_b ref_head vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast2b_n fast2 fast2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast2b_p fast2 fast2_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast1a_n fast1_b fast2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast1a_p fast1_b fast2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast1b_n fast1 fast1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast1b_p fast1 fast1_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast0a_n fast0_b fast1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_fast0a_p fast0_b fast1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast0b_n fast0 fast0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_fast0b_p fast0 fast0_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_fast_left_n fast_left_b fast0 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ end load, so the last tap switches like every other
XM_fast_left_p fast_left_b fast0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ end load
* fb slow line, columns 2 to 0
XM_slow2a_n slow2_b fb_head vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow2a_p slow2_b fb_head vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow2b_n slow2 slow2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow2b_p slow2 slow2_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow2_load vss slow2_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow1a_n slow1_b slow2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow1a_p slow1_b slow2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow1b_n slow1 slow1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow1b_p slow1 slow1_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow1_load vss slow1_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow0a_n slow0_b slow1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ conversion edge, wide for matching
XM_slow0a_p slow0_b slow1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow0b_n slow0 slow0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ release only, wide enough to clear the line within 2 ns at slow
XM_slow0b_p slow0 slow0_b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=4 $ conversion edge, drives the next stage and an arbiter
XM_slow0_load vss slow0_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ gate load that sets the step, 10 ps at tt
XM_slow_left_n slow_left_b slow0 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ end load, so the last tap switches like every other
XM_slow_left_p slow_left_b slow0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ end load
* arbiters, each a mutex between its ref tap and its fb tap, and a hold latch
* a grant is released only once both taps are low, because a tap falling first would hand
* the grant to the other side and the hold latch would take it
* the hold latch is a cross-coupled nmos pair with no pmos, which keeps the loop deck within its
* 430 MOS: the high side of the code bit is held by its node's charge until the next conversion
XM_arb0_in arb0_stack fast0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb0_cn arb0_x arb0_xb arb0_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb0_cp arb0_x arb0_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb0_release1 arb0_release slow0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb0_release2 arb0_x fast0 arb0_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb0_inb arb0_stackb slow0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb0_cnb arb0_xb arb0_x arb0_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb0_cpb arb0_xb arb0_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb0_releaseb1 arb0_releaseb fast0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb0_releaseb2 arb0_xb slow0 arb0_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb0_set q0 arb0_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb0_clr q0_b arb0_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb0_hn q0 q0_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb0_hnb q0_b q0 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb1_in arb1_stack fast1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb1_cn arb1_x arb1_xb arb1_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb1_cp arb1_x arb1_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb1_release1 arb1_release slow1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb1_release2 arb1_x fast1 arb1_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb1_inb arb1_stackb slow1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb1_cnb arb1_xb arb1_x arb1_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb1_cpb arb1_xb arb1_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb1_releaseb1 arb1_releaseb fast1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb1_releaseb2 arb1_xb slow1 arb1_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb1_set q1 arb1_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb1_clr q1_b arb1_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb1_hn q1 q1_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb1_hnb q1_b q1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb2_in arb2_stack fast2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb2_cn arb2_x arb2_xb arb2_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb2_cp arb2_x arb2_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb2_release1 arb2_release slow2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb2_release2 arb2_x fast2 arb2_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb2_inb arb2_stackb slow2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb2_cnb arb2_xb arb2_x arb2_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb2_cpb arb2_xb arb2_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb2_releaseb1 arb2_releaseb fast2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb2_releaseb2 arb2_xb slow2 arb2_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb2_set q2 arb2_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb2_clr q2_b arb2_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb2_hn q2 q2_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb2_hnb q2_b q2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb3_in arb3_stack ref_head vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb3_cn arb3_x arb3_xb arb3_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb3_cp arb3_x arb3_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb3_release1 arb3_release fb_head vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb3_release2 arb3_x ref_head arb3_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb3_inb arb3_stackb fb_head vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb3_cnb arb3_xb arb3_x arb3_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb3_cpb arb3_xb arb3_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb3_releaseb1 arb3_releaseb ref_head vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb3_releaseb2 arb3_xb fb_head arb3_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb3_set q3 arb3_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb3_clr q3_b arb3_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb3_hn q3 q3_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb3_hnb q3_b q3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb4_in arb4_stack slow4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb4_cn arb4_x arb4_xb arb4_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb4_cp arb4_x arb4_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb4_release1 arb4_release fast4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb4_release2 arb4_x slow4 arb4_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb4_inb arb4_stackb fast4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb4_cnb arb4_xb arb4_x arb4_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb4_cpb arb4_xb arb4_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb4_releaseb1 arb4_releaseb slow4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb4_releaseb2 arb4_xb fast4 arb4_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb4_set q4 arb4_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb4_clr q4_b arb4_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb4_hn q4 q4_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb4_hnb q4_b q4 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb5_in arb5_stack slow5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb5_cn arb5_x arb5_xb arb5_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb5_cp arb5_x arb5_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb5_release1 arb5_release fast5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb5_release2 arb5_x slow5 arb5_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb5_inb arb5_stackb fast5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb5_cnb arb5_xb arb5_x arb5_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb5_cpb arb5_xb arb5_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb5_releaseb1 arb5_releaseb slow5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb5_releaseb2 arb5_xb fast5 arb5_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb5_set q5 arb5_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb5_clr q5_b arb5_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb5_hn q5 q5_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb5_hnb q5_b q5 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb6_in arb6_stack slow6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb6_cn arb6_x arb6_xb arb6_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb6_cp arb6_x arb6_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb6_release1 arb6_release fast6 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb6_release2 arb6_x slow6 arb6_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb6_inb arb6_stackb fast6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb6_cnb arb6_xb arb6_x arb6_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb6_cpb arb6_xb arb6_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb6_releaseb1 arb6_releaseb slow6 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb6_releaseb2 arb6_xb fast6 arb6_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb6_set q6 arb6_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb6_clr q6_b arb6_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb6_hn q6 q6_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb6_hnb q6_b q6 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
XM_arb7_in arb7_stack slow7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ ref tap at the foot, so a decision hardly loads the tap, wide for matching
XM_arb7_cn arb7_x arb7_xb arb7_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, wide for matching
XM_arb7_cp arb7_x arb7_xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb7_release1 arb7_release fast7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb7_release2 arb7_x slow7 arb7_release vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb7_inb arb7_stackb fast7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fb tap at the foot, as the ref tap
XM_arb7_cnb arb7_xb arb7_x arb7_stackb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ cross-coupled, as its pair
XM_arb7_cpb arb7_xb arb7_x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds the losing side high
XM_arb7_releaseb1 arb7_releaseb slow7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low, wide enough to rearm within 3 ns at slow
XM_arb7_releaseb2 arb7_xb fast7 arb7_releaseb vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ release once both taps are low
XM_arb7_set q7 arb7_x vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sets the code bit, small so the held bit hardly loads the decision
XM_arb7_clr q7_b arb7_xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the code bit, as the set device
XM_arb7_hn q7 q7_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the set device wins at every corner
XM_arb7_hnb q7_b q7 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ hold, long so the clear device wins at every corner
.ends
