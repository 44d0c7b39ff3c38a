* cs_comparator
.subckt cs_comparator inp inn clk outp outn vdd vss

* clock input and buffer
XM1 clock_in_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, light load on the logic
XM2 clock_in_b clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ small, light load on the logic
XM3 clock_buf clock_in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ taper
XM4 clock_buf clock_in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ taper
XM5 clock_b clock_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the tail and the reset devices
XM6 clock_b clock_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the tail and the reset devices

* tail and PMOS input pair
XM7 tail clock_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ small current keeps the input pair near weak inversion
XM8 drain_n inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=8 $ 10 um2 for 0.7 mV of offset, wide for a high gm/Id
XM9 drain_p inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=8 $ 10 um2 for 0.7 mV of offset, wide for a high gm/Id

* regenerative latch
XM10 latch_n latch_p drain_n vdd sg13_lv_pmos w=4u l=0.6u ng=2 $ 2.4 um2, its offset is divided by the integration gain
XM11 latch_p latch_n drain_p vdd sg13_lv_pmos w=4u l=0.6u ng=2 $ 2.4 um2, its offset is divided by the integration gain
XM12 latch_n latch_p vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 2 um2, its offset is divided by the integration gain
XM13 latch_p latch_n vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 2 um2, its offset is divided by the integration gain

* reset to ground while clock_b is high
XM14 drain_n clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the integration node within the reset half cycle
XM15 drain_p clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the integration node within the reset half cycle
XM16 latch_n clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the latch within the reset half cycle
XM17 latch_p clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the latch within the reset half cycle

* equal loads on the latch
XM18 set_b latch_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small and symmetric load
XM19 set_b latch_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ small and symmetric load
XM20 reset_b latch_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small and symmetric load
XM21 reset_b latch_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ small and symmetric load

* SR latch holds the decision through reset
XM22 state set_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM23 state state_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM24 state set_b sr_stack1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM25 sr_stack1 state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM26 state_b reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM27 state_b state vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM28 state_b reset_b sr_stack2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM29 sr_stack2 state vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair

* output drivers
XM30 outp state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the logic input
XM31 outp state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the logic input
XM32 outn state vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the logic input
XM33 outn state vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the logic input

* wire estimates
XCW1 drain_n vss cparasitic c=2f $ wire estimate
XCW2 drain_p vss cparasitic c=2f $ wire estimate
XCW3 latch_n vss cparasitic c=1f $ wire estimate
XCW4 latch_p vss cparasitic c=1f $ wire estimate
XCW5 tail vss cparasitic c=2f $ wire estimate
XCW6 clock_b vss cparasitic c=2f $ wire estimate
.ends cs_comparator
