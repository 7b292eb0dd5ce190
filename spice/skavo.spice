* Skavo macro: analog core with the sequencer, which runs in Icarus through d_cosim.
* The deck defines the model skavo_seq (d_cosim, ivlng) with the path of the compiled sequencer.

* One threshold: between two, the bridge passes an unknown state, and Verilog takes both 0 to x and
* x to 1 as rising edges, so every flip-flop would be clocked twice on each clock edge.
.model skavo_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model skavo_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1e-15

.subckt skavo vdd vss inp inn vcm iref outp outn clk_ref rst_n pd trigger ready valid
+ cell4 cell3 cell2 cell1 cell0

* logic inputs
abridge_in [clk_ref rst_n pd trigger] [dclk drst_n dpd dtrigger] skavo_in

* sequencer
asequencer [dclk drst_n dpd dtrigger] [dpark drun dhold dready damp_reset dvalid
+ dcell4 dcell3 dcell2 dcell1 dcell0
+ dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 dsel16 dsel17 dsel18 dsel19 dsel20 dsel21 dsel22 dsel23 dsel24 dsel25 dsel26 dsel27 dsel28 dsel29 dsel30 dsel31 dsel32] skavo_seq

* Every bridged output passes a kit buffer at transistor level before it reaches the core or a pin.
abridge_out [dpark drun dhold dready damp_reset dvalid dcell4 dcell3 dcell2 dcell1 dcell0
+ dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 dsel16 dsel17 dsel18 dsel19 dsel20 dsel21 dsel22 dsel23 dsel24 dsel25 dsel26 dsel27 dsel28 dsel29 dsel30 dsel31 dsel32]
+ [bpark brun bhold bready bamp_reset bvalid bcell4 bcell3 bcell2 bcell1 bcell0
+ bsel1 bsel2 bsel3 bsel4 bsel5 bsel6 bsel7 bsel8 bsel9 bsel10 bsel11 bsel12 bsel13 bsel14 bsel15 bsel16 bsel17 bsel18 bsel19 bsel20 bsel21 bsel22 bsel23 bsel24 bsel25 bsel26 bsel27 bsel28 bsel29 bsel30 bsel31 bsel32] skavo_out
xbuf_park bpark vss vss vdd vdd park_int sky130_fd_sc_hd__buf_2
xbuf_run brun vss vss vdd vdd run_int sky130_fd_sc_hd__buf_2
xbuf_hold bhold vss vss vdd vdd hold_int sky130_fd_sc_hd__buf_2
xbuf_ready bready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xbuf_amp_reset bamp_reset vss vss vdd vdd amp_reset_int sky130_fd_sc_hd__buf_2
xbuf_valid bvalid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xbuf_cell4 bcell4 vss vss vdd vdd cell4 sky130_fd_sc_hd__buf_2
xbuf_cell3 bcell3 vss vss vdd vdd cell3 sky130_fd_sc_hd__buf_2
xbuf_cell2 bcell2 vss vss vdd vdd cell2 sky130_fd_sc_hd__buf_2
xbuf_cell1 bcell1 vss vss vdd vdd cell1 sky130_fd_sc_hd__buf_2
xbuf_cell0 bcell0 vss vss vdd vdd cell0 sky130_fd_sc_hd__buf_2
xbuf_sel1 bsel1 vss vss vdd vdd sel1_int sky130_fd_sc_hd__buf_2
xbuf_sel2 bsel2 vss vss vdd vdd sel2_int sky130_fd_sc_hd__buf_2
xbuf_sel3 bsel3 vss vss vdd vdd sel3_int sky130_fd_sc_hd__buf_2
xbuf_sel4 bsel4 vss vss vdd vdd sel4_int sky130_fd_sc_hd__buf_2
xbuf_sel5 bsel5 vss vss vdd vdd sel5_int sky130_fd_sc_hd__buf_2
xbuf_sel6 bsel6 vss vss vdd vdd sel6_int sky130_fd_sc_hd__buf_2
xbuf_sel7 bsel7 vss vss vdd vdd sel7_int sky130_fd_sc_hd__buf_2
xbuf_sel8 bsel8 vss vss vdd vdd sel8_int sky130_fd_sc_hd__buf_2
xbuf_sel9 bsel9 vss vss vdd vdd sel9_int sky130_fd_sc_hd__buf_2
xbuf_sel10 bsel10 vss vss vdd vdd sel10_int sky130_fd_sc_hd__buf_2
xbuf_sel11 bsel11 vss vss vdd vdd sel11_int sky130_fd_sc_hd__buf_2
xbuf_sel12 bsel12 vss vss vdd vdd sel12_int sky130_fd_sc_hd__buf_2
xbuf_sel13 bsel13 vss vss vdd vdd sel13_int sky130_fd_sc_hd__buf_2
xbuf_sel14 bsel14 vss vss vdd vdd sel14_int sky130_fd_sc_hd__buf_2
xbuf_sel15 bsel15 vss vss vdd vdd sel15_int sky130_fd_sc_hd__buf_2
xbuf_sel16 bsel16 vss vss vdd vdd sel16_int sky130_fd_sc_hd__buf_2
xbuf_sel17 bsel17 vss vss vdd vdd sel17_int sky130_fd_sc_hd__buf_2
xbuf_sel18 bsel18 vss vss vdd vdd sel18_int sky130_fd_sc_hd__buf_2
xbuf_sel19 bsel19 vss vss vdd vdd sel19_int sky130_fd_sc_hd__buf_2
xbuf_sel20 bsel20 vss vss vdd vdd sel20_int sky130_fd_sc_hd__buf_2
xbuf_sel21 bsel21 vss vss vdd vdd sel21_int sky130_fd_sc_hd__buf_2
xbuf_sel22 bsel22 vss vss vdd vdd sel22_int sky130_fd_sc_hd__buf_2
xbuf_sel23 bsel23 vss vss vdd vdd sel23_int sky130_fd_sc_hd__buf_2
xbuf_sel24 bsel24 vss vss vdd vdd sel24_int sky130_fd_sc_hd__buf_2
xbuf_sel25 bsel25 vss vss vdd vdd sel25_int sky130_fd_sc_hd__buf_2
xbuf_sel26 bsel26 vss vss vdd vdd sel26_int sky130_fd_sc_hd__buf_2
xbuf_sel27 bsel27 vss vss vdd vdd sel27_int sky130_fd_sc_hd__buf_2
xbuf_sel28 bsel28 vss vss vdd vdd sel28_int sky130_fd_sc_hd__buf_2
xbuf_sel29 bsel29 vss vss vdd vdd sel29_int sky130_fd_sc_hd__buf_2
xbuf_sel30 bsel30 vss vss vdd vdd sel30_int sky130_fd_sc_hd__buf_2
xbuf_sel31 bsel31 vss vss vdd vdd sel31_int sky130_fd_sc_hd__buf_2
xbuf_sel32 bsel32 vss vss vdd vdd sel32_int sky130_fd_sc_hd__buf_2

xcore inp inn vcm iref outp outn clk_ref park_int run_int hold_int amp_reset_int
+ sel1_int sel2_int sel3_int sel4_int sel5_int sel6_int sel7_int sel8_int sel9_int sel10_int sel11_int sel12_int sel13_int sel14_int sel15_int sel16_int sel17_int sel18_int sel19_int sel20_int sel21_int sel22_int sel23_int sel24_int sel25_int sel26_int sel27_int sel28_int sel29_int sel30_int sel31_int sel32_int
+ vdd vss skavo_core
.ends
