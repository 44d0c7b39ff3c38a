* cs_sign_selector
.subckt cs_sign_selector inp inn busp busn pos neg rst vneg vdd vss

* invert pos and neg
XM1 pos_bar pos vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives two bootstraps
XM2 pos_bar pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS for even edges
XM3 neg_bar neg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives two bootstraps
XM4 neg_bar neg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS for even edges

* Each bootstrap repeats the one in cs_sample_switch with a wider switch and a larger capacitor.
* Its PMOS n-wells sit on its own top node. The cascodes, XM12, XM13 and their copies share the
* isolated p-well XW1 on vneg.
* The cross pairs have no link clamp, so on a slow supply ramp a link can settle low and latch
* its gate at top. rst (vneg to VDD) pulls each cascode to ground in reset, which overrides the
* pair and keeps the current of that fight off the unclocked vneg.
XW1 vneg vdd vss isolbox w=6u l=6u

* inp to busp while pos is high
XC1 top_pp bottom_pp cap_cmim w=10u l=10u $ about 150 fF, twenty times the gate load
XM5 top_pp gate_pp vdd top_pp sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XM6 bottom_pp ground_pp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XR1 pos_bar ground_pp vss rhigh w=0.5u l=40u $ about 120 kohm
XC2 ground_pp vss cap_cmim w=3u l=3u $ about 15 fF, 2 ns with XR1
XM7 inp gate_pp bottom_pp vss sg13_lv_nmos w=0.15u l=1u ng=1 $ slow, so link keeps up with bottom
XM8 gate_pp link_pp top_pp top_pp sg13_lv_pmos w=0.15u l=0.2u ng=1 $ slightly long, it leaks into vneg while open
XM9 link_pp gate_pp top_pp top_pp sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, so the kick on link wins when closing
XM10 link_pp gate_pp bottom_pp vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the opening kick turns XM8 off first
XC3 link_pp pos_bar cap_cmim w=4u l=4u $ kicks link, about 25 fF
XM11 gate_pp vdd cascode_pp vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps the boosted gate off vneg
XM12 cascode_pp release_pp vneg vneg sg13_lv_nmos w=0.15u l=0.4u ng=1 $ long, sets the slew of gate
XM45 cascode_pp rst reset_pp vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ with XM46, beats the cross pair through the cascode in reset
XM46 reset_pp rst vss vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacked, it holds vneg's depth off
XM13 clamp_pp cascode_pp vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds release at vneg while closed
XR2 release_pp clamp_pp vss rhigh w=0.5u l=100u $ about 300 kohm, so the kick on release beats XM13
XD1 pos_bar release_pp dpantenna w=0.78u l=0.78u
XC4 release_pp pos_bar cap_cmim w=3u l=3u $ kicks release on both edges
XM14 busp gate_pp inp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 1.5 kohm with the boost

* inn to busn while pos is high
XC5 top_nn bottom_nn cap_cmim w=10u l=10u $ about 150 fF, twenty times the gate load
XM15 top_nn gate_nn vdd top_nn sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XM16 bottom_nn ground_nn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XR3 pos_bar ground_nn vss rhigh w=0.5u l=40u $ about 120 kohm
XC6 ground_nn vss cap_cmim w=3u l=3u $ about 15 fF, 2 ns with XR3
XM17 inn gate_nn bottom_nn vss sg13_lv_nmos w=0.15u l=1u ng=1 $ slow, so link keeps up with bottom
XM18 gate_nn link_nn top_nn top_nn sg13_lv_pmos w=0.15u l=0.2u ng=1 $ slightly long, it leaks into vneg while open
XM19 link_nn gate_nn top_nn top_nn sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, so the kick on link wins when closing
XM20 link_nn gate_nn bottom_nn vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the opening kick turns XM18 off first
XC7 link_nn pos_bar cap_cmim w=4u l=4u $ kicks link, about 25 fF
XM21 gate_nn vdd cascode_nn vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps the boosted gate off vneg
XM22 cascode_nn release_nn vneg vneg sg13_lv_nmos w=0.15u l=0.4u ng=1 $ long, sets the slew of gate
XM47 cascode_nn rst reset_nn vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ with XM48, beats the cross pair through the cascode in reset
XM48 reset_nn rst vss vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacked, it holds vneg's depth off
XM23 clamp_nn cascode_nn vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds release at vneg while closed
XR4 release_nn clamp_nn vss rhigh w=0.5u l=100u $ about 300 kohm, so the kick on release beats XM23
XD2 pos_bar release_nn dpantenna w=0.78u l=0.78u
XC8 release_nn pos_bar cap_cmim w=3u l=3u $ kicks release on both edges
XM24 busn gate_nn inn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 1.5 kohm with the boost

* inp to busn while neg is high
XC9 top_pn bottom_pn cap_cmim w=10u l=10u $ about 150 fF, twenty times the gate load
XM25 top_pn gate_pn vdd top_pn sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XM26 bottom_pn ground_pn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XR5 neg_bar ground_pn vss rhigh w=0.5u l=40u $ about 120 kohm
XC10 ground_pn vss cap_cmim w=3u l=3u $ about 15 fF, 2 ns with XR5
XM27 inp gate_pn bottom_pn vss sg13_lv_nmos w=0.15u l=1u ng=1 $ slow, so link keeps up with bottom
XM28 gate_pn link_pn top_pn top_pn sg13_lv_pmos w=0.15u l=0.2u ng=1 $ slightly long, it leaks into vneg while open
XM29 link_pn gate_pn top_pn top_pn sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, so the kick on link wins when closing
XM30 link_pn gate_pn bottom_pn vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the opening kick turns XM28 off first
XC11 link_pn neg_bar cap_cmim w=4u l=4u $ kicks link, about 25 fF
XM31 gate_pn vdd cascode_pn vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps the boosted gate off vneg
XM32 cascode_pn release_pn vneg vneg sg13_lv_nmos w=0.15u l=0.4u ng=1 $ long, sets the slew of gate
XM49 cascode_pn rst reset_pn vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ with XM50, beats the cross pair through the cascode in reset
XM50 reset_pn rst vss vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacked, it holds vneg's depth off
XM33 clamp_pn cascode_pn vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds release at vneg while closed
XR6 release_pn clamp_pn vss rhigh w=0.5u l=100u $ about 300 kohm, so the kick on release beats XM33
XD3 neg_bar release_pn dpantenna w=0.78u l=0.78u
XC12 release_pn neg_bar cap_cmim w=3u l=3u $ kicks release on both edges
XM34 busn gate_pn inp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 1.5 kohm with the boost

* inn to busp while neg is high
XC13 top_np bottom_np cap_cmim w=10u l=10u $ about 150 fF, twenty times the gate load
XM35 top_np gate_np vdd top_np sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XM36 bottom_np ground_np vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XR7 neg_bar ground_np vss rhigh w=0.5u l=40u $ about 120 kohm
XC14 ground_np vss cap_cmim w=3u l=3u $ about 15 fF, 2 ns with XR7
XM37 inn gate_np bottom_np vss sg13_lv_nmos w=0.15u l=1u ng=1 $ slow, so link keeps up with bottom
XM38 gate_np link_np top_np top_np sg13_lv_pmos w=0.15u l=0.2u ng=1 $ slightly long, it leaks into vneg while open
XM39 link_np gate_np top_np top_np sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, so the kick on link wins when closing
XM40 link_np gate_np bottom_np vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the opening kick turns XM38 off first
XC15 link_np neg_bar cap_cmim w=4u l=4u $ kicks link, about 25 fF
XM41 gate_np vdd cascode_np vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps the boosted gate off vneg
XM42 cascode_np release_np vneg vneg sg13_lv_nmos w=0.15u l=0.4u ng=1 $ long, sets the slew of gate
XM51 cascode_np rst reset_np vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ with XM52, beats the cross pair through the cascode in reset
XM52 reset_np rst vss vneg sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacked, it holds vneg's depth off
XM43 clamp_np cascode_np vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds release at vneg while closed
XR8 release_np clamp_np vss rhigh w=0.5u l=100u $ about 300 kohm, so the kick on release beats XM43
XD4 neg_bar release_np dpantenna w=0.78u l=0.78u
XC16 release_np neg_bar cap_cmim w=3u l=3u $ kicks release on both edges
XM44 busp gate_np inn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 1.5 kohm with the boost

* add wire estimates
XCW1 gate_pp vss cparasitic c=2f $ wire estimate
XCW2 gate_nn vss cparasitic c=2f $ wire estimate
XCW3 gate_pn vss cparasitic c=2f $ wire estimate
XCW4 gate_np vss cparasitic c=2f $ wire estimate
XCW5 top_pp vss cparasitic c=3f $ n-well and wire estimate
XCW6 top_nn vss cparasitic c=3f $ n-well and wire estimate
XCW7 top_pn vss cparasitic c=3f $ n-well and wire estimate
XCW8 top_np vss cparasitic c=3f $ n-well and wire estimate
XCW9 busp vss cparasitic c=30f $ bus wire estimate
XCW10 busn vss cparasitic c=30f $ bus wire estimate
XCW11 bottom_pp vss cparasitic c=1f $ wire estimate
XCW12 link_pp vss cparasitic c=1f $ wire estimate
XCW13 cascode_pp vss cparasitic c=0.5f $ wire estimate
XCW14 release_pp vss cparasitic c=0.5f $ wire estimate
XCW15 clamp_pp vss cparasitic c=0.5f $ wire estimate
XCW16 bottom_nn vss cparasitic c=1f $ wire estimate
XCW17 link_nn vss cparasitic c=1f $ wire estimate
XCW18 cascode_nn vss cparasitic c=0.5f $ wire estimate
XCW19 release_nn vss cparasitic c=0.5f $ wire estimate
XCW20 clamp_nn vss cparasitic c=0.5f $ wire estimate
XCW21 bottom_pn vss cparasitic c=1f $ wire estimate
XCW22 link_pn vss cparasitic c=1f $ wire estimate
XCW23 cascode_pn vss cparasitic c=0.5f $ wire estimate
XCW24 release_pn vss cparasitic c=0.5f $ wire estimate
XCW25 clamp_pn vss cparasitic c=0.5f $ wire estimate
XCW26 bottom_np vss cparasitic c=1f $ wire estimate
XCW27 link_np vss cparasitic c=1f $ wire estimate
XCW28 cascode_np vss cparasitic c=0.5f $ wire estimate
XCW29 release_np vss cparasitic c=0.5f $ wire estimate
XCW30 clamp_np vss cparasitic c=0.5f $ wire estimate
XCW31 pos_bar vss cparasitic c=2f $ wire estimate
XCW32 neg_bar vss cparasitic c=2f $ wire estimate
XCW33 rst vss cparasitic c=3f $ reset line to four bootstraps
XCW34 reset_pp vss cparasitic c=0.2f $ wire estimate
XCW35 reset_nn vss cparasitic c=0.2f $ wire estimate
XCW36 reset_pn vss cparasitic c=0.2f $ wire estimate
XCW37 reset_np vss cparasitic c=0.2f $ wire estimate

.ends cs_sign_selector
