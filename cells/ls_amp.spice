* Lagoon-Stagger top level
.subckt ls_amp inp inn outp outn vcc vss

* input L-match
* Shunt L at the pad, then the DC block and the series L. Re(Zin) comes from
* rb + re + wT*Le of the Nx 10 input pair.
xlshp inp vss ls_ind l=560p
xcinp inp mp cap_cmim w=31.9u l=31.9u
xlinp mp b1p ls_ind l=97p
xlshn inn vss ls_ind l=560p
xcinn inn mn cap_cmim w=31.9u l=31.9u
xlinn mn b1n ls_ind l=97p

* input cascode
xs1 b1p b1n e1p e1n c1p c1n vcb1 ibias1 gb1 vcc vss ls_stage1
xle1p e1p t1 ls_ind l=58p
xle1n e1n t1 ls_ind l=58p
* The tail inductor degenerates common mode only.
xlt1 t1 vss ls_ind l=250p
xlgb1 gb1 vss ls_ind l=15p

* interstage 1
* Series L1 (xls), shunt feed L2 (xlf), DC block C1 (xcs) and series L3 (xlb), as in
* the four-reactance network. All passives were tuned on the whole chain at the four corners.
xcpad1p c1p vss cap_cmim w=8.9u l=8.9u
xls1p c1p f1p ls_ind l=585p
xlf1p f1p vcc ls_ind l=168p
xcs1p f1p g1p cap_cmim w=6.4u l=6.4u
xlb1p g1p b2p ls_ind l=76p
xcpad1n c1n vss cap_cmim w=8.9u l=8.9u
xls1n c1n f1n ls_ind l=585p
xlf1n f1n vcc ls_ind l=168p
xcs1n f1n g1n cap_cmim w=6.4u l=6.4u
xlb1n g1n b2n ls_ind l=76p

* middle cascode
xs2 b2p b2n e2 c2p c2n vcb2 ibias2 gb2 vcc vss ls_stage2
xlt2 e2 vss ls_ind l=250p
xlgb2 gb2 vss ls_ind l=15p

* interstage 2
xcpad2p c2p vss cap_cmim w=5.0u l=5.0u
xls2p c2p f2p ls_ind l=110p
xlf2p f2p vcc ls_ind l=183p
xcs2p f2p g2p cap_cmim w=14.2u l=14.2u
xlb2p g2p b3p ls_ind l=215p
xcpad2n c2n vss cap_cmim w=5.0u l=5.0u
xls2n c2n f2n ls_ind l=110p
xlf2n f2n vcc ls_ind l=183p
xcs2n f2n g2n cap_cmim w=14.2u l=14.2u
xlb2n g2n b3n ls_ind l=215p

* output cascode
xs3 b3p b3n e3 c3p c3n vcb3 ibias3 gb3 vcc vss ls_stage3
xlt3 e3 vss ls_ind l=140p
* Stage 3's twelve bypass plates return through vias along both CB pairs, so its estimate is
* 10 pH, and the drawn return must hold it: cb_base at ff_cold reads 45 mV at 10 pH, 65 mV at 15 pH.
xlgb3 gb3 vss ls_ind l=10p

* output network
* The two feed inductors meet at v3, which reaches vcc through a small L with a
* 6 ohm rsil across it. Differential signals see a virtual ground there, while common
* mode is damped, which keeps the common-mode output resistance of the CB pair positive
* near 50 GHz against the inductance of the bypass return.
xlcm v3 vcc ls_ind l=60p
xrcm v3 vcc vss rsil w=10u l=7.4u
xcpad3p c3p vss cap_cmim w=3.0u l=3.0u
xlf3p c3p v3 ls_ind l=190p
xcop c3p op cap_cmim w=7.3u l=7.3u
xlop op outp ls_ind l=38p
xcpad3n c3n vss cap_cmim w=3.0u l=3.0u
xlf3n c3n v3 ls_ind l=190p
xcon c3n on cap_cmim w=7.3u l=7.3u
xlon on outn ls_ind l=38p

* bias
* icb runs from xref to xcb.
xref ibias1 ibias2 ibias3 icb vcc vss ls_ref
xcb icb vcb1 vcb2 vcb3 vcc vss ls_cbbias

* supply decoupling
xdecap1 vcc vss cap_cmim w=28.8u l=28.8u
xdecap2 vcc vss cap_cmim w=28.8u l=28.8u
xdecap3 vcc vss cap_cmim w=28.8u l=28.8u
xdecap4 vcc vss cap_cmim w=28.8u l=28.8u

* wire loads
xwb1p b1p vss cparasitic c=3f
xwc1p c1p vss cparasitic c=4f
xwb2p b2p vss cparasitic c=3f
xwc2p c2p vss cparasitic c=4f
xwb3p b3p vss cparasitic c=3f
xwc3p c3p vss cparasitic c=4f
xwb1n b1n vss cparasitic c=3f
xwc1n c1n vss cparasitic c=4f
xwb2n b2n vss cparasitic c=3f
xwc2n c2n vss cparasitic c=4f
xwb3n b3n vss cparasitic c=3f
xwc3n c3n vss cparasitic c=4f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
.ends ls_amp
