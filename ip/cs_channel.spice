* cs_channel

.include cs_core.spice

.subckt cs_channel inp inn vref clk rst_n sample coef code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 valid busy slot2 slot1 slot0 overrun vdd vss

* analog core
XCORE inp inn vref clk sel_pos sel_neg trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7 grp_off6
+ grp_off5 grp_off4 grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3
+ dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst top_short
+ cmp_clk rail_clk rail_rst cmpp cmpn vdd vss cs_core

* control logic through Icarus
AIN [clk rst_n sample coef cmpp] [clk_d rst_n_d sample_d coef_d cmp_d] cs_logic_in
ACTRL [clk_d rst_n_d sample_d coef_d cmp_d] [sel_pos_d sel_neg_d trk7_d trk6_d trk5_d trk4_d
+ trk3_d trk2_d trk1_d trk0_d grp_off7_d grp_off6_d grp_off5_d grp_off4_d grp_off3_d grp_off2_d
+ grp_off1_d grp_off0_d dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d
+ dacp0_d rail_rst_d dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d
+ dacn0_d top_rst_d top_short_d cmp_clk_d rail_clk_d code9_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d valid_d busy_d slot2_d slot1_d slot0_d overrun_d]
+ cs_ctrl_model
AOUT [sel_pos_d sel_neg_d trk7_d trk6_d trk5_d trk4_d trk3_d trk2_d trk1_d trk0_d grp_off7_d
+ grp_off6_d grp_off5_d grp_off4_d grp_off3_d grp_off2_d grp_off1_d grp_off0_d dacp9_d dacp8_d
+ dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d rail_rst_d dacn9_d dacn8_d
+ dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d top_rst_d top_short_d cmp_clk_d
+ rail_clk_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d busy_d slot2_d slot1_d slot0_d overrun_d] [sel_pos sel_neg trk7 trk6 trk5 trk4 trk3 trk2
+ trk1 trk0 grp_off7 grp_off6 grp_off5 grp_off4 grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 rail_rst dacn9 dacn8 dacn7 dacn6 dacn5 dacn4
+ dacn3 dacn2 dacn1 dacn0 top_rst top_short cmp_clk rail_clk code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 valid busy slot2 slot1 slot0 overrun] cs_logic_out

.model cs_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cs_ctrl.vvp"]
* Give the bridges explicit delays and edges, because XSPICE defaults to 1 ns delays.
.model cs_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model cs_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n input_load=1f

.ends cs_channel
