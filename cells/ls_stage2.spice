* Lagoon-Stagger middle cascode
.subckt ls_stage2 bp bn em cp cn vcb ibias gndb vcc vss

* CE pair
* Nx 10 at 5 mA, 0.5 mA/Nx like the mirror input (hbt tables, tt, VCE 0.45 V)
xcep midp bp em vss npn13G2 Nx=10
xcen midn bn em vss npn13G2 Nx=10

* CB pair
* Nx 8 at 5 mA, 0.63 mA/Nx (hbt tables, tt, VCE 1.2 V, the highest listed; func reads about 2 V)
xcbp cp cbbp midp vss npn13G2 Nx=8
xcbn cn cbbn midn vss npn13G2 Nx=8

* CB base feed and bypass
* The bypass is split into small plates so each resonates well above the band. The 3 ohm
* in series with the plates damps the return inductance of gndb, which otherwise turns the
* common-mode output resistance negative near 50 GHz.
xrcbp vcb cbbp vss rsil w=2u l=6u
xrcbn vcb cbbn vss rsil w=2u l=6u
* The tie (about 0.8 ohm) makes the joined bases a virtual ground for the differential
* signal, so only even harmonics reach the bypass and the follower.
xrtie cbbp cbbn vss rsil w=20u l=1u
xrdampp cbbp cbbpd vss rsil w=10u l=3.1u
xrdampn cbbn cbbnd vss rsil w=10u l=3.1u
xbypp1 cbbpd gndb cap_cmim w=13u l=13u
xbypp2 cbbpd gndb cap_cmim w=13u l=13u
xbypp3 cbbpd gndb cap_cmim w=13u l=13u
xbypp4 cbbpd gndb cap_cmim w=13u l=13u
xbypn1 cbbnd gndb cap_cmim w=13u l=13u
xbypn2 cbbnd gndb cap_cmim w=13u l=13u
xbypn3 cbbnd gndb cap_cmim w=13u l=13u
xbypn4 cbbnd gndb cap_cmim w=13u l=13u

* base bias mirror, 1:5
* xqbuf supplies the CE base currents, so ibias loses only its own base current.
* The reference base resistor is 5 times each CE feed resistor, so the feed
* drops match and beta falls out.
* Two reference instances average their area draws (10 % sigma each).
xqref1 ibias refb refe vss npn13G2 Nx=1
xqref2 ibias refb refe vss npn13G2 Nx=1
xqbuf vcc ibias bias vss npn13G2 Nx=1
xrbleed bias vss vss rsil w=0.5u l=36.635u b=38
xrrefb bias refb vss rsil w=0.5u l=18.235u b=4
* Rrefe is 5 times the emitter-path resistance of one CE side (twice the series R of Lt), plus
* about 6 ohm that offsets the extra self-heating of the references, whose VCE is near 1.7 V.
xrrefe refe vss vss rsil w=4u l=20.98u
* The feed resistors also load the interstage and set its Q.
xrfeedp bias bp vss rsil w=0.5u l=17.70u
xrfeedn bias bn vss rsil w=0.5u l=17.70u
* dominant pole of the xqref-xqbuf loop
xccomp ibias vss cap_cmim w=26u l=26u

.ends ls_stage2
