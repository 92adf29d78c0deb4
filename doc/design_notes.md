# Design notes

Each entry is a failure met while the design was built, with its cause and the fix that went in.
Figures up to the section on the drawn core are from schematic ngspice runs with the SG13G2 models, at
the corner named. Later figures say whether they come from the schematic or the extracted core.

## Stages and networks

**Input shunt L grounded the stage-1 bases.** The first L-match put the DC block ahead of the shunt
inductor, so the inductor shorted the base bias to ground and stage 1 was off (bases at 12 mV, tt).
The shunt inductor now sits at the pad, then the DC block, then the series inductor into the base.

**Stage currents 15 % to 20 % low at tt.** A 1:12 and 1:14 mirror from an Nx 1 reference into Nx 10 and
Nx 8 CE devices ran them at another density, and the reference device heated more (about 1.7 V across
it under the base-current buffer). Correcting all of it with the reference's emitter resistor made the
ratio move 1.5 times at 125 C, because rsil rises 31 % there and the inductors' series resistance does
not. The CE area ratio now equals the current ratio (1:10 for stages 1 and 2, 1:14 for stage 3), and the
reference emitter resistor is N times one CE side's emitter-path resistance plus about 12 ohm for the
self-heating. The currents still rise 1.45 times from tt to ss_hot instead of 1.3 times, which helps
compression.

**70 dB of gain with 12 dB of ripple.** The first interstages had too much Q. The stage-2 and stage-3
base feed resistors (rsil, 260 ohm and 56 ohm a side) now act as the loading resistor of each
four-reactance network (the rpi2 of the network), and every passive was tuned on the whole chain, source
to load, at all four corners at once.

**Common-mode output reflection above 1.** With a 15 pH bypass return, |Scc22| reached 1.018 at 55 GHz
(tt). In common mode both CB bases of a stage return through the same inductance, so each base sees
twice it, and an inductive CB base gives the CB a negative output resistance. A 3 ohm rsil in series
with the bypass plates fixed it against ideal bias sources. More than about 4.5 ohm turns the
differential output resistance negative instead.

**The common-mode problem came back with the real followers.** |Scc22| was 1.013 to 1.029 near 48 GHz,
because the ideal stand-in had terminated the CB base through the series rsil and the follower does not.
A larger series rsil or more plates on vcb made it worse. The two output feed inductors now meet at a node
(v3) that goes to vcc through 60 pH in parallel with 6 ohm of rsil. The differential signal sees a
virtual ground there, and common mode is damped. |Scc22| then stays at or below 0.997 above 5 GHz at every
corner with 0 pH, 10 pH and 20 pH returns. It exceeds 1 again at 35 pH (1.09 at ss_hot near 50 GHz), so
the bypass return must be drawn at 20 pH or less.

**CB bases moved 50 mV to 61 mV at full swing.** With 0 dBm in at 2.8 V and -40 C, the first cut's
cbbase run read 50.3 mV at tt and 61.4 mV at ff_cold, against 50 mV (signoff run, schematic). Nearly
all of it was 32 GHz and 96 GHz ripple, in antiphase on the two bases of a pair, driven through each
side's own bypass. A 0.8 ohm rsil now ties each pair's bases, which makes them a virtual ground for the
differential signal. That left even harmonics in common mode (stage 3 at ff_cold: 22 mV at 64 GHz and
26 mV at 128 GHz), which flow through the bypass return, so the excursion was still 65 mV at ff_cold
with a 15 pH return. Stage 3's bypass return is now estimated at 10 pH, because its twelve plates run
along both CB pairs with their own return vias, and the layout must hold that figure. The bench then
reads 33 mV at tt and 45 mV at ff_cold (signoff sim cbbase, schematic). Without the 3 ohm damping
resistors the excursion rose to 71 mV, so they stay.

**Duplicate instance names in stage 3.** The CB devices and the first bypass plates were both named
xcbp1 and xcbp2. The plates are now xbypp and xbypn.

## Reference and CB bias

**The core rose 1.37 times from 27 C to 125 C.** A delta-VBE core over rppd alone rises faster than T,
because the Nx 1 diode's emitter resistance and the base currents add to delta VBE. A VBE share (a VBE
over rppd, about 13 % of the core current at 27 C) is drawn from the PMOS diode node, which brings the
law to 1.30 times.

**icb fell 8 % over temperature after the PMOS mirrors were shortened to 1 um.** Its PTAT share came from
a PMOS ratio whose reference had changed. The share device was widened from 12 um to 24 um, and icb times
rsil is now flat within 1.4 % over every corner.

**Start-up stalled ngspice at ss_cold.** The first injector (w 1 um, l 2 um) drove the core hard while
vcc was still at 1.3 V at -40 C, and the run stopped with "timestep too small". A weaker injector
(w 0.5 um, l 4 um) still starts every corner on a 10 ns ramp.

**Cold HBTs at zero current stalled the supply ramp.** At -40 C, runs with the reference and the CB bias
stopped with "timestep too small" on self-heating HBTs that were still off. Gear integration with
reltol=1e-4 runs every case, so the sign-off configuration sets both for every simulation.

**The CE collector-emitter voltage fell 80 mV from ss_cold to ss_hot.** The CB replica ran on a current
proportional to icb, which falls 1.31 times to 125 C while the CB current rises 1.3 times, and the
follower replica ran at another density than the follower. The replica's pull-up now comes from an
rhigh-degenerated copy that rises about 1.26 times to 125 C, and an extra sink through the follower
replica matches its density to the follower. The spread over corners is now about 25 mV.

**A PMOS pull-up has no room at ss_cold.** Only 80 mV to 100 mV is left above the follower base at
2.4 V and -40 C, where an hv PMOS gives 40 % to 80 % of its saturated current. The offset resistor's
current no longer comes through the pull-up. A shunt npn (the CB replica) takes the pull-up's excess and
a separate sink sets the offset current, so a pull-up in triode moves only the replica's VBE.

**Pull-downs proportional to icb were too weak when hot.** icb falls 1.31 times to 125 C, where the
reversed base current peaks, so a pull-down following it would have needed 2.1 mA at tt for stage 3. The
pull-downs are npn sinks over rppd at the offset node, which barely move with temperature (2.44 mA at tt,
2.22 mA at ss_hot for stage 3).

**The bias chain has no DC operating point from a cold start.** ngspice's gmin stepping fails on the
reference and CB bias with stand-in loads, and at tt, 2.8 V, 125 C it fails even with node sets. Start-up
is therefore always shown from a supply ramp with every node discharged. In the whole amplifier the
operating point converges and the startup bench uses it as the started state it checks against.

**ls_cbbias needs two currents that icb cannot give.** Its only input is icb, which falls 1.31 times
from 27 C to 125 C because it follows 1/rsil. The replica pull-up must rise with the CB current, and the
pull-downs must not fall where the reversed base current peaks (hot). Both are therefore set by a VBE
over a resistor of another kind: rhigh for the pull-up bias (rises about 1.26 times to 125 C) and rppd for
the pull-down sinks (nearly flat). These are the only resistors outside ls_ref that are not rsil, and
each carries its reason in the netlist. A port carrying a copy of the reference current would let them
go back to rsil.

## Margins and the drawn core

**CB bases moved 81 mV hot.** cbbase at 2.8 V and 125 C with ff_cold's process read 80.7 mV (schematic).
Stage 3's collectors swung from 0.58 V to 5.35 V at 0 dBm in, so each CB saturated at the trough and
avalanched at the peak, and the pair's even-harmonic base current (28 mV at 64 GHz and 32 mV at 128 GHz
on the bases) flowed through the 10 pH bypass return. More bypass plates and less damping changed
nothing, because the return's reactance dominates above the plates' resonance near 29 GHz. The fix is at
the swing: the output series capacitor went from 7.3 um to 9 um and then 10.5 um, which lowers the load
at the collectors from about 125 ohm to about 80 ohm. Stage 3 then read 34 mV at 9 um (schematic, short
run). Stage 1, overdriven by the 0 dBm input, read 49 mV with a 15 pH return and 35 mV with 7.5 pH, so
its drawn return (a Metal5 sheet under the plates, about 8 pH) is what holds it.

**Mismatch moved every CB base at once.** At ss_hot the 20 fixed-seed samples spread from 16.1 dB to
19.2 dB (schematic, before the networks were retuned). In the worst sample (seed 7) all three vcb fell
55 mV to 60 mV, which left stage 3's CE at 0.43 V. Switching off mismatch in ls_ref alone removed the
shift: icb, and so the CB offset, follows the area draws of the reference core and the PMOS mirrors of
ls_ref. The Nx 1 mirror references of the stages are now two instances each (the ratios are 1:5 and 1:7
and ibias doubles), and the reference core is 2 x Nx 1 against 8 x Nx 2.

**The reference fell 5.6 % after its core was split.** At the lower densities the emitter resistance adds
less to delta VBE, so stage 3 ran at 13.2 mA instead of 13.9 mA at tt. R1 was shortened from 0.845 um to
0.80 um.

**Extracted runs were ten to twenty times slower.** Magic writes every gate finger and every rsil stripe
as its own device, so ls_cbbias came out with 120 PMOS fingers and the stage cells with about 150 rsil
stripes, all of them compiled models. One sp run took 30 s instead of 1.4 s, and one cbbase run 30 min.
The configuration now uses KLU (the noise deck goes back to the Sparse solver, because KLU gives wrong
.noise results), and layout/reduce.py merges the fingers and stripes of Magic's netlist back into the
schematic's devices, keeping every capacitor, for the main configuration. A cbbase run now takes 4 min.
The four cells' own configurations still simulate Magic's netlist as it is.

**The kit's bent rsil is drawn as separate stripes.** The PCell's segments are stripes joined by Metal1
through their contact heads, not poly bends, so each joint simulates about 0.6 um longer than the
model's bend. The ratioed resistors of ls_cbbias use stripes of about 107 um, which keeps the error
under 0.5 %. layout/reduce.py folds the heads into the merged resistor's length, so its resistance
equals that of the stripes in series (0.05 % for three 10 um stripes).

**Stage 3's first layout hid tens of pH.** The p and n CE emitters of a row were 34 um apart, the far CE
base was fed through 66 um of 0.5 um metal (about 70 pH and 14 ohm), and the twelve plates sat in a row
on an 85 um Metal5 sheet (about 25 pH of return). C-only extraction sees none of it. Stage 3 is now two
stage-2 units, mirrored and cross-coupled: the four emitters share one sheet with p and n 9.6 um apart,
the bases cross in an X at the centre, the plates sit 4 x 3 over the quad, and each CB pair is tied at
its end of the axis. Its collectors now carry 19 fF to 21 fF each, above the 6 fF budget, which the
output network absorbs.

**Common-mode reflection above 1 with a long stage-3 return.** With the stage-3 return at 30 pH,
|Scc22| reached 1.057 near 45 GHz at ss_hot (extracted core). It stays at or below 0.983 up to 20 pH. The
return is therefore drawn to leave the plate sheet on a short, wide path: the field between the p and n
plate columns is stitched to TopMetal2 exits at the north-west and south-east edges, about 13 pH from the
farthest plate in all, and that estimate sits beside xlgb3 in ls_amp.spice.

**Stage 3's CB bases moved 57 mV hot with a 25 pH return.** With the networks of the schematic tuning on
the extracted core, cb_base_hot at ff_cold read 45.3 mV at a 10 pH stage-3 return and 57.4 mV at 25 pH.
An output series capacitor of 12 um instead of 10.5 um lowered the collector swing again (39.7 mV at
10 pH, 0.4 dB less gain at tt), and the networks were then retuned around it at every corner.

**The extracted supply ramp would not finish.** func with the reduced core ran past signoff's 30 minute
limit at tt, where the schematic takes 4 minutes. Newton needed about 38 iterations a time point while
the supply ramped from zero, against 3 for the schematic, and the stall came from KLU's pivoting (the same
netlist with the Sparse solver runs the first 0.25 us in 453 iterations). func and startup, the two decks
that ramp the supply, now select the Sparse solver; func then takes 4.5 minutes.

**Bent resistors broke EXTB.b and LVS.** The stripes of a bent rsil at a 1.0 um pitch left their
EXTBlock shapes 0.14 um apart, under the rule's spacing. The stage cells now pitch their stripes at
0.86 um so that the EXTBlocks merge, and ls_cbbias draws one EXTBlock over its whole resistor block. With
43.4 um stripes, LVS paired each bleed stripe with the bent feed resistor and simulated it about 1 % short;
stripes of 36.6 um (stages 1 and 2) and 34.0 um (stage 3) avoid it.

**Magic hung on a near miss.** Extraction of ls_stage1 stalled for minutes on a Metal1 piece 0.05 um from
a ptap's Metal1. The two shapes now overlap properly.

**A cleaner floating-node model fell under signoff's capacitance rule.** Magic ties each floating metal
piece to ground through 1e15 ohm. Replacing those nodes by the coupling they carry (a star-mesh
transform) left ls_stage1 with 163 fF of wiring against Magic's 394 fF, under the half that signoff
requires of a project's own extraction, so layout/reduce.py keeps them as Magic writes them.

**The stage-3 gndb exits cost collector capacitance.** Crossing the cp and cn lanes with the TopMetal2
exits raised cp from 17.3 fF to 19.3 fF and cn from 18.1 fF to 20.5 fF, which the networks were retuned
around. The exits were kept, because they bring the return from about 30 pH to about 13 pH.

**Two drawings at once broke each other.** With a third planted fault, signoff rebuilt the layout for
two faults in parallel, and one build stopped in the kit's PCell library: it preprocesses its modules
into fixed file names in the temp folder and deletes them after loading, so the other run found its file
gone. layout/ls_core.py now gives the library a temp folder of its own for each run. Six concurrent
drawings then finished, each with the same cells and polygon counts as a single run.

## Crossed corners

`make crossed` runs each block's shortest bench once at the crossings inside the specification's range
(sweeps/crossed_corners.toml): sp for the stages and networks, startup with a 10 ns ramp for ls_ref,
and cbbase at 2.8 V, -40 C and 125 C for ls_cbbias, on the extracted core. The table is from the run of
2026-12-20 after the retune below.

| corner | process, supply, temperature, passives / HBTs | s21_min (dB) | ripple (dB) | s11_max (dB) | cm_gain (dB) | startup error (%) | cbbase -40 C / 125 C (mV) |
|---|---|---|---|---|---|---|---|
| fh_low | ff, 2.4 V, 125 C, bcs / bcs | 26.73 | 2.67 | -10.78 | -11.52 | 0.0001 | 32.4 / 44.1 |
| fh_high | ff, 2.8 V, 125 C, bcs / bcs | 26.68 | 2.83 | -10.65 | -12.53 | 0.0001 | 32.4 / 44.1 |
| sc_high | ss, 2.8 V, -40 C, wcs / wcs | 20.51 | 1.51 | -10.93 | -13.75 | 0.0002 | 27.9 / 23.1 |
| hw_pb_hot | ss, 2.4 V, 125 C, bcs / wcs | 18.59 | 2.50 | -15.80 | -12.62 | 0 | 26.2 / 21.2 |
| hw_pb_cold | ss, 2.4 V, -40 C, bcs / wcs | 20.13 | 1.22 | -11.68 | -14.51 | 0.0001 | 26.2 / 21.2 |
| hb_pw_cold | ff, 2.8 V, -40 C, wcs / bcs | 26.80 | 1.27 | -8.60 | -12.76 | 0.0002 | 35.0 / 49.0 |
| hb_pw_hot | ff, 2.4 V, 125 C, wcs / bcs | 27.27 | 2.70 | -10.56 | -10.74 | 0 | 35.0 / 49.0 |

K stays above 4e4 and |delta| at 0.741 at every crossing. cbbase fixes the supply and temperature, so
each pair of crossings that differ only there reads alike. Every row holds at every crossing. The
closest is cb_base_hot at fast HBTs with slow passives, 49.0 mV against 50 mV.

**The fast, hot, high-supply crossing had 3.06 dB of ripple.** Before the retune, fh_high read 3.06 dB
against 3 dB, because the gain at 24 GHz rose above the rest of the band there, and the networks had
been tuned at the four locked corners only. The case is the project's row flatness_fast_hot (ff_cold's
process at 2.8 V and 125 C). Three attempts were made on the sp decks of the extracted core at the four
locked corners and fh_high, each evaluated whole:

1. Pairs of elements from a linear guess (xcs1 with xlf3, xls1 with xlf3, xlf1 with xlf3) brought
   fh_high to 2.61 dB to 2.86 dB, but ss_hot's ripple rose to 2.32 dB to 2.65 dB. Lowering xlf3 flattens
   24 GHz at fh_high and lifts ss_hot's 37 GHz peak above its 31 GHz dip.
2. A simplex search over xlf3, xlb1 and xls1 reached 2.94 dB at fh_high with 2.24 dB at ss_hot.
3. A linear model of the whole in-band S21 at the five corners, from 3 % steps of 16 elements, searched
   exactly for the best one to three elements, predicted each candidate within about 0.02 dB. The chosen
   change is xcpad1 9.8 um to 9.7 um, xcpad3 4.2 um to 4.4 um and xlf3 177 pH to 170 pH: fh_high reads
   2.83 dB. A flatter candidate (xlf1 up, xlf2 down) put cb_base_hot at the fast-HBT, slow-passive hot
   crossing at 50.1 mV, because that figure follows the gain near 32 GHz, so it was left.

The ripple at tt and ss_cold fell (1.37 dB, 1.57 dB) and rose at ss_hot (2.25 dB) and ff_cold (1.82 dB).
flatness_fast_hot is met and has left signoff/pending.

## Lead and return estimates at half and twice their value

Extraction gives capacitance only, so every lead and return inductance of the core is an estimate in
ls_amp.spice (xllb, xllc, xlle, xllt and xlgb, 19 elements). `make returns` reruns cbbase at ff_cold's
process and 2.8 V, and sp at tt, with all of them scaled together (run of 2026-12-20 after the retune of
the crossed-corner section, extracted core).

| estimates | cbbase, -40 C (mV) | cbbase, 125 C (mV) | sp at tt: s21_min, ripple (dB) | k_min, cm_gain_max (dB) |
|---|---|---|---|---|
| half | 22.7 | 28.3 | 24.16, 2.22 | 7.4e4, -12.3 |
| as estimated | 32.4 | 44.1 | 24.59, 1.37 | 1.0e5, -12.6 |
| twice | 37.2 | 59.8 | 24.74, 1.87 | 1.4e5, -13.2 |

The locked cb_base row (-40 C) holds with every estimate doubled. cb_base_hot does not: at twice the
estimates the stage-3 bases move 59.8 mV at 125 C, over its 50 mV. The stage-3 return (13 pH, 26 pH
doubled) sets it, so the design holds cb_base_hot only while the drawn return is within about 1.4 times
its estimate. This failure stands until the stage-3 return is drawn shorter or the collector swing is
lowered further. sp at tt keeps every locked row at half and twice the estimates. With every estimate
halved, the same sp run at tt's process, 2.8 V and 125 C (flatness_fast_hot's conditions, which signoff
sim also evaluates) reads 3.36 dB of ripple. No row holds the estimates at half, so this is recorded and
not mended.

## Pull-down sizing

The reversed base current of each stage's CB pair was swept at 2.8 V from -40 C to 125 C, quiescent and
with a 0.6 V peak swing at 32 GHz on the collectors (`make cbsweep`, sweeps/cb_reverse.sp, hbt bcs, which
reversed the most: 476 uA against 393 uA typ and 273 uA wcs for the stage-3 pair at 125 C). The worst case
is hot at full swing in every stage.

| stage pair | quiescent, 125 C (uA) | full swing, 125 C (uA) | pull-down at ss_hot (mA) | ratio |
|---|---|---|---|---|
| 1 | 173 | 255 | 0.99 | 3.9 |
| 2 | 173 | 255 | 1.13 | 4.4 |
| 3 | 420 | 670 | 2.22 | 3.3 |

The pull-downs were sized on a first run with the earlier stage currents (6 mA, 7 mA and 2 x 7 mA a side,
296 uA, 335 uA and 670 uA), so they hold at least 3.3 times the worst case. The sweep drives each pair at
its nominal current. The stage currents at ss_hot run higher than nominal, so the hot reversed currents
are somewhat optimistic there.

## DC stack at the corners

func prints the stack after the supply ramp has settled (signoff run of 2026-12-20, extracted core and
schematic ls_ref). Currents are per side, from the collector-feed inductors, and each voltage is the
lower side's.

| corner | pdc (mW) | stage 1 (mA) | stage 2 (mA) | stage 3 (mA) | VCE CE1 / CE2 / CE3 (V) | VCE CB1 / CB2 / CB3 (V) |
|---|---|---|---|---|---|---|
| tt | 153.2 | 4.91 | 4.89 | 13.71 | 0.500 / 0.511 / 0.477 | 1.99 / 2.04 / 2.00 |
| ss_hot | 195.5 | 7.05 | 7.09 | 20.22 | 0.452 / 0.463 / 0.408 | 1.79 / 1.86 / 1.80 |
| ss_cold | 101.8 | 3.44 | 3.44 | 9.61 | 0.506 / 0.511 / 0.487 | 1.82 / 1.85 / 1.83 |
| ff_cold | 128.5 | 3.51 | 3.54 | 9.68 | 0.541 / 0.551 / 0.527 | 2.18 / 2.21 / 2.19 |

## The gain model

model/ls_model.py works on one half circuit. Stage 1's base current comes from the source through the
input L-match, its collector current is that times the stage's current gain, each interstage turns a
collector current into the next base voltage by equation (1) of Section III of "Analysis and design of a
high-gain 100-180-GHz differential power amplifier in 130 nm SiGe BiCMOS", each later stage turns it back
into a collector current by its transconductance, and the output network carries stage 3's current into
50 ohm. The pad and wire at node A are counted with the CB output capacitance (Z_mu1), the collector lead
with L1, and the C1 bottom plate and base lead with Z_pi2 and L3. Against a ladder of the same elements
this folding costs 0.08 dB at 32 GHz in interstage 1 at tt. The element values are the kit's models of
the very instances in cells/ls_amp.spice, each simulated alone at the corner (model/simulate.py).

Each stage is fitted as one compound transistor: rb, then rpi and Cpi across the CE junction, re in the
emitter, Cmu to the CE collector (whose current the CB passes on), cbase from the base wiring to ground,
the CB's delay, and the CB output capacitance and resistance. The fit runs on the differential two-port
of the stage cell alone (extracted), held at the amplifier's operating point, from 16 GHz to 48 GHz.

**Twelve ports stalled ngspice's sp.** The first stage deck held all three stages on twelve ports, and sp
ran over five minutes for two frequencies without finishing. Each stage now has a deck of its own with
four ports, which takes under a second.

**The fit traded gm against re.** With the emitter at AC ground, gm and re set the low-frequency
transconductance together, so the fit drove re to its lower bound and gm to 0.11 S where the device has
0.158 S at 4.9 mA (tt). gm is now held at the VBIC card's own value at the operating point, summed over a
side's CE devices, and re comes out at 2.7 ohm (the card's RE for Nx 10 is 2.85 ohm).

**Stage 1's emitter inductance was applied to the wrong currents.** The first model was 0.81 dB low at
tt at 32 GHz. Fitted with its emitter grounded and then given Le, stage 1 came out 0.74 dB below its own
simulation with Le in place, and its input susceptance 46 % low. The CB's delay had been put on the
current in Le, and every base capacitance had been put across the junction, where Le multiplies it by
one plus beta. Now only the CE's own current flows in Le, the CB adds the delay after it, and the base's
capacitance is split into Cpi, Cmu and cbase. Stage 1 is fitted with the amplifier's own Le and Lt in its
emitters, which tells the three apart. For stages 2 and 3 the common emitter is a virtual ground, so
cbase is held at zero there and Cpi takes it. The fits now miss their two-ports by 0.9 % to 2.5 %, and
the model's gain error at 32 GHz is 0.04 dB (tt), 0.24 dB (ss_hot), 0.07 dB (ss_cold) and 0.06 dB
(ff_cold) (model_gain in the signoff run of 2026-12-20, extracted core, after the network retune), and
at most 0.29 dB over the 90 points of doc/grids.md.

**gmin stepping was read as a failed run.** The first model bench refused every amplifier run, because
ngspice's gmin stepping reports "singular matrix" on its way to an operating point. That note is no
longer an error. The other way round, a print of a vector that does not exist is only a warning in
ngspice, so that warning now fails the run, and a test feeds the bench such a deck.

**ngspice's notes split the printed operating point.** At 10 of the 90 grid points a value was missing
from the log, because ngspice writes its notes to stderr unbuffered, and they landed inside the printed
lines. The two streams are kept in separate files now, and both are searched for errors.

**The noise figure is set by stage 2, not stage 1.** The noise bench reads 12.09 dB at tt where a
model of stage 1 alone gave 2.7 dB. Its deck, run by hand with ngspice's per-device noise summary at
32 GHz (tt, extracted core, 2026-12-20), puts 81 % of the output noise in stage 2: 66 % in its CE pair (base
resistance 25 %, collector shot noise 22 %, emitter resistance 8 %) and 12 % in its 256 ohm feed
resistors. The source resistors make 6.4 %, the top-level inductors 5.8 % and stage 1 3.9 %. Interstage 1
leaves stage 2 facing 5.2 - j82 ohm (differential) against its input of 28 - j88 ohm, so the source,
input network, stage 1 and interstage 1 give only 1.3 dB of available gain at stage 2's bases (6.4 dB at
24 GHz down to -2.6 dB at 40 GHz). With every device behind stage 1 silenced, the bench reads 2.35 dB.
The model now adds stage 2 by Friis' formula, behind the available gain up to its base. After the
network retune it reads 11.0 dB at tt, where the noise bench reads 11.93 dB (signoff run of 2026-12-20). The simulated figure also holds an artefact of ngspice's VBIC, which applies rbp's thermal
noise across the emitter resistor instead of the base: the rbp and re shares keep the ratio re/rbp in
every device, and scaling rbp by ten scales that share by ten. It is 11.6 % of the output noise, 0.54 dB.
The bias mirrors, ls_ref and ls_cbbias contribute nothing measurable, because their noise is common to
both sides.

**The model's compression point is a hard-limit figure.** It takes stage 3's collector current down to
zero and the collector down to the CB base, and gives 12.0 dBm at tt and 13.3 dBm at ss_hot. The p1db
bench (extracted core, ss_hot) compresses gradually from about 0 dBm of output, reaches 1 dB at 6.1 dBm
and 3 dB at about 10 dBm, still rising. The model's figure is therefore close to the saturated output
and 7 dB above the bench's 1 dB point. The soft compression of the three stages' exponential
transconductance and the CB's quasi-saturation near twice its current are not in the model.

## Targets still missed

These are design targets, tighter than the limits, that the design does not reach yet. Every limit row
is met on the extracted core (see the README). The figures are from the last signoff run of 2026-12-20
(extracted core, schematic ls_ref, after the network retune) unless another run is named.

- Stage 3's CE has 0.41 V at ss_hot, not 0.45 V. Its emitter sits 0.08 V up there, because Lt3 carries
  both sides' 40 mA, while vcb3 assumes 0.04 V. Raising stage 3's offset was tried on the first cut and
  undone, because cbbase at ff_cold then rose over 50 mV as the CB saturated at the swing's trough. The
  output load is lower now, so the CB has more room there, but the offset has not been tried again.
- ls_cbbias draws 6.9 mA at tt against 4.5 mA, because the pull-downs that the hot reversed current
  needs take 4.8 mA.
- The stage currents rise 1.44 times (stages 1 and 2) and 1.47 times (stage 3) from tt to ss_hot
  instead of 1.3 times, because the mirrors' rsil emitter resistors rise with temperature and the
  inductors' series resistance does not. Each stage cell's own mirror_ratio row shows the same spread.
- Ripple is 2.25 dB at ss_hot against the 2.0 dB target, and 1.37 dB to 1.82 dB at the other corners.
  The slow hot corner has a deeper mid-band dip than the others at every tuning that was tried.
- cb_base_hot reads 44.1 mV at ff_cold against the 35 mV target. Stage 3 sets it, mostly at 64 GHz.
- Under mismatch the lowest in-band gain at ss_hot falls to 17.23 dB over the 20 fixed-seed samples
  (19.10 dB nominal), just above the 17 dB target. The largest shifts come through icb, whose area and
  PMOS draws in ls_ref move every CB offset together.
- The stage-3 collectors carry 19.3 fF and 20.5 fF in the extracted cell against a 6 fF budget, because
  the two CB instances of a side sit at opposite corners of the cross-coupled quad and their equal
  branches run about 45 um each. The output network absorbs it.
- In ls_stage1 and ls_stage2 the CE and CB of a side sit side by side in one row rather than stacked,
  which keeps the CE-to-CB link a short Metal2 jog and lets the collector leave the cell directly.
- The noise figure (a stretch row) is 9.9 dB at ff_cold to 15.5 dB at ss_hot against 8 dB, worse than
  the first cut's schematic (6.6 dB to 11.6 dB). Stage 2 sets it (see the noise entry under the gain
  model). Interstage 1 was not retuned for available gain at stage 2, because that moves the stagger.
- The networks were tuned numerically on the whole chain at the four corners, not placed from the
  closed-form poles of the four-reactance interstage. The model bench prints the poles that resulted,
  from equations (2) to (5) with the fitted capacitances: 11.9 GHz and 53.7 GHz for interstage 1, and
  20.7 GHz and 39.5 GHz for interstage 2 (tt, extracted core). Interstage 1's poles sit well outside the
  band, and the available gain at stage 2's bases falls from 6.4 dB at 24 GHz to -2.6 dB at 40 GHz (see
  the noise entry under the gain model).
