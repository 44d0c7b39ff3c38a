* cs_bit_buffer
.subckt cs_bit_buffer in level vref vdd vss

* buffer the logic input
XM1 in_b in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ light load on the logic
XM2 in_b in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ light load on the logic

* drive the level to VREF or ground
XM3 level in_b vref vref sg13_lv_pmos w=1u l=0.13u ng=1 $ settles 1.8 pF of eight groups within 20 ns
XM4 level in_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ settles 1.8 pF of eight groups within 20 ns

* add wire estimates
XCW1 in vss cparasitic c=2f $ input line from the logic
XCW2 in_b vss cparasitic c=0.5f $ wire estimate
XCW3 level vss cparasitic c=10f $ level line along eight groups
.ends cs_bit_buffer
