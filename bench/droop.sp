* cssar hold droop bench
.include droop_control.sp

* held group 0 with its selector, switches, drivers, top reset and rails
* The other groups and C2 to the LSB array never hold here, so their nodes sit on the
* supplies at the acquisition levels of the control file.
.subckt droop_core inp inn vref sel_pos sel_neg trk0 grp_off0 dacp9 dacp8 dacp7 dacn9 dacn8
+ dacn7 top_rst top_short rail_clk vdd vss

* input and reference routes
XWINP inp vss cparasitic c=10f $ pad-side route to the selector
XWINN inn vss cparasitic c=10f $ pad-side route to the selector
XWREF vref vss cparasitic c=150f $ reference route along 20 buffers

* sign selector and buses
XSEL inp inn busp busn sel_pos sel_neg reset_lo vneg vdd vss cs_sign_selector
XWBP busp vss cparasitic c=25f $ bus route along eight switches
XWBN busn vss cparasitic c=25f $ bus route along eight switches

* group 0 switches
XSWp0 busp m5p_0 m4p_0 m3p_0 trk0 vneg vdd vss cs_sample_switch
XSWn0 busn m5n_0 m4n_0 m3n_0 trk0 vneg vdd vss cs_sample_switch

* group 0 off controls, shifted as in the core
XLSoff0 grp_off0 off0_lo off0_lo_b off0_hi off0_hi_b off0_a off0_b vpos vneg vdd vss cs_level_shifter

* level lines of the group bits
XBUFp9 dacp9 levelp9 vref vdd vss cs_bit_buffer
XBUFp8 dacp8 levelp8 vref vdd vss cs_bit_buffer
XBUFp7 dacp7 levelp7 vref vdd vss cs_bit_buffer
XBUFn9 dacn9 leveln9 vref vdd vss cs_bit_buffer
XBUFn8 dacn8 leveln8 vref vdd vss cs_bit_buffer
XBUFn7 dacn7 leveln7 vref vdd vss cs_bit_buffer

* group 0 switches to the level lines
XDRp5_0 m5p_0 levelp9 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRp4_0 m4p_0 levelp8 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRp3_0 m3p_0 levelp7 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRn5_0 m5n_0 leveln9 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRn4_0 m4n_0 leveln8 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRn3_0 m3n_0 leveln7 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver

* unit arrays
* P acquisition levels: C5 VREF, C4 and C3 ground, C2, C0 and l1 VREF, the rest ground
XARRp topp bridgep m5p_0 vref vref vref vref vref vref vref m4p_0 vss vss vss vss vss vss vss
+ m3p_0 vss vss vss vss vss vss vss vref vss vref vss vss vref vss vss cs_unit_array
* N acquisition levels: C5 ground, C4 and C3 VREF, C2 and C0 VREF, the rest ground
XARRn topn bridgen m5n_0 vss vss vss vss vss vss vss m4n_0 vref vref vref vref vref vref vref
+ m3n_0 vref vref vref vref vref vref vref vref vss vref vss vss vss vss vss cs_unit_array

* top plates and hold rails
XRST topp topn bridgep bridgen top_rst top_short vcm vneg vdd vss cs_top_reset
XWCP topp vss cparasitic c=3f $ comparator input
XWCN topn vss cparasitic c=3f $ comparator input
* The rail reset is low from time zero, where the control file starts the rails. Its
* shifter stays in, because it leaks into vneg and vpos.
XLSR vss reset_lo reset_lo_b reset_hi reset_hi_b reset_a reset_b vpos vneg vdd vss cs_level_shifter
XRAIL rail_clk reset_lo vref vpos vneg vdd vss cs_hold_rails
.ends droop_core

* supplies and reference, ramped from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vref_source 0 pwl(0 0 1u {vref})
RREF vref_source vref 50

* inputs behind 1 kohm
RINP inp_source inp 1k
RINN inn_source inn 1k

* logic outputs behind 1 kohm
RSELP sel_pos sel_pos_in 1k
RSELN sel_neg sel_neg_in 1k
RTRK0 trk0 trk0_in 1k
ROFF0 grp_off0 grp_off0_in 1k
RDACP9 dacp9 dacp9_in 1k
RDACP8 dacp8 dacp8_in 1k
RDACP7 dacp7 dacp7_in 1k
RDACN9 dacn9 dacn9_in 1k
RDACN8 dacn8 dacn8_in 1k
RDACN7 dacn7 dacn7_in 1k
RTOPRST top_rst top_rst_in 1k
RTOPSHORT top_short top_short_in 1k
RRAILCLK rail_clk rail_clk_in 1k

XCORE inp inn vref sel_pos_in sel_neg_in trk0_in grp_off0_in dacp9_in dacp8_in dacp7_in dacn9_in
+ dacn8_in dacn7_in top_rst_in top_short_in rail_clk_in vdd 0 droop_core

.save v(xcore.m5p_0) v(xcore.m4p_0) v(xcore.m3p_0) v(xcore.m5n_0) v(xcore.m4n_0) v(xcore.m3n_0)
.save v(xcore.vneg) v(xcore.vpos)
.option klu
* Tighten the tolerances, because at the defaults the isolated well diodes stopped the run
* with "timestep too small" at supply and rail clock edges.
.option reltol=1e-4 trtol=1

* Start from power-up with a reset, because the array has no usable operating point.
.tran 5n {droop_stop} 0 100n uic
.end
