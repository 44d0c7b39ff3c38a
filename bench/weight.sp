* cssar group weight bench
.include ../ip/cs_dac.spice
.include weight_control.sp

* Each group samples +0.5 V and then -0.5 V alone and redistributes with the
* top plates floating. Only the array side is placed, without selector, rails,
* comparator and logic, so a mismatch sample stays short. The hold rails come
* from the bench at their set points, and the bus from the input behind 1 kohm,
* because both are common to every group and drop out of the weights.

* supplies, reference and hold rails, ramped from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vref_source 0 pwl(0 0 1u {vref})
RREF vref_source vref 50
VNEG vneg_source 0 pwl(0 0 1u -0.30)
RNEG vneg_source vneg 100
XCNEG vneg 0 cparasitic c=8p
VPOS vpos_source 0 pwl(0 0 1u {vref + 0.35})
RPOS vpos_source vpos 100
XCPOS vpos 0 cparasitic c=8p

* buses behind 1 kohm
RINP inp_source busp 1k
RINN inn_source busn 1k

* array, sampling switches, group switches and top-plate reset
XDAC busp busn vref trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7 grp_off6 grp_off5 grp_off4
+ grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst top_short topp topn vpos
+ vneg vdd 0 cs_dac

.save v(topp) v(topn)
* Tighten the tolerances as the droop bench does, because at the defaults the run
* stopped with "timestep too small" at an isolated well diode of a level shifter.
.option klu reltol=1e-4 trtol=1
* Start from power-up, because the array has no usable operating point.
.tran 2n {weight_stop} 0 100n uic
.end
