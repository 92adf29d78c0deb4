* Lagoon-Stagger CB base bias: three emitter followers with pull-downs
* iref takes icb from ls_ref (sourced from vcc, about 200 uA at tt, 27 C, flat voltage
* over rsil). Each follower base sits at VBE(CB replica) + icb/2 x Roff + VBE(follower
* replica), so the CB base is one VBE plus a temperature-flat offset.
.subckt ls_cbbias iref vcb1 vcb2 vcb3 vcc vss

* input mirror, 0.3 V of rsil degeneration for matching
xqin iref iref nein vss npn13G2 Nx=2
xrin nein vss vss rsil w=0.5u l=107u

* pull-up bias
* qpb sees the same 0.3 V over rhigh, so its 100 uA rises about 1.26x from 27 to 125 C.
* The replica then tracks the CB current, which rises with the reference.
xqpb pbias iref nepb vss npn13G2 Nx=1
xrpb nepb vss vss rhigh w=2u l=4.4u
xmpb pbias pbias vcc vcc sg13_hv_pmos w=50u l=1u ng=5 as=14.5p ad=14.5p ps=103u pd=103u
xmpx nxd pbias vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=29p ad=29p ps=206u pd=206u
xqxd nxd nxd vss vss npn13G2 Nx=2

* Each stack is a shunt regulator. The pull-up (700 uA) may fall into triode at ss_cold,
* where only about 90 mV is left above the follower base; the shunt qsh then takes less,
* while qk still forces 100 uA through roff, so the offset holds.

* stage 1
xmpu1 fb1 pbias vcc vcc sg13_hv_pmos w=350u l=1u ng=35 as=101.5p ad=101.5p ps=721u pd=721u
* CB replica, about 0.4 mA
xqsh1 fb1 nb1 vss vss npn13G2 Nx=1
* follower replica, 0.3 mA/Nx like the follower
xqfr1 fb1 fb1 n1 vss npn13G2 Nx=1
* 100 uA x 5.95 kohm = 0.6 V, rsil to cancel the 1/rsil of icb
xroff1 n1 nb1 vss rsil w=0.5u l=105.7u b=3
xqk1 nb1 iref nek1 vss npn13G2 Nx=1
xrk1 nek1 vss vss rsil w=0.5u l=106.635u b=1
xqx1 n1 nxd vss vss npn13G2 Nx=2
xcfb1 fb1 vss cap_cmim w=20u l=20u
* follower, Nx 4 at 1.1 mA
xqf1 vcc fb1 vcb1 vss npn13G2 Nx=4
* pull-down 1.1 mA at tt, 0.99 mA at ss_hot: 3.9x the worst reversed current (255 uA, make cbsweep)
* Rpd is rppd, so the sink barely moves with temperature.
xqpd1 vcb1 n1 nepd1 vss npn13G2 Nx=4
xrpd1 nepd1 vss vss rppd w=4u l=7.6u

* stage 2
xmpu2 fb2 pbias vcc vcc sg13_hv_pmos w=350u l=1u ng=35 as=101.5p ad=101.5p ps=721u pd=721u
xqsh2 fb2 nb2 vss vss npn13G2 Nx=1
xqfr2 fb2 fb2 n2 vss npn13G2 Nx=1
xroff2 n2 nb2 vss rsil w=0.5u l=107.95u b=3
xqk2 nb2 iref nek2 vss npn13G2 Nx=1
xrk2 nek2 vss vss rsil w=0.5u l=106.635u b=1
xqx2 n2 nxd vss vss npn13G2 Nx=2
xcfb2 fb2 vss cap_cmim w=20u l=20u
xqf2 vcc fb2 vcb2 vss npn13G2 Nx=4
* pull-down 1.24 mA at tt, 1.13 mA at ss_hot: 4.4x the worst reversed current (255 uA, make cbsweep)
xqpd2 vcb2 n2 nepd2 vss npn13G2 Nx=4
xrpd2 nepd2 vss vss rppd w=4u l=6.7u

* stage 3
xmpu3 fb3 pbias vcc vcc sg13_hv_pmos w=350u l=1u ng=35 as=101.5p ad=101.5p ps=721u pd=721u
xqsh3 fb3 nb3 vss vss npn13G2 Nx=1
xqfr3 fb3 fb3 n3 vss npn13G2 Nx=1
xroff3 n3 nb3 vss rsil w=0.5u l=105.7u b=3
xqk3 nb3 iref nek3 vss npn13G2 Nx=1
xrk3 nek3 vss vss rsil w=0.5u l=106.635u b=1
xqx3 n3 nxd vss vss npn13G2 Nx=2
xcfb3 fb3 vss cap_cmim w=20u l=20u
* follower, Nx 10 at 2.4 mA
xqf3 vcc fb3 vcb3 vss npn13G2 Nx=10
* pull-down 2.44 mA at tt, 2.22 mA at ss_hot: 3.3x the worst reversed current (670 uA)
xqpd3a vcb3 n3 nepd3a vss npn13G2 Nx=4
xrpd3a nepd3a vss vss rppd w=4u l=6.7u
xqpd3b vcb3 n3 nepd3b vss npn13G2 Nx=4
xrpd3b nepd3b vss vss rppd w=4u l=6.7u
.ends ls_cbbias
