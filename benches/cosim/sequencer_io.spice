* CLOCK AND CONTROL SOURCES
* t_start1, t_start2 and t_vote come from the deck. Reset is asserted by a falling edge at 100 ns
* because the Verilog sees no event for a level that stands from t = 0, and released before the
* first clock edge.
.param t_reset=0.25u

Vclk clk_source 0 PULSE(0 {vlogic} 1u 2n 2n 498n 1u)
Rclk clk_source clk 1k

Vrst_n rst_n_source 0 PWL(0 {vlogic} 100n {vlogic} 102n 0 {t_reset} 0 {t_reset+2n} {vlogic})
Rrst_n rst_n_source rst_n 1k

Vstart start_source 0 PWL(0 {vlogic} 100n {vlogic} 102n 0
+ {t_start1} 0 {t_start1+2n} {vlogic} {t_start1+1u} {vlogic} {t_start1+1u+2n} 0
+ {t_start2} 0 {t_start2+2n} {vlogic} {t_start2+1u} {vlogic} {t_start2+1u+2n} 0)
Rstart start_source start 1k

Vtest test_source 0 PWL(0 {vlogic} 100n {vlogic} 102n 0
+ {t_start2-0.5u} 0 {t_start2-0.5u+2n} {vlogic})
Rtest test_source test 1k

* The vote pin falls at 100 ns like the other inputs and rises at t_vote, from the deck, and stays
* high. A deck whose reads are all ID or mask reads puts t_vote beyond its stop time.
Vvote vote_source 0 PWL(0 {vlogic} 100n {vlogic} 102n 0 {t_vote} 0 {t_vote+2n} {vlogic})
Rvote vote_source vote 1k

* INPUT BRIDGES
* A single threshold is used because a band between in_low and in_high passes X, and 0 to X
* to 1 counts as two rising edges in the Verilog.
.model dh_seq_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2}
Aseq_in [clk rst_n start test vote q7 q6 q5 q4 q3 q2 q1 q0]
+ [seq_clk_d seq_rst_n_d seq_start_d seq_test_d seq_vote_d
+ seq_q7_d seq_q6_d seq_q5_d seq_q4_d seq_q3_d seq_q2_d seq_q1_d seq_q0_d] dh_seq_adc

* SEQUENCER
* The first node of a bracket list is the highest bit of the wrapper's vector. The vvp path
* is relative to the folder where ngspice runs. ngspice lowercases the string, so an absolute
* path with capitals would not be found.
Aseq [seq_clk_d seq_rst_n_d seq_start_d seq_test_d seq_vote_d
+ seq_q7_d seq_q6_d seq_q5_d seq_q4_d seq_q3_d seq_q2_d seq_q1_d seq_q0_d]
+ [seq_trig7_d seq_trig6_d seq_trig5_d seq_trig4_d seq_trig3_d seq_trig2_d seq_trig1_d seq_trig0_d
+ seq_wl_en7_d seq_wl_en6_d seq_wl_en5_d seq_wl_en4_d seq_wl_en3_d seq_wl_en2_d seq_wl_en1_d seq_wl_en0_d
+ seq_skl_en_d seq_skr_en_d seq_blpre_n_d seq_sae_d seq_sdo_d seq_sdo_valid_d seq_busy_d seq_done_d] dh_seq_rtl
.model dh_seq_rtl d_cosim simulation="ivlng" sim_args=["build/cosim/dh_sequencer.vvp"]

* OUTPUT BRIDGES
* An unknown output shows as vlogic/2.
.model dh_seq_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=0.2n t_fall=0.2n
Aseq_out [seq_trig7_d seq_trig6_d seq_trig5_d seq_trig4_d seq_trig3_d seq_trig2_d seq_trig1_d seq_trig0_d
+ seq_wl_en7_d seq_wl_en6_d seq_wl_en5_d seq_wl_en4_d seq_wl_en3_d seq_wl_en2_d seq_wl_en1_d seq_wl_en0_d
+ seq_skl_en_d seq_skr_en_d seq_blpre_n_d seq_sae_d seq_sdo_d seq_sdo_valid_d seq_busy_d seq_done_d]
+ [seq_trig7_b seq_trig6_b seq_trig5_b seq_trig4_b seq_trig3_b seq_trig2_b seq_trig1_b seq_trig0_b
+ seq_wl_en7_b seq_wl_en6_b seq_wl_en5_b seq_wl_en4_b seq_wl_en3_b seq_wl_en2_b seq_wl_en1_b seq_wl_en0_b
+ seq_skl_en_b seq_skr_en_b seq_blpre_n_b seq_sae_b seq_sdo_b seq_sdo_valid_b seq_busy_b seq_done_b] dh_seq_dac

* OUTPUT DRIVERS
Xseq_drv_trig0 seq_trig0_b 0 0 vlogic vlogic trig0 sky130_fd_sc_hd__buf_2
Xseq_drv_trig1 seq_trig1_b 0 0 vlogic vlogic trig1 sky130_fd_sc_hd__buf_2
Xseq_drv_trig2 seq_trig2_b 0 0 vlogic vlogic trig2 sky130_fd_sc_hd__buf_2
Xseq_drv_trig3 seq_trig3_b 0 0 vlogic vlogic trig3 sky130_fd_sc_hd__buf_2
Xseq_drv_trig4 seq_trig4_b 0 0 vlogic vlogic trig4 sky130_fd_sc_hd__buf_2
Xseq_drv_trig5 seq_trig5_b 0 0 vlogic vlogic trig5 sky130_fd_sc_hd__buf_2
Xseq_drv_trig6 seq_trig6_b 0 0 vlogic vlogic trig6 sky130_fd_sc_hd__buf_2
Xseq_drv_trig7 seq_trig7_b 0 0 vlogic vlogic trig7 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en0 seq_wl_en0_b 0 0 vlogic vlogic wl_en0 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en1 seq_wl_en1_b 0 0 vlogic vlogic wl_en1 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en2 seq_wl_en2_b 0 0 vlogic vlogic wl_en2 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en3 seq_wl_en3_b 0 0 vlogic vlogic wl_en3 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en4 seq_wl_en4_b 0 0 vlogic vlogic wl_en4 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en5 seq_wl_en5_b 0 0 vlogic vlogic wl_en5 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en6 seq_wl_en6_b 0 0 vlogic vlogic wl_en6 sky130_fd_sc_hd__buf_2
Xseq_drv_wl_en7 seq_wl_en7_b 0 0 vlogic vlogic wl_en7 sky130_fd_sc_hd__buf_2
Xseq_drv_skl_en seq_skl_en_b 0 0 vlogic vlogic skl_en sky130_fd_sc_hd__buf_2
Xseq_drv_skr_en seq_skr_en_b 0 0 vlogic vlogic skr_en sky130_fd_sc_hd__buf_2
Xseq_drv_blpre_n seq_blpre_n_b 0 0 vlogic vlogic blpre_n sky130_fd_sc_hd__buf_2
Xseq_drv_sae seq_sae_b 0 0 vlogic vlogic sae sky130_fd_sc_hd__buf_2
Xseq_drv_sdo seq_sdo_b 0 0 vlogic vlogic sdo sky130_fd_sc_hd__buf_2
Xseq_drv_sdo_valid seq_sdo_valid_b 0 0 vlogic vlogic sdo_valid sky130_fd_sc_hd__buf_2
Xseq_drv_busy seq_busy_b 0 0 vlogic vlogic busy sky130_fd_sc_hd__buf_2
Xseq_drv_done seq_done_b 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_2

* Q LOADS
Xseq_load_q0 0 q0 0 0 vlogic vlogic seq_load_q0 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q1 0 q1 0 0 vlogic vlogic seq_load_q1 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q2 0 q2 0 0 vlogic vlogic seq_load_q2 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q3 0 q3 0 0 vlogic vlogic seq_load_q3 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q4 0 q4 0 0 vlogic vlogic seq_load_q4 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q5 0 q5 0 0 vlogic vlogic seq_load_q5 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q6 0 q6 0 0 vlogic vlogic seq_load_q6 sky130_fd_sc_hd__dfxtp_1
Xseq_load_q7 0 q7 0 0 vlogic vlogic seq_load_q7 sky130_fd_sc_hd__dfxtp_1
