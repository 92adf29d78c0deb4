* Lagoon-Stagger CB base excursion at full output swing
.include cells/ls_amp.spice

* 0 dBm available at 32 GHz, switched on after a quiet window
.param fin = 32g
.param pin = 0
.param ton = 0.5n
.param edge = 100p
.param thold = 8n
.param periods = 32
.csparam fin = {fin}
.csparam ton = {ton}
.csparam periods = {periods}
.csparam tend = {ton + thold}
.csparam tstop = {ton + thold + 0.05n}

vsup vcc 0 {vdd}
xamp inp inn outp outn vcc 0 ls_amp

venv env 0 pwl(0 0 {ton} 0 {ton+edge} 1)
btone tone 0 v = sqrt(0.8)*pow(10, pin/20)*v(env)*sin(2*pi*fin*(time-ton))

* 50 ohm sources and loads
bsrcp srcp 0 v = 0.5*v(tone)
bsrcn srcn 0 v = -0.5*v(tone)
rsrcp srcp inp 50
rsrcn srcn inn 50
rloadp outp 0 50
rloadn outn 0 50

.control
save outp outn xamp.xs1.cbbp xamp.xs1.cbbn xamp.xs2.cbbp xamp.xs2.cbbn xamp.xs3.cbbp xamp.xs3.cbbn
tran 1p $&tstop 0 1p

set wr_singlescale
set wr_vecnames
echo "fin ton tend periods" > cbbase_plan.txt
echo "$&fin $&ton $&tend $&periods" >> cbbase_plan.txt
wrdata cbbase_wave.txt v(outp) v(outn)
+ v(xamp.xs1.cbbp) v(xamp.xs1.cbbn) v(xamp.xs2.cbbp) v(xamp.xs2.cbbn) v(xamp.xs3.cbbp) v(xamp.xs3.cbbn)
.endc
.end
