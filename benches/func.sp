* Lagoon-Stagger whole circuit from a supply ramp
.include cells/ls_amp.spice

* timeline: ramp, quiet window, four kicks of 5 ns, then the tones
.param tsupply = 1u
.param tquiet = 3u
.param tkick = 3.1u
.param tslot = 5n
.param tedge = 10p
.param ttone = {tkick + 4*tslot + 0.5n}
.param ttone_edge = 100p
.param tfft = {ttone + 2.5n}
.param fbase = 8g
.param nperiods = 16
.param tstop = {tfft + nperiods/fbase + 0.1n}
.param kick = 20m
.param tone = {sqrt(0.8)*pow(10, -30/20)}

.csparam tstop = {tstop}
.csparam tquiet = {tquiet}
.csparam tkick = {tkick}
.csparam tslot = {tslot}
.csparam tfft = {tfft}
.csparam fbase = {fbase}
.csparam nperiods = {nperiods}

* Trap, not gear, for this run: at 1 ps steps gear damps a 100 GHz mode like a Q of
* about 15, which would hide a ringing kick.
.options method=trap

* The supply ramps from zero, where KLU's pivoting stalls Newton on the extracted core, so this
* deck goes back to the Sparse solver.
.options sparse

vsup vcc 0 pwl(0 0 {tsupply} {vdd})
xamp inp inn outp outn vcc 0 ls_amp

* kick and tone waveforms
vdm dm 0 pwl(0 0 {tkick} 0 {tkick+tedge} {kick} {tkick+2*tslot} {kick} {tkick+2*tslot+tedge} 0)
vcm cm 0 pwl(0 0 {tkick+tslot} 0 {tkick+tslot+tedge} {kick} {tkick+3*tslot} {kick} {tkick+3*tslot+tedge} 0)
venv env 0 pwl(0 0 {ttone} 0 {ttone+ttone_edge} 1)
btone tone 0 v = {tone}*v(env)*(sin(2*pi*3*fbase*(time-ttone)) + sin(2*pi*4*fbase*(time-ttone)) + sin(2*pi*5*fbase*(time-ttone)))

* 50 ohm sources
bsrcp srcp 0 v = v(cm) + 0.5*v(dm) + 0.5*v(tone)
bsrcn srcn 0 v = v(cm) - 0.5*v(dm) - 0.5*v(tone)
rsrcp srcp inp 50
rsrcn srcn inn 50

* 50 ohm loads to a centre tap, which floats during the second pair of kicks
rloadp outp tap 50
rloadn outn tap 50
vfloat gtap 0 pwl(0 1k {tkick+2*tslot-0.5n} 1k {tkick+2*tslot-0.48n} 1n {tkick+4*tslot-0.5n} 1n {tkick+4*tslot-0.48n} 1k)
btap tap 0 i = v(tap)*v(gtap)

* The tick's corners every 2 ps hold the step near 1 ps through the kicks and tones,
* while the ramp and the bias settling run with coarse steps.
vtick tick 0 pwl(0 0 2p 1 4p 0) td={tkick-0.1n} r=0
rtick tick 0 1k

.control
save vcc vsup#branch outp outn srcp srcn
+ xamp.xs1.cbbp xamp.xs1.cbbn xamp.xs2.cbbp xamp.xs2.cbbn xamp.xs3.cbbp xamp.xs3.cbbn
+ xamp.xs1.midp xamp.xs1.midn xamp.xs2.midp xamp.xs2.midn xamp.xs3.midp xamp.xs3.midn
+ xamp.c1p xamp.c1n xamp.c2p xamp.c2n xamp.c3p xamp.c3n xamp.e1p xamp.e1n xamp.e2 xamp.e3
+ @r.xamp.xlf1p.rs[i] @r.xamp.xlf1n.rs[i] @r.xamp.xlf2p.rs[i] @r.xamp.xlf2n.rs[i] @r.xamp.xlf3p.rs[i] @r.xamp.xlf3n.rs[i]
tran 2n $&tstop uic

set wr_singlescale
set wr_vecnames
echo "tquiet tkick tslot tfft fbase nperiods" > func_plan.txt
echo "$&tquiet $&tkick $&tslot $&tfft $&fbase $&nperiods" >> func_plan.txt
wrdata func_wave.txt v(vcc) vsup#branch v(outp) v(outn) v(srcp) v(srcn)
+ v(xamp.xs1.cbbp) v(xamp.xs1.cbbn) v(xamp.xs2.cbbp) v(xamp.xs2.cbbn) v(xamp.xs3.cbbp) v(xamp.xs3.cbbn)
+ v(xamp.xs1.midp) v(xamp.xs1.midn) v(xamp.xs2.midp) v(xamp.xs2.midn) v(xamp.xs3.midp) v(xamp.xs3.midn)
+ v(xamp.c1p) v(xamp.c1n) v(xamp.c2p) v(xamp.c2n) v(xamp.c3p) v(xamp.c3n)
+ v(xamp.e1p) v(xamp.e1n) v(xamp.e2) v(xamp.e3)
+ @r.xamp.xlf1p.rs[i] @r.xamp.xlf1n.rs[i] @r.xamp.xlf2p.rs[i] @r.xamp.xlf2n.rs[i] @r.xamp.xlf3p.rs[i] @r.xamp.xlf3n.rs[i]
.endc
.end
