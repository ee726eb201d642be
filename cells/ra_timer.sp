.subckt ra_timer outp outm clk trim0 trim1 trim2 done vdd vss
* RESET
XMrstinv rst clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMrstinvp rst clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrst x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BASE SEGMENT
* sets the untrimmed gain with four segments on
XMbp x outp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMbm x outm vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* TRIM SEGMENTS
* Thermometer segment k is on for code >= k. The widths grow with k because each added width
* shortens the delay less than the one before, which keeps the steps near 5%. Segments 1 to 3
* take a longer channel in place of a width below the 0.15 um minimum.
XMe1 s1 en1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM1p x outp s1 vdd sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM1m x outm s1 vdd sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe2 s2 en2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM2p x outp s2 vdd sg13_lv_pmos w=0.15u l=0.17u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM2m x outm s2 vdd sg13_lv_pmos w=0.15u l=0.17u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe3 s3 en3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM3p x outp s3 vdd sg13_lv_pmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3m x outm s3 vdd sg13_lv_pmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe4 s4 en4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM4p x outp s4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM4m x outm s4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMe5 s5 en5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM5p x outp s5 vdd sg13_lv_pmos w=0.17u l=0.13u ng=1 ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
XM5m x outm s5 vdd sg13_lv_pmos w=0.17u l=0.13u ng=1 ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
XMe6 s6 en6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM6p x outp s6 vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XM6m x outm s6 vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMe7 s7 en7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM7p x outp s7 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XM7m x outm s7 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u

* NODE CAPACITANCE
* sets the untrimmed gain near 32 against the junctions of all sixteen timer devices
XCx x vss cap_cmim w=1.5u l=1.5u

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

* WIRE LOADS
* 15 um of Metal2 across the segments
cw_x x vss 1.5f
.ends
