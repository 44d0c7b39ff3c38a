* level shifter flip bench
.include ../ip/cs_level_shifter.spice
.include ../ip/cs_top_reset.spice

* Toggle one group shifter and the top reset from ideal rails, so a stop of
* ngspice inside a shifter flip shows without the array, the switches and the
* logic. The top plates are plain capacitors.

* supplies and rails, ramped from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VNEG vneg_source 0 pwl(0 0 1u -0.30)
RNEG vneg_source vneg 100
XCNEG vneg 0 cparasitic c=8p
VPOS vpos_source 0 pwl(0 0 1u {vref + 0.35})
RPOS vpos_source vpos 100
XCPOS vpos 0 cparasitic c=8p

* top plates and bridges
XCTP topp 0 cparasitic c=3.5p
XCTN topn 0 cparasitic c=3.5p
XCBP bridgep 0 cparasitic c=0.1p
XCBN bridgen 0 cparasitic c=0.1p

* controls with 2 ns edges, reset and short as in a conversion
VRST rst 0 pulse({vdd} 0 2.25u 2n 2n 1u 2u)
VSHORT short 0 pulse({vdd} 0 2.5u 2n 2n 0.75u 2u)
VGRP grp 0 pulse(0 {vdd} 2.1u 2n 2n 0.5u 1.3u)

XLS grp lo lo_b hi hi_b in_a in_b vpos vneg vdd 0 cs_level_shifter
XRST topp topn bridgep bridgen rst short vcm vneg vdd 0 cs_top_reset

.save v(lo)

* print how far the run got, 200 us when it ends normally
.control
tran 2n 200u 0 100n uic
let end_us = time[length(time) - 1] * 1e6
echo "end_us = $&end_us"
.endc
.end
