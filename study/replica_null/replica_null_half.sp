* Half-size study replicas and their null actuator. A deck must place the replica before
* null_dac_half, so that one seed draws the same replica with or without the actuator.
.subckt replica_half gp gm clk amp bias fp fm split vdd vss
* TAIL
XMtail rsrc bias vss vss sg13_lv_nmos w=10u l=0.25u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMamp rmid amp rsrc vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMclk rtail clk rmid vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* INPUT PAIR
XMipp sm gp rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMipm sm gp rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMimp sp gm rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMimm sp gm rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CROSS-COUPLED PAIRS
XMnp fp fm sp vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnm fm fp sm vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpp fp fm head vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMpm fm fp head vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMhead head vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* RESET
XMrop fp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrom fm clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMreq fp clk fm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrdp sp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrdm sm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LOAD
* twice the quarter replica's 9.5 um square
XClp fp vss cap_cmim w=13.435u l=13.435u
XClm fm vss cap_cmim w=13.435u l=13.435u
Cwp fp vss 2f
Cwm fm vss 2f

* DETECT
XMdetn split fp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMdetp split fp fm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtwinn twin fm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMtwinp twin fm fp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb1n split_b split vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMb1p split_b split vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends

.subckt replica_half_wide gp gm clk amp bias fp fm split vdd vss
* TAIL
XMtail rsrc bias vss vss sg13_lv_nmos w=10u l=0.25u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMamp rmid amp rsrc vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMclk rtail clk rmid vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* INPUT PAIR
XMipp sm gp rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMipm sm gp rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMimp sp gm rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMimm sp gm rtail vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CROSS-COUPLED PAIRS
* NMOS fingers of 1 um, as in the latch
XMnp fp fm sp vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMnm fm fp sm vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMpp fp fm head vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMpm fm fp head vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMhead head vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* RESET
XMrop fp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrom fm clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMreq fp clk fm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrdp sp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrdm sm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LOAD
XClp fp vss cap_cmim w=13.435u l=13.435u
XClm fm vss cap_cmim w=13.435u l=13.435u
Cwp fp vss 2f
Cwm fm vss 2f

* DETECT
XMdetn split fp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMdetp split fp fm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtwinn twin fm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMtwinp twin fm fp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb1n split_b split vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMb1p split_b split vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends

* NULL ACTUATOR
* Every group has one bank on each gate node. The sequencer presets each bank's bottom plate while
* reset is high and moves the two banks of a group in opposite directions at the step, so a group
* adds plus or minus 2 n Cu vdd / C_gate differentially and leaves the gates' common mode alone.
* d<group><side> is the bank driver's input, so a bottom plate sits at its complement.
* The fine groups sit on a sub-node bridged to the gate, worth about 1/14 of a coarse unit, so the
* fine groups together reach 15/14 of one coarse unit and the search sees overlap at the carry.
* The top coarse groups are 22 and 11 units for the half-size replica's range, and the
* hold MIM's side (hold) scales every weight together.
.subckt null_dac_half gp gm p_cm m_cm reset reset_b eqp_in eqm_in
+ dc22p dc11p dc5p dc3p dc2p dc1p df7p df4p df2p df1p
+ dc22m dc11m dc5m dc3m dc2m dc1m df7m df4m df2m df1m vdd vss params: hold=21.65u
* HOLD AND RESET, P
XChp gp vss cap_cmim w={hold} l={hold}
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
XMnc22p bc22p dc22p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc22p bc22p dc22p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc22p_0 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_1 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_2 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_3 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_4 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_5 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_6 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_7 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_8 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_9 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_10 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_11 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_12 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_13 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_14 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_15 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_16 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_17 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_18 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_19 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_20 gp bc22p cap_cmim w=1.14u l=1.14u
XCc22p_21 gp bc22p cap_cmim w=1.14u l=1.14u
XMnc11p bc11p dc11p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc11p bc11p dc11p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc11p_0 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_1 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_2 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_3 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_4 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_5 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_6 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_7 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_8 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_9 gp bc11p cap_cmim w=1.14u l=1.14u
XCc11p_10 gp bc11p cap_cmim w=1.14u l=1.14u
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
XChm gm vss cap_cmim w={hold} l={hold}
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
XMnc22m bc22m dc22m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc22m bc22m dc22m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc22m_0 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_1 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_2 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_3 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_4 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_5 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_6 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_7 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_8 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_9 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_10 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_11 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_12 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_13 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_14 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_15 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_16 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_17 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_18 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_19 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_20 gm bc22m cap_cmim w=1.14u l=1.14u
XCc22m_21 gm bc22m cap_cmim w=1.14u l=1.14u
XMnc11m bc11m dc11m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpc11m bc11m dc11m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCc11m_0 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_1 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_2 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_3 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_4 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_5 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_6 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_7 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_8 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_9 gm bc11m cap_cmim w=1.14u l=1.14u
XCc11m_10 gm bc11m cap_cmim w=1.14u l=1.14u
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
