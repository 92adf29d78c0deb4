* Lagoon-Stagger output 1 dB compression at 32 GHz
.include cells/ls_amp.spice

* available input power in dBm, one level for each hold
.param fin = 32g
.param hold = 6n
.param edge = 100p
.param levels = 22
.param periods = 32
.func level(k) = pwl(k, 0,-30, 1,-26, 2,-22, 3,-19, 4,-17, 5,-15, 6,-14, 7,-13, 8,-12, 9,-11, 10,-10,
+ 11,-9, 12,-8, 13,-7, 14,-6, 15,-5, 16,-4, 17,-3, 18,-2, 19,-1, 20,0, 21,1)

.csparam fin = {fin}
.csparam hold = {hold}
.csparam levels = {levels}
.csparam periods = {periods}
.csparam tstop = {levels*hold + 0.1n}

vsup vcc 0 {vdd}
xamp inp inn outp outn vcc 0 ls_amp

* Each step ramps linearly in dB over one edge, so the level has no jump.
bstep step 0 v = floor(time/hold) - 1 + min(1, (time - floor(time/hold)*hold)/edge)
btone tone 0 v = sqrt(0.8)*pow(10, level(v(step))/20)*min(1, time/edge)*sin(2*pi*fin*time)

* 50 ohm sources and loads
bsrcp srcp 0 v = 0.5*v(tone)
bsrcn srcn 0 v = -0.5*v(tone)
rsrcp srcp inp 50
rsrcn srcn inn 50
rloadp outp 0 50
rloadn outn 0 50

.control
save outp outn srcp srcn
tran 1p $&tstop 0 1p

set wr_singlescale
set wr_vecnames
echo "fin hold levels periods" > p1db_plan.txt
echo "$&fin $&hold $&levels $&periods" >> p1db_plan.txt
wrdata p1db_wave.txt v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
