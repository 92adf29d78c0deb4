* Lagoon-Stagger top level
.subckt ls_amp inp inn outp outn vcc vss

* input L-match
* Shunt L at the pad, then the DC block and the series L. Re(Zin) comes from
* rb + re + wT*Le of the Nx 10 input pair.
xlshp inp vss ls_ind l=560p
xcinp inp mp cap_cmim w=31.9u l=31.9u
* Each series cap_cmim has a bottom-plate load at its second terminal, from the Metal5-to-substrate
* coefficients (7.14 aF/um2 of area and 27.5 aF/um of edge): 10.8 fF for the 31.9 um input block.
xbpinp mp vss cparasitic c=10.8f
xlinp mp i1p ls_ind l=97p
xlshn inn vss ls_ind l=560p
xcinn inn mn cap_cmim w=31.9u l=31.9u
xbpinn mn vss cparasitic c=10.8f
xlinn mn i1n ls_ind l=97p

* input cascode
xs1 b1p b1n e1p e1n c1p c1n vcb1 ibias1 gb1 vcc vss ls_stage1
* Le is 58 pH from each emitter to the tail, of which the drawn emitter lead is about 5 pH.
xle1p l1p t1 ls_ind l=53p
xle1n l1n t1 ls_ind l=53p
* The tail inductor degenerates common mode only.
xlt1 t1 vss ls_ind l=250p

* unextracted leads of stage 1
* Each is a straight bar, L = 0.2 l (ln(2 l/(w + t)) + 0.5 + (w + t)/(3 l)) nH with l, w, t in mm.
* base: Metal2 4.8 x 0.86 um, 2.5 pH
xllb1p i1p b1p ls_ind l=2.5p
xllb1n i1n b1n ls_ind l=2.5p
* emitter: a third of the 18.5 um band (Metal2 and Metal3, 1.56 wide) and Metal3 4.8 x 1.56 um, 5 pH
xlle1p e1p l1p ls_ind l=5p
xlle1n e1n l1n ls_ind l=5p
* collector: a third of the 14.8 um PCell strap (Metal1 0.44 wide) and Metal1 4.0 x 0.8 um, 5 pH
xllc1p c1p a1p ls_ind l=5p
xllc1n c1n a1n ls_ind l=5p
* bypass return: 20 um across the 30 um Metal5 sheet, 5.1 pH, its 3 x 8.3 um tab, 0.7 pH, and the
* undrawn via stack from the gndb pad down to the ground plane, about 2 pH
xlgb1 gb1 vss ls_ind l=8p

* interstage 1
* Series L1 (xls), shunt feed L2 (xlf), DC block C1 (xcs) and series L3 (xlb), as in
* the four-reactance network. All passives were tuned on the whole chain, with the core extracted, at
* the four corners and at fast devices with 2.8 V and 125 C.
xcpad1p a1p vss cap_cmim w=9.7u l=9.7u
xls1p a1p f1p ls_ind l=866p
xlf1p f1p vcc ls_ind l=192p
xcs1p f1p g1p cap_cmim w=6.3u l=6.3u
xbps1p g1p vss cparasitic c=0.977f
xlb1p g1p i2p ls_ind l=42p
xcpad1n a1n vss cap_cmim w=9.7u l=9.7u
xls1n a1n f1n ls_ind l=866p
xlf1n f1n vcc ls_ind l=192p
xcs1n f1n g1n cap_cmim w=6.3u l=6.3u
xbps1n g1n vss cparasitic c=0.977f
xlb1n g1n i2n ls_ind l=42p

* middle cascode
xs2 b2p b2n e2 c2p c2n vcb2 ibias2 gb2 vcc vss ls_stage2
xlt2 l2 vss ls_ind l=246p

* unextracted leads of stage 2, drawn as in stage 1
xllb2p i2p b2p ls_ind l=2.5p
xllb2n i2n b2n ls_ind l=2.5p
* emitters: the Metal3 sheet across the axis (11.1 x 18.5 um), 2.7 pH, and its 4.8 x 3.0 um tab, 1.6 pH
xllt2 e2 l2 ls_ind l=4p
xllc2p c2p a2p ls_ind l=5p
xllc2n c2n a2n ls_ind l=5p
xlgb2 gb2 vss ls_ind l=8p

* interstage 2
xcpad2p a2p vss cap_cmim w=6.3u l=6.3u
xls2p a2p f2p ls_ind l=176p
xlf2p f2p vcc ls_ind l=127p
xcs2p f2p g2p cap_cmim w=22.75u l=22.75u
xbps2p g2p vss cparasitic c=6.2f
xlb2p g2p i3p ls_ind l=52p
xcpad2n a2n vss cap_cmim w=6.3u l=6.3u
xls2n a2n f2n ls_ind l=176p
xlf2n f2n vcc ls_ind l=127p
xcs2n f2n g2n cap_cmim w=22.75u l=22.75u
xbps2n g2n vss cparasitic c=6.2f
xlb2n g2n i3n ls_ind l=52p

* output cascode
xs3 b3p b3n e3 c3p c3n vcb3 ibias3 gb3 vcc vss ls_stage3
xlt3 l3 vss ls_ind l=129p

* unextracted leads of stage 3
* base: two 12.5 um branches, 1.5 um wide, 3.9 pH together, 27 um of Metal2 2.0 um wide with
* Metal3 beside it, 19.5 pH, and a 5.4 um jog to the port, 2.6 pH
xllb3p i3p b3p ls_ind l=26p
xllb3n i3n b3n ls_ind l=26p
* emitters: the Metal3 lead 21.4 x 6.0 um from the emitter sheet, 10.6 pH, taken off the tail's 140 pH
xllt3 e3 l3 ls_ind l=11p
* collector: two 45 um TopMetal2 branches, 2.0 um wide, 31 pH each, in parallel, and a 3.8 um stub
xllc3p c3p a3p ls_ind l=17p
xllc3n c3n a3n ls_ind l=17p
* bypass return: from the farthest plate 22 um across the Metal5 sheet (13 um to 42.6 um wide) to
* the field, 5 pH to 8 pH, then two TopMetal2 exits in parallel, 22 x 10.3 um (8.4 pH) north-west and
* 35 x 12 um (15 pH) south-east, 5.4 pH
xlgb3 gb3 vss ls_ind l=13p

* output network
* The two feed inductors meet at v3, which reaches vcc through 124 pH with an
* 8 ohm rsil across it. Differential signals see a virtual ground there, while common
* mode is damped, which keeps the common-mode output resistance of the CB pair positive
* near 50 GHz against the inductance of the bypass return.
xlcm v3 vcc ls_ind l=124p
xrcm v3 vcc vss rsil w=10u l=9.9u
xcpad3p a3p vss cap_cmim w=4.4u l=4.4u
xlf3p a3p v3 ls_ind l=170p
* The series cap is large so that each collector's load stays at 35 to 51 ohm over the band, where a
* 7.3 um cap gives 41 to 83 ohm (tt, model bench's network). With the smaller cap the collectors swung
* from 0.6 V to 5.4 V at 2.8 V and 125 C and the CB bases moved 81 mV.
xcop a3p op cap_cmim w=12.05u l=12.05u
xbpop op vss cparasitic c=2.36f
xlop op outp ls_ind l=17.5p
xcpad3n a3n vss cap_cmim w=4.4u l=4.4u
xlf3n a3n v3 ls_ind l=170p
xcon a3n on cap_cmim w=12.05u l=12.05u
xbpon on vss cparasitic c=2.36f
xlon on outn ls_ind l=17.5p

* bias
* icb runs from xref to xcb.
xref ibias1 ibias2 ibias3 icb vcc vss ls_ref
xcb icb vcb1 vcb2 vcb3 vcc vss ls_cbbias

* supply decoupling
xdecap1 vcc vss cap_cmim w=28.8u l=28.8u
xdecap2 vcc vss cap_cmim w=28.8u l=28.8u
xdecap3 vcc vss cap_cmim w=28.8u l=28.8u
xdecap4 vcc vss cap_cmim w=28.8u l=28.8u

* wire loads of the undrawn leads from the core's edge to each inductor
xwb1p i1p vss cparasitic c=3f
xwc1p a1p vss cparasitic c=4f
xwb2p i2p vss cparasitic c=3f
xwc2p a2p vss cparasitic c=4f
xwb3p i3p vss cparasitic c=3f
xwc3p a3p vss cparasitic c=4f
xwb1n i1n vss cparasitic c=3f
xwc1n a1n vss cparasitic c=4f
xwb2n i2n vss cparasitic c=3f
xwc2n a2n vss cparasitic c=4f
xwb3n i3n vss cparasitic c=3f
xwc3n a3n vss cparasitic c=4f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
.ends ls_amp
