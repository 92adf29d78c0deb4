# Lagoon-Stagger

Lagoon-Stagger is a differential three-stage cascode driver amplifier for 24 GHz to 40 GHz on IHP SG13G2,
built from npn13G2 HBTs for the transmit chain of a backhaul or radar transceiver. It drives a 100 ohm
differential load from a 100 ohm differential source and runs from 2.4 V to 2.8 V over -40 C to 125 C.
Each stage is a common-emitter (CE) device under a common-base (CB) device. The two interstages are
four-reactance networks (series L1, shunt L2 to vcc, series C1, series L3) that absorb the CB output
capacitance and the next stage's input, and their peaks and the output network's are stagger-tuned so that
the whole chain is flat across the band. The CB bases sit on emitter followers with pull-downs, because
avalanche at high supply reverses the CB base current. A PTAT-plus-VBE reference with a DC start-up sets
every current and raises it with temperature so that gm holds.

```
 inp/inn --L-match--[stage 1: CE+Le | CB]--IS1--[stage 2: CE | CB]--IS2--[stage 3: CE | CB]--output net-- outp/outn
                          |     ^                     |     ^                    |     ^
                       ibias1  vcb1                ibias2  vcb2               ibias3  vcb3
                          |     |                     |     |                    |     |
              [ls_ref: PTAT + VBE, start-up] --icb--> [ls_cbbias: 3 followers with pull-downs]
```

RESULTS_TABLE

## Set-up

On a fresh machine of the project's kind (ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` on
the PATH), two commands do everything:

```
make          # installs requirements.txt, then the amplifier at tt: sp and func, with a results table
make test     # pytest on the measurement code, then signoff run on every configuration in signoff/
```

`make tables` regenerates doc/hbt_tables.md from the kit, and `make cbsweep` runs the reversed CB base
current sweep.

## Sign-off

`signoff` is a tool the project needs and does not contain. `make test` runs `signoff run` on each
configuration in signoff/, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the list in signoff/pending, which CI prints with the reason for each.
