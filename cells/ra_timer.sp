.subckt ra_timer outp outm clk trim0 trim1 trim2 done vdd vss
* RESET
XMrstinv rst clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMrstinvp rst clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrst x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* COMMON MODE
* A MIM from each output averages them on cm, so the timer devices see the common mode only and the
* trip does not depend on the residue. cm is reset with the latch to lvl, one diode drop of a
* timer-like PMOS below vdd, so the timer starts to conduct as soon as the outputs fall and the trip
* follows |Vtp|. The reference sink takes about 1 uA.
XCcp outp cm cap_cmim w=3.6u l=3.6u
XCcm outm cm cap_cmim w=3.6u l=3.6u
XMcmr cm clk lvl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlvd lvl lvl vdd vdd sg13_lv_pmos w=2u l=0.39u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlvs lvl vdd vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* BASE SEGMENT
* Long channels, so that the timer node needs the whole integration and the start of regeneration to
* reach the inverter's threshold
XMb x cm vdd vdd sg13_lv_pmos w=2.4u l=0.39u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* TRIM SEGMENTS
* Thermometer segment k is on for code >= k. Minimum width, with the channel length setting each
* segment's share, because one step of 5% is only about 20 ps of regeneration at tt.
XMe1 s1 en1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM1 x cm s1 vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe2 s2 en2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM2 x cm s2 vdd sg13_lv_pmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe3 s3 en3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM3 x cm s3 vdd sg13_lv_pmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe4 s4 en4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM4 x cm s4 vdd sg13_lv_pmos w=0.15u l=0.75u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe5 s5 en5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM5 x cm s5 vdd sg13_lv_pmos w=0.15u l=0.74u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe6 s6 en6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM6 x cm s6 vdd sg13_lv_pmos w=0.15u l=0.74u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe7 s7 en7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM7 x cm s7 vdd sg13_lv_pmos w=0.15u l=0.76u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* NODE CAPACITANCE
* sets the untrimmed gain
XCx x vss cap_cmim w=8.5u l=8.5u

* OUTPUT
* High threshold, weak long NMOS: the later trip raises the timer's share of the gain and
* moves with |Vtp|, which slows the fall of gain with temperature.
XMx1n done_b x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMx1p done_b x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMx2n done done_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMx2p done done_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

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
