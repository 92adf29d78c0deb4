* Lagoon-Stagger reference start-up from a supply ramp
.include cells/ls_amp.spice

* tramp comes from the row, so it has no default here
.param tsettle = 2u
.param tafter = 3u
.csparam tramp = {tramp}
.csparam tsettle = {tsettle}
.csparam tstop = {tramp + tafter}
.csparam tstep = {min(tramp/20, 5n)}

* The supply ramps from zero, where KLU's pivoting stalls Newton on the extracted core, so this
* deck goes back to the Sparse solver.
.options sparse

* The DC value serves the operating point, the ramp the transient.
vsup vcc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xamp inp inn outp outn vcc 0 ls_amp

* idle 50 ohm terminations
rsrcp inp 0 50
rsrcn inn 0 50
rloadp outp 0 50
rloadn outn 0 50

.control
* started state at the full supply, for the check against the end of the ramp run
op
let reference = v(xamp.xref.sense_p) - v(xamp.xref.sense_n)
let stage3 = @r.xamp.xlf3p.rs[i] + @r.xamp.xlf3n.rs[i]
echo "reference stage3" > startup_op.txt
echo "$&reference $&stage3" >> startup_op.txt

save xamp.xref.sense_p xamp.xref.sense_n
tran $&tstep $&tstop uic

set wr_singlescale
set wr_vecnames
echo "tramp tsettle" > startup_plan.txt
echo "$&tramp $&tsettle" >> startup_plan.txt
wrdata startup_wave.txt v(xamp.xref.sense_p) v(xamp.xref.sense_n)
.endc
.end
