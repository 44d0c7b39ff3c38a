* cs_core

.include cs_sign_selector.spice
.include cs_dac.spice
.include cs_comparator.spice
.include cs_hold_rails.spice

.subckt cs_core inp inn vref clk sel_pos sel_neg trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7
+ grp_off6 grp_off5 grp_off4 grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4
+ dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst
+ top_short cmp_clk rail_clk rail_rst cmpp cmpn vdd vss

* input routes and sign selector
XWINP inp vss cparasitic c=10f $ pad-side route to the selector
XWINN inn vss cparasitic c=10f $ pad-side route to the selector
XSEL inp inn busp busn sel_pos sel_neg reset_lo vneg vdd vss cs_sign_selector

* array, sampling switches, group switches and top-plate reset
XDAC busp busn vref trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7 grp_off6 grp_off5 grp_off4
+ grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst top_short topp topn vpos
+ vneg vdd vss cs_dac

* hold rails, and the rail reset shifted to vneg for the rails and the selector
XLSR rail_rst reset_lo reset_lo_b reset_hi reset_hi_b reset_a reset_b vpos vneg vdd vss
+ cs_level_shifter
XRAIL rail_clk reset_lo vref vpos vneg vdd vss cs_hold_rails

* comparator on the top plates
XCMP topp topn cmp_clk cmpp cmpn vdd vss cs_comparator

* clock route to the logic
XWCLK clk vss cparasitic c=20f $ wire estimate
.ends cs_core
