* cs_plate_driver
.subckt cs_plate_driver out dn offn dp offbp vref vpos vneg vdd vss

* pull the NMOS gate to vneg when off or when d is high
* dn and offn swing vneg..vdd from shared level shifters. The pull-downs sit in an
* isolated p-well on vneg, because a source on vneg over the substrate leaks nanoamperes.
XM1 nor_m dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ series pair, settles the NMOS gate in a few ns
XM2 ngate offn nor_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ series pair, settles the NMOS gate in a few ns
XM3 ngate dn vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, leaks into vneg
XM4 ngate offn vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, leaks into vneg
XW1 vneg vdd vss isolbox w=3u l=3u

* pull the PMOS gate to vpos unless d is high and the node is driven
* dp and offbp swing vss..vpos from the same shifters.
XM5 pgate dp vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vpos, minimum, leaks from vpos
XM6 pgate offbp vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vpos, minimum, leaks from vpos
XM7 pgate dp nand_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM8 nand_m offbp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair

* drive the bottom plate
XM9 out pgate vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vref, minimum width on a held node
XM10 out ngate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width on a held node

* add wire estimates
XCW1 ngate vss cparasitic c=1f $ wire estimate
XCW2 pgate vss cparasitic c=1f $ wire estimate
XCW3 out vss cparasitic c=2f $ wire estimate
XCW4 nor_m vss cparasitic c=0.2f $ wire estimate
XCW5 nand_m vss cparasitic c=0.2f $ wire estimate
.ends cs_plate_driver
