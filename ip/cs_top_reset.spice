* cs_top_reset
.subckt cs_top_reset topp topn bridgep bridgen rst short vcm vneg vdd vss

* input inverters
Xrst_in_p rst_b rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
Xrst_in_n rst_b rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
Xrst_buf_p rst_a rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
Xrst_buf_n rst_a rst_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
Xshort_in_p short_b short vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
Xshort_in_n short_b short vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
Xshort_buf_p short_a short_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
Xshort_buf_n short_a short_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic

* reset gate shifted to vneg
Xreset_gate_pa reset_gate_p rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xreset_gate_pb reset_gate rst_b reset_gate_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xreset_gate_na reset_gate rst_b reset_gate_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, input side
Xreset_gate_nb reset_gate_n reset_gate_b reset_gate_f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot
Xreset_gate_nc reset_gate_f reset_gate_b vneg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot
Xreset_gate_qa reset_gate_q rst_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xreset_gate_qb reset_gate_b rst_a reset_gate_q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xreset_gate_ma reset_gate_b rst_a reset_gate_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, input side
Xreset_gate_mb reset_gate_m reset_gate reset_gate_g vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot
Xreset_gate_mc reset_gate_g reset_gate vneg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot

* short gate shifted to vneg
Xshort_gate_pa short_gate_p short_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xshort_gate_pb short_gate short_b short_gate_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xshort_gate_na short_gate short_b short_gate_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, input side
Xshort_gate_nb short_gate_n short_gate_b short_gate_f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot
Xshort_gate_nc short_gate_f short_gate_b vneg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot
Xshort_gate_qa short_gate_q short_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xshort_gate_qb short_gate_b short_a short_gate_q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ stacked against leakage into vneg
Xshort_gate_ma short_gate_b short_a short_gate_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, input side
Xshort_gate_mb short_gate_m short_gate short_gate_g vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot
Xshort_gate_mc short_gate_g short_gate vneg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked foot

* top plate resets, two in series so the off leakage meets a raised middle node
Xtopp_reset_a topp reset_gate topp_reset_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, settles 3.5 pF in 0.1 us at ss_cold
Xtopp_reset_b topp_reset_m reset_gate vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, settles 3.5 pF in 0.1 us at ss_cold
Xtopn_reset_a topn reset_gate topn_reset_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, settles 3.5 pF in 0.1 us at ss_cold
Xtopn_reset_b topn_reset_m reset_gate vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, settles 3.5 pF in 0.1 us at ss_cold

* bridge resets, gate at vneg keeps them 0.45 V below their sources
Xbridgep_reset bridgep reset_gate vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
Xbridgen_reset bridgen reset_gate vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection

* top plate short, symmetric so its charge splits evenly
Xshort_a topp short_gate short_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage
Xshort_b short_m short_gate topn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage

* divide VDD down to VCM
* The divider draws about 120 nA from VDD, so VREF carries the DAC charge alone. Its
* 2.1 Mohm source needs no more, because the top plates return to VCM with almost no
* common-mode charge.
XR1 vdd vcm vss rhigh w=0.5u l=2368u $ about 7 Mohm
XR2 vcm vss vss rhigh w=0.5u l=1015u $ about 3 Mohm, VCM = 0.3 VDD
XC1 vcm vss cap_cmim w=36u l=36u $ about 2 pF, holds VCM through a reset

.ends cs_top_reset
