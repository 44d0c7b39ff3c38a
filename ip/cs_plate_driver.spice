* cs_plate_driver
.subckt cs_plate_driver out level on_n on_lo on_p on_hi vref vss

* connect the node to its level line through two NMOS
* While the group holds, the device on the node has its gate at ground, so a node at
* VREF sees at most 1.0 V across that oxide, and the inner gate sits at vneg.
XM1 out on_n low_middle vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width on a held node
XM2 low_middle on_lo level vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, reverse biased while holding

* and through two PMOS
* The node-side gate sits at VDD and the inner gate at vpos while the group holds.
XM3 out on_p high_middle vref sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width on a held node
XM4 high_middle on_hi level vref sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, reverse biased while holding

* add wire estimates
XCW1 out vss cparasitic c=2f $ wire estimate
XCW2 low_middle vss cparasitic c=0.2f $ wire estimate
XCW3 high_middle vss cparasitic c=0.2f $ wire estimate
.ends cs_plate_driver
