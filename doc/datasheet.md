# Lagoon-Stagger datasheet

Lagoon-Stagger is a differential driver amplifier for 24 GHz to 40 GHz on IHP SG13G2. It takes a 100 ohm
differential input and drives a 100 ohm differential load with about 24 dB of gain at nominal conditions
and at least 18.9 dB at the slowest corner, from a single 2.4 V to 2.8 V supply over -40 C to 125 C. It is
delivered as transistor-level IP: a SPICE top level (cells/ls_amp.spice) with its networks and lumped
inductors, and a drawn and extracted core of four cells. The reference and the inductors are schematic
blocks that the integrator places beside the core.

Three cascode stages (a CE device under a CB device) are joined by four-reactance interstages whose peaks
are stagger-tuned with the output network, so the whole chain is flat across the band. The CB bases sit
on emitter followers with pull-downs, and a PTAT-plus-VBE reference with a DC start-up sets every current
and raises it with temperature, so that gain holds when hot.

```
 inp/inn --L-match--[stage 1: CE+Le | CB]--IS1--[stage 2: CE | CB]--IS2--[stage 3: CE | CB]--output net-- outp/outn
                          |     ^                     |     ^                    |     ^
                       ibias1  vcb1                ibias2  vcb2               ibias3  vcb3
                          |     |                     |     |                    |     |
              [ls_ref: PTAT + VBE, start-up] --icb--> [ls_cbbias: 3 followers with pull-downs]
```

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | differential RF input, 50 ohm a side, DC-blocked inside |
| outp, outn | output | differential RF output into 50 ohm a side, DC-blocked inside |
| vcc | supply | 2.4 V to 2.8 V |
| vss | ground | ground and substrate |

The inputs and outputs carry no DC and need no bias from outside. Every inductor in cells/ls_amp.spice is
an ideal inductor with the series resistance of a Q of 15 at 32 GHz (cells/ls_ind.spice). The integrator
draws them, and should check their Q and self-resonance against that assumption.

## Operating range

| condition | range |
|---|---|
| supply vcc | 2.4 V to 2.8 V |
| temperature | -40 C to 125 C ambient (signal-path junctions run up to 41 K higher) |
| process | the kit's typical, worst-case (ss: res, cap and hbt wcs) and best-case (ff: bcs) corners |
| band | 24 GHz to 40 GHz |

The four locked corners are tt (2.6 V, 27 C), ss_hot (2.4 V, 125 C), ss_cold (2.4 V, -40 C) and ff_cold
(2.8 V, -40 C).

## Results

The table below comes from a whole `signoff run` of signoff/lagoon_stagger.toml. Each figure names the
netlist it was simulated on: the extracted core (ls_stage1, ls_stage2, ls_stage3 and ls_cbbias from their
layouts, ls_ref and the networks from their schematics), or the model. Stretch rows are printed and gate
nothing.

<!-- results begin -->
<!-- results end -->

The output is not matched: Sdd22 is -0.5 dB to -2.8 dB across the band (the Touchstone files below), so the gain into a real next stage
differs from the 100 ohm figure above. Use the Touchstone files (below) to design the next stage's match.

## Curves

![Differential S-parameters at the four corners](sparams.png)

Differential Sdd21, Sdd11 and Sdd22 of the extracted core at the four locked corners, from `make
touchstone` (signoff sim of the sp bench at each corner, 2026-12-20).

![Output power against input power at 32 GHz](pout_pin.png)

Output power against available input power at 32 GHz at ss_hot, the corner with the least output power,
from signoff sim of the p1db bench on the extracted core (2026-12-20). Each level is held 6 ns, past the
stage-3 thermal time constant.

![The model over supply and temperature](grids.png)

The gain model over 2.4 V to 2.8 V and -40 C to 125 C at each process corner, from `make grids`
(doc/grids.md holds the numbers). Each point fits the three stage cells again from their extracted
netlists at that supply and temperature. Hollow markers are outside the VBIC card's fitted range.

## Layout

![The four core cells](layout.png)

The core cells are drawn with the kit's PCells and each passes the kit's KLayout DRC and an LVS match in
netgen (signoff run signoff/CELL.toml, 2026-12-20, each ending SIGNOFF PASS). The area is each cell's
bounding box. The core's total is their sum, before the cells are placed at the top level.

| cell | contents | size (um) | area (um2) |
|---|---|---|---|
| ls_stage1 | input cascode, Nx 10 CE and Nx 8 CB a side, mirror, CB-base bypass | 51.1 x 91.9 | 4694 |
| ls_stage2 | middle cascode, as stage 1 with a common emitter | 51.1 x 91.9 | 4694 |
| ls_stage3 | output cascode, 2 x Nx 7 CE and 2 x Nx 8 CB a side, cross-coupled | 222 x 54 | 11999 |
| ls_cbbias | three CB-base followers with pull-downs | 200.4 x 74.6 | 14946 |
| core | | | 36333 |

The RF ports of each cell are on TopMetal1 at the edge facing their inductor. Extraction gives
capacitance only, so each lead and return inductance from a core port to its inductor is an estimate
beside its element in ls_amp.spice. With every estimate halved or doubled, cb_base at ff_cold and the sp
figures at tt still meet their limits, but cb_base_hot at ff_cold reaches 57.5 mV against 50 mV with every
estimate doubled (`make returns`, extracted core, recorded in doc/design_notes.md).

## Touchstone files

`make touchstone` writes the single-ended 4-port of the extracted core at each locked corner to
build/touchstone/ls_amp_CORNER.s4p (ports inp, inn, outp, outn, 50 ohm each, 0.1 GHz to 120 GHz). Each
file's header names the run, the corner and the netlists. The files are built, not committed.

## The model

model/ls_model.py predicts gain, ripple, noise figure and compression from the CB transimpedance of the
interstages, equations (1) to (5) of Section III of "Analysis and design of a high-gain 100-180-GHz
differential power amplifier in 130 nm SiGe BiCMOS". The model bench fits each stage cell alone, from its
extracted netlist and at the amplifier's operating point, and compares the model's gain at 32 GHz with a
transistor AC run of the whole amplifier. The error is at most 0.25 dB at the four corners (the model_gain
row) and at most 0.29 dB over the 90 grid points.

The model's noise figure counts stage 1 behind the input network and stage 2 behind interstage 1, by
Friis' formula. It reads 11.1 dB at tt, where the noise bench reads 12.1 dB. The rest is stage 3,
interstage 1's own loss, which the model leaves out, and about 0.5 dB that ngspice's VBIC noise adds (see
the limits below). Its compression point takes only hard limits (stage 3's current to zero, the collector
down to the CB base), so it is near the saturated output, not the 1 dB point: 13.4 dBm at ss_hot, where
the p1db bench gives 6.1 dBm at 1 dB and about 10 dBm at 3 dB.

## Limits of the models

- The kit's VBIC card for npn13G2 is fitted up to VCE = 2.0 V and a junction of 125 C. At the nominal
  supply the CB devices of stages 1 and 2 already sit at VCE = 2.04 V (tt, 2.6 V), at 2.8 V they reach
  2.24 V quiescent and more at full swing, and self-heating lifts the junctions up to about 41 K above
  125 C at 125 C ambient. doc/grids.md marks every grid point outside the card's range; 60 of the 90 are.
  The avalanche terms (avc1, avc2) that set the reversed CB base current are used beyond their fit there.
- The lumped inductors are ideal with a fixed Q of 15 at 32 GHz. Their real Q, self-resonance and
  coupling are the integrator's.
- Extraction gives capacitance only; the lead and return inductances of the core are estimates from the
  drawn geometry, each good to about a factor of two.
- ngspice's VBIC applies rbp's thermal noise across the emitter resistor instead of the base, which adds
  about 0.5 dB to the simulated noise figure at tt.
- Mismatch is simulated with the kit's own statistical models at fixed seeds (20 samples at tt and at
  ss_hot).

## Open items

No row is pending: signoff/pending, which CI prints, holds no open item. flatness_fast_hot, a crossed
corner of fast devices at 2.8 V and 125 C, was met by a retune of three network elements recorded in
doc/design_notes.md.

The noise figure is a stretch row (8 dB) and is missed at every corner (RESULTS_NF). Interstage 1
leaves stage 2 facing 5.2 - j82 ohm (differential) against its input of 28 - j88 ohm, so the input
network, stage 1 and interstage 1 give only 1.3 dB of available gain at stage 2's bases, and stage 2 makes
81 % of the output noise at tt (traced before the retune of xcpad1, xcpad3 and xlf3).
doc/design_notes.md has the breakdown.
