* SWITCH GATE BOOST
* One a side, for the NMOS switches of both DACs. The gate sits one boosted supply above the latch
* output while pass is high, so the switch keeps its drive where the held common mode falls to
* 0.5 V at ss_cold.
.subckt s2_boost se seb in gate vdd vss
* 290 fF against about 35 fF on the gate
XCb bt bb cap_cmim w=14u l=14u
XM1 bt gate vdd bt sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM3 bb gate in vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5 gate gx bt bt sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 gx se vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* gx only falls to bb, so no gate sees more than vdd
XM8 gx se bb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* discharge, cascoded so that neither device sees the boosted gate
XM7 gate vdd nd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.2p pd=2.68u ps=1.6u
XM10 nd seb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.2p as=0.34p pd=1.6u ps=2.68u
XM2 bb seb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

.subckt s2_sample inp inm clk amp done stop stop_b closed outp_a outm_a outp_b outm_b vdd vss
* STOP
* done reaches the latch tail through this one gate
XMsn1 stop_b amp sn1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMsn2 sn1 done sn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMsn3 sn2 closed vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMsp1 stop_b amp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsp2 stop_b done vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMsp3 stop_b closed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhn stop stop_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhp stop stop_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* SETTLING DELAY
* four long-channel inverters, so the switches open about 1.9 ns after done at tt, five time
* constants of the switches into the DAC load
XMd1n d1 done vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd1p d1 done vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd3p d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd4n settled d3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd4p settled d3 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OPEN LATCH
* set once the DACs have settled, cleared only by amp falling
* The set gate also takes done, because settled lags the latch reset by the whole delay and
* amp may rise within that time after a comparator decision.
XMan amp_b amp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMap amp_b amp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMtn1 set_b settled tn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtn2 tn1 amp tn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtn3 tn2 done vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp1 set_b settled vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp2 set_b amp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtp3 set_b done vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMqn1 open set_b qn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMqn2 qn1 open_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMqp1 open set_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMqp2 open open_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbn1 open_b amp bn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbn2 bn1 open vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbp1 open_b amp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbp2 open_b open vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SWITCH DRIVER
* pass = amp & !open. closed follows pass_b, so stop is released and valid enabled only after
* the boosted switch gates have been discharged.
XMpn1 pass amp_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMpn2 pass open vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMpp1 pp1 amp_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=6.16u ps=6.16u
XMpp2 pass open pp1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=6.16u ps=6.16u
XMbbn pass_b pass vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
XMbbp pass_b pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMln closed pass_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlp closed pass_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* DAC EQUALIZERS
* The switches and the latch reset alone left 6 mV of the last held residue on the DACs when
* clk_ra rose, which moved the threshold of the next conversion by more than its residue. A small
* equalizer across each DAC clears it while clk_ra is low. It takes pass, not amp: after the hold
* clk_ra falls while amp is still high, and an equalizer on amp cleared the held residue there.
XMcn clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcp clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn1 pre_b pass rn1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMrn2 rn1 clk_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMrp1 pre_b pass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrp2 pre_b clk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMeqa outp_a pre_b outm_a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMeqb outp_b pre_b outm_b vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* DAC PRECHARGE
* Stage 2 leaves the DAC top plates near 0.44 V. Set by the first stage-1 decision (clk rising while amp is
* low) and cleared by amp, these small PMOS devices lift the idle top plates to vdd through stage 1, so the
* latch reset does not have to in the 2 ns before the amplifying fire and the gain does not depend on
* what the DACs held before. clk_ra falls before amp does, so the latch never sets during stage 2.
XMgn1 set_pre_b clk gn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgn2 gn1 amp_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgp1 set_pre_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgp2 set_pre_b amp_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkn1 charge set_pre_b kn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkn2 kn1 charge_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkp1 charge set_pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkp2 charge charge_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMhn1 charge_b amp_b hn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhn2 hn1 charge vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhp1 charge_b amp_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhp2 charge_b charge vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* small, since stage 1 gives them about 25 ns
XMcpa outp_a charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcma outm_a charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcpb outp_b charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcmb outm_b charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SWITCHES
* Boosted NMOS devices into 285 fF of DAC top plate, sized for under 400 ohm at every corner so that
* the DACs follow the latch during regeneration (stage2_tran prints the resistance). They sit at the
* DACs with the top plate on the shared middle drain, so a top plate sees one drain strip and a short stub.
Xboostp pass pass_b inp gate_p vdd vss s2_boost
Xboostm pass pass_b inm gate_m vdd vss s2_boost
XMpan outp_a gate_p inp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMman outm_a gate_m inm vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMpbn outp_b gate_p inp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMmbn outm_b gate_m inm vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
.ends
