* A deck must place replica_study before null_dac, so that one seed draws the same replica with or
* without the actuator.
.subckt replica_study gp gm clk amp bias fp fm split vdd vss
* TAIL
XMtail rsrc bias vss vss sg13_lv_nmos w=5u l=0.25u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMamp rmid amp rsrc vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMclk rtail clk rmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* INPUT PAIR
* the two halves of each side now share one gate node
XMipp sm gp rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMipm sm gp rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMimp sp gm rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMimm sp gm rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CROSS-COUPLED PAIRS
XMnp fp fm sp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnm fm fp sm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpp fp fm head vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpm fm fp head vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhead head vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* RESET
XMrop fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrom fm clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMreq fp clk fm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrdp sp clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMrdm sm clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u

* LOAD
XClp fp vss cap_cmim w=9.5u l=9.5u
XClm fm vss cap_cmim w=9.5u l=9.5u
Cwp fp vss 1f
Cwm fm vss 1f

* DETECT
* kept only as the outputs' load, with its buffer
XMdetn split fp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMdetp split fp fm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtwinn twin fm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtwinp twin fm fp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb1n split_b split vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMb1p split_b split vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends

* NULL ACTUATOR
* Every group has one bank on each gate node. The sequencer presets each bank's bottom plate while
* reset is high and moves the two banks of a group in opposite directions at the step, so a group
* adds plus or minus 2 n Cu vdd / C_gate differentially and leaves the gates' common mode alone.
* d<group><side> is the bank driver's input, so a bottom plate sits at its complement.
* The fine groups sit on a sub-node bridged to the gate, worth about 1/14 of a coarse unit, so the
* fine groups together reach 15/14 of one coarse unit and the search sees overlap at the carry.
.subckt null_dac gp gm p_cm m_cm reset reset_b eqp_in eqm_in
+ dc19p dc10p dc5p dc3p dc2p dc1p df7p df4p df2p df1p
+ dc19m dc10m dc5m dc3m dc2m dc1m df7m df4m df2m df1m vdd vss
* HOLD AND RESET, P
XChp gp vss cap_cmim w=21.65u l=21.65u
XMrnp gp reset p_cm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMrpp gp reset_b p_cm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cwp gp vss 3f

* V_EQ UNITS, P
XMenp eqp eqp_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMepp eqp eqp_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCep0 gp eqp cap_cmim w=1.14u l=1.14u
XCep1 gp eqp cap_cmim w=1.14u l=1.14u
XCep2 gp eqp cap_cmim w=1.14u l=1.14u
XCep3 gp eqp cap_cmim w=1.14u l=1.14u
XCep4 gp eqp cap_cmim w=1.14u l=1.14u
XCep5 gp eqp cap_cmim w=1.14u l=1.14u

* COARSE GROUPS, P
XMnc19p bc19p dc19p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc19p bc19p dc19p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc19p_0 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_1 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_2 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_3 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_4 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_5 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_6 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_7 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_8 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_9 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_10 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_11 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_12 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_13 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_14 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_15 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_16 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_17 gp bc19p cap_cmim w=1.14u l=1.14u
XCc19p_18 gp bc19p cap_cmim w=1.14u l=1.14u
XMnc10p bc10p dc10p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc10p bc10p dc10p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc10p_0 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_1 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_2 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_3 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_4 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_5 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_6 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_7 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_8 gp bc10p cap_cmim w=1.14u l=1.14u
XCc10p_9 gp bc10p cap_cmim w=1.14u l=1.14u
XMnc5p bc5p dc5p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc5p bc5p dc5p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc5p_0 gp bc5p cap_cmim w=1.14u l=1.14u
XCc5p_1 gp bc5p cap_cmim w=1.14u l=1.14u
XCc5p_2 gp bc5p cap_cmim w=1.14u l=1.14u
XCc5p_3 gp bc5p cap_cmim w=1.14u l=1.14u
XCc5p_4 gp bc5p cap_cmim w=1.14u l=1.14u
XMnc3p bc3p dc3p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc3p bc3p dc3p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc3p_0 gp bc3p cap_cmim w=1.14u l=1.14u
XCc3p_1 gp bc3p cap_cmim w=1.14u l=1.14u
XCc3p_2 gp bc3p cap_cmim w=1.14u l=1.14u
XMnc2p bc2p dc2p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc2p bc2p dc2p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc2p_0 gp bc2p cap_cmim w=1.14u l=1.14u
XCc2p_1 gp bc2p cap_cmim w=1.14u l=1.14u
XMnc1p bc1p dc1p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc1p bc1p dc1p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc1p_0 gp bc1p cap_cmim w=1.14u l=1.14u

* FINE GROUPS, P
XCbp sp_fine gp cap_cmim w=1.23u l=1.23u
Cwps sp_fine vss 2f
XMnf7p bf7p df7p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf7p bf7p df7p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf7p_0 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XCf7p_1 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XCf7p_2 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XCf7p_3 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XCf7p_4 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XCf7p_5 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XCf7p_6 sp_fine bf7p cap_cmim w=1.14u l=1.14u
XMnf4p bf4p df4p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf4p bf4p df4p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf4p_0 sp_fine bf4p cap_cmim w=1.14u l=1.14u
XCf4p_1 sp_fine bf4p cap_cmim w=1.14u l=1.14u
XCf4p_2 sp_fine bf4p cap_cmim w=1.14u l=1.14u
XCf4p_3 sp_fine bf4p cap_cmim w=1.14u l=1.14u
XMnf2p bf2p df2p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf2p bf2p df2p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf2p_0 sp_fine bf2p cap_cmim w=1.14u l=1.14u
XCf2p_1 sp_fine bf2p cap_cmim w=1.14u l=1.14u
XMnf1p bf1p df1p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf1p bf1p df1p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf1p_0 sp_fine bf1p cap_cmim w=1.14u l=1.14u

* HOLD AND RESET, M
XChm gm vss cap_cmim w=21.65u l=21.65u
XMrnm gm reset m_cm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMrpm gm reset_b m_cm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cwm gm vss 3f

* V_EQ UNITS, M
XMenm eqm eqm_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMepm eqm eqm_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCem0 gm eqm cap_cmim w=1.14u l=1.14u
XCem1 gm eqm cap_cmim w=1.14u l=1.14u
XCem2 gm eqm cap_cmim w=1.14u l=1.14u
XCem3 gm eqm cap_cmim w=1.14u l=1.14u
XCem4 gm eqm cap_cmim w=1.14u l=1.14u
XCem5 gm eqm cap_cmim w=1.14u l=1.14u

* COARSE GROUPS, M
XMnc19m bc19m dc19m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc19m bc19m dc19m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc19m_0 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_1 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_2 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_3 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_4 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_5 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_6 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_7 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_8 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_9 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_10 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_11 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_12 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_13 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_14 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_15 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_16 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_17 gm bc19m cap_cmim w=1.14u l=1.14u
XCc19m_18 gm bc19m cap_cmim w=1.14u l=1.14u
XMnc10m bc10m dc10m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc10m bc10m dc10m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc10m_0 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_1 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_2 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_3 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_4 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_5 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_6 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_7 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_8 gm bc10m cap_cmim w=1.14u l=1.14u
XCc10m_9 gm bc10m cap_cmim w=1.14u l=1.14u
XMnc5m bc5m dc5m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc5m bc5m dc5m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc5m_0 gm bc5m cap_cmim w=1.14u l=1.14u
XCc5m_1 gm bc5m cap_cmim w=1.14u l=1.14u
XCc5m_2 gm bc5m cap_cmim w=1.14u l=1.14u
XCc5m_3 gm bc5m cap_cmim w=1.14u l=1.14u
XCc5m_4 gm bc5m cap_cmim w=1.14u l=1.14u
XMnc3m bc3m dc3m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc3m bc3m dc3m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc3m_0 gm bc3m cap_cmim w=1.14u l=1.14u
XCc3m_1 gm bc3m cap_cmim w=1.14u l=1.14u
XCc3m_2 gm bc3m cap_cmim w=1.14u l=1.14u
XMnc2m bc2m dc2m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc2m bc2m dc2m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc2m_0 gm bc2m cap_cmim w=1.14u l=1.14u
XCc2m_1 gm bc2m cap_cmim w=1.14u l=1.14u
XMnc1m bc1m dc1m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc1m bc1m dc1m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc1m_0 gm bc1m cap_cmim w=1.14u l=1.14u

* FINE GROUPS, M
XCbm sm_fine gm cap_cmim w=1.23u l=1.23u
Cwms sm_fine vss 2f
XMnf7m bf7m df7m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf7m bf7m df7m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf7m_0 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XCf7m_1 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XCf7m_2 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XCf7m_3 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XCf7m_4 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XCf7m_5 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XCf7m_6 sm_fine bf7m cap_cmim w=1.14u l=1.14u
XMnf4m bf4m df4m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf4m bf4m df4m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf4m_0 sm_fine bf4m cap_cmim w=1.14u l=1.14u
XCf4m_1 sm_fine bf4m cap_cmim w=1.14u l=1.14u
XCf4m_2 sm_fine bf4m cap_cmim w=1.14u l=1.14u
XCf4m_3 sm_fine bf4m cap_cmim w=1.14u l=1.14u
XMnf2m bf2m df2m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf2m bf2m df2m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf2m_0 sm_fine bf2m cap_cmim w=1.14u l=1.14u
XCf2m_1 sm_fine bf2m cap_cmim w=1.14u l=1.14u
XMnf1m bf1m df1m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpf1m bf1m df1m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCf1m_0 sm_fine bf1m cap_cmim w=1.14u l=1.14u

.ends
