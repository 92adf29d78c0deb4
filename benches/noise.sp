* Lagoon-Stagger differential noise figure at 32 GHz
.include cells/ls_amp.spice

* KLU gives wrong .noise results, so this deck goes back to the Sparse solver.
.options sparse

vsup vcc 0 {vdd}
xamp inp inn outp outn vcc 0 ls_amp

* One source drives both 50 ohm source resistors. The large resistor only gives
* the floating source a DC path and is kept silent.
vin srcp srcn dc 0 ac 1
rsrcp srcp inp 50
rsrcn srcn inn 50
rfloat srcn 0 1e12 noisy=0

* The load belongs to the measurement, so it is silent too.
rloadp outp 0 50 noisy=0
rloadn outn 0 50 noisy=0

* circuit temperature in kelvin, for the source resistors' own noise
btemp kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1 noisy=0

.control
op
let tsource = v(kelvin)
noise v(outp,outn) vin lin 1 32g 32g

* The source resistors make noise at the circuit temperature, which inoise contains.
* We subtract it and refer the rest to the IEEE reference temperature of 290 K:
* F = 1 + (inoise^2 - 4 k T Rs) / (4 k 290 Rs), with Rs = 100 ohm.
setplot noise1
let boltzmann = 1.380649e-23
let rsource = 100
let source_density = 4*boltzmann*op1.tsource*rsource
let added = inoise_spectrum^2 - source_density
let nf_db = 10*log10(1 + added/(4*boltzmann*290*rsource))
print nf_db
.endc
.end
