* Lagoon-Stagger bias reference, PTAT plus VBE, with DC start-up
* icb leaves this cell into ls_cbbias.iref: about 200 uA at tt, 27 C, a
* temperature-flat voltage over an rsil resistor, so icb x rsil stays constant.
.subckt ls_ref ibias1 ibias2 ibias3 icb vcc vss

* delta-VBE core, 250 uA a branch
* 2 x Nx 1 against 8 x Nx 2 gives VT ln 8 = 54 mV across R1. Each instance draws its own
* area (10 % sigma), so the split cuts the spread of the ratio from 14 % to 8 %.
xq1a nbase nbase vss vss npn13G2 Nx=1
xq1b nbase nbase vss vss npn13G2 Nx=1
xq2a pg nbase sense_p vss npn13G2 Nx=2
xq2b pg nbase sense_p vss npn13G2 Nx=2
xq2c pg nbase sense_p vss npn13G2 Nx=2
xq2d pg nbase sense_p vss npn13G2 Nx=2
xq2e pg nbase sense_p vss npn13G2 Nx=2
xq2f pg nbase sense_p vss npn13G2 Nx=2
xq2g pg nbase sense_p vss npn13G2 Nx=2
xq2h pg nbase sense_p vss npn13G2 Nx=2
* R1 is rppd (tc1 +170 ppm/K) so the current rises with T; rsil (+3100 ppm/K) would cancel it.
* It is split in two so that sense_p to sense_n reads half the core current times R1.
xr1a sense_p sense_n vss rppd w=2u l=0.80u
xr1b sense_n vss vss rppd w=2u l=0.80u
xm1 pg pg vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=58p ad=58p ps=412u pd=412u
xm2 nbase pg vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=58p ad=58p ps=412u pd=412u

* VBE share
* About 20 uA of VBE/R is drawn through m1 next to q2. Alone the core rises 1.37x
* from 27 to 125 C, and this falling share brings it to 1.30x.
* Rv is rppd so that only VBE sets the slope of this share.
xmv pg nx nvbe vss sg13_hv_nmos w=14u l=1u ng=2 as=4p ad=4p ps=30u pd=30u
xrv nvbe vss vss rppd w=1u l=140u

* start-up
* ms1 copies the core into sense, ms2 is a weak pull-down (a few uA). With the core off
* sense stays low and ms3 pushes current into q1; once the core runs, sense sits at vcc
* and ms3 is off (leak below 1e-7 of the reference in transient runs).
xms1 sense pg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xms2 sense vcc vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* Kept weak: a stronger injector stalled ngspice at -40 C during the ramp.
xms3 nbase sense vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* flat current for the CB offset
* qa (about 55 uA) sets nflat to one VBE and mb follows it. The current through mb is
* VBE/R2 plus a PTAT sink (qxo), which is (VBE + k VT)/rsil with k chosen flat.
xma nx pg vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82u pd=82u
xqa nx nflat vss vss npn13G2 Nx=1
xmb ncb nx nflat vss sg13_hv_nmos w=80u l=1u ng=8 as=23p ad=23p ps=165u pd=165u
* R2 is rsil on purpose: icb must follow 1/rsil.
xr2 nflat vss vss rsil w=0.5u l=340u
xmx nxd pg vcc vcc sg13_hv_pmos w=24u l=1u ng=1 as=7p ad=7p ps=49u pd=49u
xqxd nxd nxd vss vss npn13G2 Nx=1
xqxo nflat nxd vss vss npn13G2 Nx=1
xmcb ncb ncb vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=58p ad=58p ps=412u pd=412u
xmcbo icb ncb vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=58p ad=58p ps=412u pd=412u

* outputs, 1, 1 and 2 mA at tt, 27 C, into two mirror references a stage
* Wide devices, so that with only 0.5 V across them (pin at 1.9 V, 2.4 V supply)
* they lose under 2 % at ss_hot.
xmo1 ibias1 pg vcc vcc sg13_hv_pmos w=800u l=1u ng=80 as=232p ad=232p ps=1648u pd=1648u
xmo2 ibias2 pg vcc vcc sg13_hv_pmos w=800u l=1u ng=80 as=232p ad=232p ps=1648u pd=1648u
xmo3 ibias3 pg vcc vcc sg13_hv_pmos w=1600u l=1u ng=160 as=464p ad=464p ps=3296u pd=3296u

* wire loads
xwpg pg vss cparasitic c=20f
xwncb ncb vss cparasitic c=5f
.ends ls_ref
