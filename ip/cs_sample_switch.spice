* cs_sample_switch
.subckt cs_sample_switch bus m5 m4 m3 trk vneg vdd vss

* invert trk
XM1 trk_bar trk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum input load
XM2 trk_bar trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the two kick capacitors

* charge the boost capacitor while holding
* The n-wells of XM3, XM6, XM7 and XM17 sit on top, which rises above vdd while tracking.
XC1 top bottom cap_cmim w=7u l=7u $ about 75 fF, fifteen times the gate load
XM3 top gate vdd top sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, also lets top down with gate at the hold edge
XM4 bottom ground_gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, bottom has the whole hold to settle

* Ground the bottom plate a few ns after the hold edge, once the switches and XM5 are off.
XR1 trk_bar ground_gate vss rhigh w=0.5u l=40u $ about 120 kohm
XC2 ground_gate vss cap_cmim w=3u l=3u $ about 15 fF, 2 ns with XR1

* place the capacitor between bus and gate while tracking
XM5 bus gate bottom vss sg13_lv_nmos w=0.15u l=1u ng=1 $ slow, so link keeps up with bottom and the bus sees little of the edges
XM6 gate link top top sg13_lv_pmos w=0.15u l=0.2u ng=1 $ slightly long, it leaks from top into vneg while holding
XM7 link gate top top sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, so the kick on link wins at the track edge
XM8 link gate bottom vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, so the hold kick on link turns XM6 off before it reaches bottom
XC3 link trk_bar cap_cmim w=4u l=4u $ kicks link, about 25 fF against 5 fF

* Clamp link to vdd at the hold edge. The kick alone took link to 1.9 V while gate
* already sat at vneg, 2 V across XM6 and XM8.
XM15 link trk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ holds link near vdd against the kick of XC3

* Pull gate to vneg through a cascode. XM9, XM10 and XM11 share an isolated p-well on vneg,
* because a source on vneg over the substrate leaks nanoamperes.
XW1 vneg vdd vss isolbox w=3u l=3u
XM9 gate vdd cascode vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps the boosted gate off vneg, short because a long gate tunnels nanoamperes at 1.62 V
XM10 cascode release vneg vneg sg13_lv_nmos w=0.15u l=0.2u ng=1 $ short, its channel charge kicked gate 30 mV below vneg at l=0.4u
XM11 clamp cascode vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds release at vneg while tracking
XR2 release clamp vss rhigh w=0.5u l=100u $ about 300 kohm, so the kick on release beats XM11
XD1 trk_bar release dpantenna w=0.78u l=0.78u
XC4 release trk_bar cap_cmim w=3u l=3u $ kicks release on both edges

* sample the bus onto the group
* Each node sees a stack while holding. The device on the node has its gate at ground,
* so it sees at most VREF across its oxide, and the bus side device, gated from vneg,
* cuts the channel. The three nodes hold one sample, so they share the bus side device.
XM12 middle gate bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, gate at vneg while holding
XM13 m5 node_gate middle vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width on a held node
XM14 m4 node_gate middle vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width on a held node
XM16 m3 node_gate middle vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width on a held node

* boost node_gate from top while tracking and ground it while holding
XM17 node_gate link top top sg13_lv_pmos w=0.15u l=0.2u ng=1 $ matches XM6, leaks from top into ground while holding
XM18 node_gate vdd node_cascode vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps the boosted node_gate off the pull-down
XM19 node_cascode trk_bar vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, node_gate falls with gate

* add wire estimates
XCW1 gate vss cparasitic c=2f $ wire estimate
XCW2 top vss cparasitic c=2f $ n-well and wire estimate
XCW3 link vss cparasitic c=1f $ wire estimate
XCW4 trk_bar vss cparasitic c=1f $ wire estimate
XCW5 bottom vss cparasitic c=1f $ wire estimate
XCW6 cascode vss cparasitic c=0.5f $ wire estimate
XCW7 release vss cparasitic c=0.5f $ wire estimate
XCW8 clamp vss cparasitic c=0.5f $ wire estimate
XCW9 middle vss cparasitic c=1f $ wire estimate
XCW10 node_gate vss cparasitic c=1.5f $ wire estimate
XCW11 node_cascode vss cparasitic c=0.5f $ wire estimate

.ends cs_sample_switch
