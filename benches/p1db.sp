* Lagoon-Stagger output 1 dB compression at 32 GHz
.include cells/ls_amp.spice

* available input power in dBm, one level for each hold
.param fin = 32g
.param hold = 6n
.param edge = 100p
.param levels = 11
.param periods = 32
.func level(k) = pwl(k, 0,-30, 1,-22, 2,-19, 3,-17, 4,-15.5, 5,-14, 6,-12.5, 7,-11, 8,-9.5, 9,-8, 10,-6)

.csparam fin = {fin}
.csparam hold = {hold}
.csparam levels = {levels}
.csparam periods = {periods}
.csparam tstop = {levels*hold + 0.1n}

* Trap runs this deck about a third faster than gear. The run starts from the
* operating point, so the cold-ramp stalls that gear avoids do not arise.
.options method=trap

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
