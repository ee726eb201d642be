.subckt s2_interp inpa inma inpb inmb clk outp outm valid vdd vss

* TAIL AND INPUT PAIRS
* Each pair matches the one of s2_comp, so both DACs see the same gate load and the threshold sits at the midpoint.
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad={8u*0.19u} as={8u*0.26u} pd={2*(8u+0.76u)} ps={2*(8u+1.02u)} $ twice the tail of s2_comp for two pairs
XMIPA dip inpa tail vss sg13_lv_nmos w=1.2u l=1.2u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*(1.2u+0.34u)} ps={2*(1.2u+0.34u)}
XMIMA dim inma tail vss sg13_lv_nmos w=1.2u l=1.2u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*(1.2u+0.34u)} ps={2*(1.2u+0.34u)}
XMIPB dip inpb tail vss sg13_lv_nmos w=1.2u l=1.2u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*(1.2u+0.34u)} ps={2*(1.2u+0.34u)}
XMIMB dim inmb tail vss sg13_lv_nmos w=1.2u l=1.2u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*(1.2u+0.34u)} ps={2*(1.2u+0.34u)}

* LATCH
XMNP xp xm dip vss sg13_lv_nmos w=1u l=0.4u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)} $ 0.4 um long, since at 0.2 um the latch added about 4 mV of offset
XMNM xm xp dim vss sg13_lv_nmos w=1u l=0.4u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
XMPP xp xm vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
XMPM xm xp vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}

* RESET
XMRXP xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMRXM xm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMRDP dip clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMRDM dim clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMRT tail clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)} $ turns the pair off in reset, so no channel charge is left to leak back onto the DAC

* OUTPUT BUFFERS
* xp falls when inpa + inpb > inma + inmb, so one inverter gives outp and holds both outputs low in reset.
XMBNP outp xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMBPP outp xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
XMBNM outm xm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMBPM outm xm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}

* VALID
* Taken from the buffered outputs, so it rises two gates after the decision is on outp and outm.
XMVN1 nv outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMVN2 nv outm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMVP1 nvs outp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad={0.8u*0.2u} as={0.8u*0.34u} pd={2*(0.8u+0.2u)} ps={2*(0.8u+0.34u)}
XMVP2 nv outm nvs vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad={0.8u*0.34u} as={0.8u*0.2u} pd={2*(0.8u+0.34u)} ps={2*(0.8u+0.2u)}
XMVON valid nv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
XMVOP valid nv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}

* WIRES
cw_xp xp vss 0.7f $ 10 um of M1 and M2 in the latch
cw_xm xm vss 0.7f $ 10 um of M1 and M2 in the latch
cw_tail tail vss 0.5f $ 8 um of M1
.ends s2_interp
