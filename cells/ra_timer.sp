.subckt ra_timer inp inm clk amp bias trim0 trim1 trim2 done vdd vss
* REPLICA TAIL
* A quarter of the latch, device for device, so that the replica integrates and regenerates as the
* latch does. amp takes the place of stop, which keeps the replica idle through comparator decisions.
XMtail rsrc bias vss vss sg13_lv_nmos w=5u l=0.25u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMamp rmid amp rsrc vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMclk rtail clk rmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* REPLICA INPUT PAIR
* Each side takes one half on inp and one on inm, so the replica sees the input common mode and no
* residue, and both top plates carry the same load and kick.
XMipp sm inp rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMipm sm inm rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMimp sp inp rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMimm sp inm rtail vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* REPLICA CROSS-COUPLED PAIRS
XMnp fp fm sp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnm fm fp sm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpp fp fm head vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpm fm fp head vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* header always on, for the latch's drop
XMhead head vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* REPLICA RESET
XMrop fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrom fm clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMreq fp clk fm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrdp sp clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMrdm sm clk vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u

* REPLICA LOAD
* a quarter of the latch output with both DACs, about 150 fF a side
XClp fp vss cap_cmim w=9.5u l=9.5u
XClm fm vss cap_cmim w=9.5u l=9.5u

* IMBALANCE
* Extra load on fm, so fp always falls first. The replica decides when its imbalance has grown to
* the detection level, and the latch's gain at that instant is set by the ratio of the two.
XCfix fm vss cap_cmim w=4.1u l=4.1u

* TRIM SEGMENTS
* Segment k joins fm for code >= k through a PMOS to vdd. A higher code adds imbalance, fires
* done earlier and lowers the gain.
XCt1 fm s1 cap_cmim w=1.14u l=1.14u
XMe1 s1 en1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCt2 fm s2 cap_cmim w=1.14u l=1.14u
XMe2 s2 en2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCt3 fm s3 cap_cmim w=1.14u l=1.14u
XMe3 s3 en3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCt4 fm s4 cap_cmim w=1.14u l=1.14u
XMe4 s4 en4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCt5 fm s5 cap_cmim w=1.14u l=1.14u
XMe5 s5 en5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCt6 fm s6 cap_cmim w=1.14u l=1.14u
XMe6 s6 en6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCt7 fm s7 cap_cmim w=1.14u l=1.14u
XMe7 s7 en7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* DETECT
* The first inverter takes its supply from fm, so it switches on the difference of the outputs and
* not on their common mode. Its twin on the other side keeps the outputs' load equal.
XMdetn split fp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMdetp split fp fm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtwinn twin fm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtwinp twin fm fp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb1n split_b split vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMb1p split_b split vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMb2n done split_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMb2p done split_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* TRIM DECODE
* en1 = !(t0|t1|t2)
XMd1n1 en1 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd1n2 en1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd1n3 en1 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd1p1 d1a trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd1p2 d1b trim1 d1a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd1p3 en1 trim2 d1b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* en2 = !(t1|t2)
XMd2n1 en2 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd2n2 en2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd2p1 d2a trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd2p2 en2 trim2 d2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* en3 = !(t2|t1&t0)
XMd3n1 en3 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd3n2 en3 trim1 d3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd3n3 d3a trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd3p1 d3b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd3p2 en3 trim1 d3b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd3p3 en3 trim0 d3b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* en4 = !t2
XMd4n en4 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd4p en4 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* en5 = !(t2&(t1|t0))
XMd5n1 en5 trim2 d5a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd5n2 d5a trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd5n3 d5a trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd5p1 en5 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd5p2 d5b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd5p3 en5 trim0 d5b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* en6 = !(t2&t1)
XMd6n1 en6 trim2 d6a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd6n2 d6a trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd6p1 en6 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd6p2 en6 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* en7 = !(t2&t1&t0)
XMd7n1 en7 trim2 d7a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd7n2 d7a trim1 d7b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd7n3 d7b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMd7p1 en7 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd7p2 en7 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd7p3 en7 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
