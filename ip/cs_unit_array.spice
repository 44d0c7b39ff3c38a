* cs_unit_array

.subckt cs_unit_array top bridge m5_0 m5_1 m5_2 m5_3 m5_4 m5_5 m5_6 m5_7 m4_0 m4_1 m4_2 m4_3 m4_4 m4_5 m4_6 m4_7 m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 m3_7 m2 m1 m0 l3 l2 l1 l0 sub

* hold groups: four units of C5, two of C4, one of C3
XU5_0_0 top m5_0 cap_cmim w=6u l=6u $ 6 um unit, 55 fF: kT/C and matching well inside one LSB
XU5_0_1 top m5_0 cap_cmim w=6u l=6u
XU5_0_2 top m5_0 cap_cmim w=6u l=6u
XU5_0_3 top m5_0 cap_cmim w=6u l=6u
XU4_0_0 top m4_0 cap_cmim w=6u l=6u
XU4_0_1 top m4_0 cap_cmim w=6u l=6u
XU3_0_0 top m3_0 cap_cmim w=6u l=6u
XU5_1_0 top m5_1 cap_cmim w=6u l=6u
XU5_1_1 top m5_1 cap_cmim w=6u l=6u
XU5_1_2 top m5_1 cap_cmim w=6u l=6u
XU5_1_3 top m5_1 cap_cmim w=6u l=6u
XU4_1_0 top m4_1 cap_cmim w=6u l=6u
XU4_1_1 top m4_1 cap_cmim w=6u l=6u
XU3_1_0 top m3_1 cap_cmim w=6u l=6u
XU5_2_0 top m5_2 cap_cmim w=6u l=6u
XU5_2_1 top m5_2 cap_cmim w=6u l=6u
XU5_2_2 top m5_2 cap_cmim w=6u l=6u
XU5_2_3 top m5_2 cap_cmim w=6u l=6u
XU4_2_0 top m4_2 cap_cmim w=6u l=6u
XU4_2_1 top m4_2 cap_cmim w=6u l=6u
XU3_2_0 top m3_2 cap_cmim w=6u l=6u
XU5_3_0 top m5_3 cap_cmim w=6u l=6u
XU5_3_1 top m5_3 cap_cmim w=6u l=6u
XU5_3_2 top m5_3 cap_cmim w=6u l=6u
XU5_3_3 top m5_3 cap_cmim w=6u l=6u
XU4_3_0 top m4_3 cap_cmim w=6u l=6u
XU4_3_1 top m4_3 cap_cmim w=6u l=6u
XU3_3_0 top m3_3 cap_cmim w=6u l=6u
XU5_4_0 top m5_4 cap_cmim w=6u l=6u
XU5_4_1 top m5_4 cap_cmim w=6u l=6u
XU5_4_2 top m5_4 cap_cmim w=6u l=6u
XU5_4_3 top m5_4 cap_cmim w=6u l=6u
XU4_4_0 top m4_4 cap_cmim w=6u l=6u
XU4_4_1 top m4_4 cap_cmim w=6u l=6u
XU3_4_0 top m3_4 cap_cmim w=6u l=6u
XU5_5_0 top m5_5 cap_cmim w=6u l=6u
XU5_5_1 top m5_5 cap_cmim w=6u l=6u
XU5_5_2 top m5_5 cap_cmim w=6u l=6u
XU5_5_3 top m5_5 cap_cmim w=6u l=6u
XU4_5_0 top m4_5 cap_cmim w=6u l=6u
XU4_5_1 top m4_5 cap_cmim w=6u l=6u
XU3_5_0 top m3_5 cap_cmim w=6u l=6u
XU5_6_0 top m5_6 cap_cmim w=6u l=6u
XU5_6_1 top m5_6 cap_cmim w=6u l=6u
XU5_6_2 top m5_6 cap_cmim w=6u l=6u
XU5_6_3 top m5_6 cap_cmim w=6u l=6u
XU4_6_0 top m4_6 cap_cmim w=6u l=6u
XU4_6_1 top m4_6 cap_cmim w=6u l=6u
XU3_6_0 top m3_6 cap_cmim w=6u l=6u
XU5_7_0 top m5_7 cap_cmim w=6u l=6u
XU5_7_1 top m5_7 cap_cmim w=6u l=6u
XU5_7_2 top m5_7 cap_cmim w=6u l=6u
XU5_7_3 top m5_7 cap_cmim w=6u l=6u
XU4_7_0 top m4_7 cap_cmim w=6u l=6u
XU4_7_1 top m4_7 cap_cmim w=6u l=6u
XU3_7_0 top m3_7 cap_cmim w=6u l=6u

* main array below the groups
XU2_0 top m2 cap_cmim w=6u l=6u
XU2_1 top m2 cap_cmim w=6u l=6u
XU2_2 top m2 cap_cmim w=6u l=6u
XU2_3 top m2 cap_cmim w=6u l=6u
XU1_0 top m1 cap_cmim w=6u l=6u
XU1_1 top m1 cap_cmim w=6u l=6u
XU0_0 top m0 cap_cmim w=6u l=6u

* LSB array, summing on the bridge node
XL3_0 bridge l3 cap_cmim w=6u l=6u
XL3_1 bridge l3 cap_cmim w=6u l=6u
XL3_2 bridge l3 cap_cmim w=6u l=6u
XL3_3 bridge l3 cap_cmim w=6u l=6u
XL3_4 bridge l3 cap_cmim w=6u l=6u
XL3_5 bridge l3 cap_cmim w=6u l=6u
XL3_6 bridge l3 cap_cmim w=6u l=6u
XL3_7 bridge l3 cap_cmim w=6u l=6u
XL2_0 bridge l2 cap_cmim w=6u l=6u
XL2_1 bridge l2 cap_cmim w=6u l=6u
XL2_2 bridge l2 cap_cmim w=6u l=6u
XL2_3 bridge l2 cap_cmim w=6u l=6u
XL1_0 bridge l1 cap_cmim w=6u l=6u
XL1_1 bridge l1 cap_cmim w=6u l=6u
XL0_0 bridge l0 cap_cmim w=6u l=6u

* Put the bridge's top plate on the bridge node, because only that node's
* parasitic changes the transfer; the top plate's drops out.
XB bridge top cap_cmim w=6u l=6u $ one unit without termination: exactly 1/16

* wire estimates
XWT top sub cparasitic c=60f $ top-plate route over 79 units
XWB bridge sub cparasitic c=4f $ short route inside the LSB corner
* bottom plate and route, 1.5 fF a unit
XW5_0 m5_0 sub cparasitic c=6f
XW4_0 m4_0 sub cparasitic c=3f
XW3_0 m3_0 sub cparasitic c=1.5f
XW5_1 m5_1 sub cparasitic c=6f
XW4_1 m4_1 sub cparasitic c=3f
XW3_1 m3_1 sub cparasitic c=1.5f
XW5_2 m5_2 sub cparasitic c=6f
XW4_2 m4_2 sub cparasitic c=3f
XW3_2 m3_2 sub cparasitic c=1.5f
XW5_3 m5_3 sub cparasitic c=6f
XW4_3 m4_3 sub cparasitic c=3f
XW3_3 m3_3 sub cparasitic c=1.5f
XW5_4 m5_4 sub cparasitic c=6f
XW4_4 m4_4 sub cparasitic c=3f
XW3_4 m3_4 sub cparasitic c=1.5f
XW5_5 m5_5 sub cparasitic c=6f
XW4_5 m4_5 sub cparasitic c=3f
XW3_5 m3_5 sub cparasitic c=1.5f
XW5_6 m5_6 sub cparasitic c=6f
XW4_6 m4_6 sub cparasitic c=3f
XW3_6 m3_6 sub cparasitic c=1.5f
XW5_7 m5_7 sub cparasitic c=6f
XW4_7 m4_7 sub cparasitic c=3f
XW3_7 m3_7 sub cparasitic c=1.5f
XWm2 m2 sub cparasitic c=6f
XWm1 m1 sub cparasitic c=3f
XWm0 m0 sub cparasitic c=1.5f
XWl3 l3 sub cparasitic c=12f
XWl2 l2 sub cparasitic c=6f
XWl1 l1 sub cparasitic c=3f
XWl0 l0 sub cparasitic c=1.5f

.ends cs_unit_array
