Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and working
concrete cases by hand at the worst corner. A second reading of the revised plan added cases R1 to R3.
Each row below is a case that held for the plan, with the fix that went into the plan or the circuit and
the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A follower's base cannot rise above vcc, so at ss_cold (2.4 V, -40 C) the CB base can reach only
       about 1.43 V. The first plan put the CB bases at 1.85 V to 2.1 V over DC tails, which saturates
       the CE devices even at tt.
     - Blocks every gain row
     - The stack is built up from 2.4 V at ss_cold. There are no DC tails, and each CB base sits one VBE
       plus a temperature-flat 0.45 V offset above the CE emitter.
     - func prints each stage's current and the CE and CB collector-emitter voltages at every corner;
       gain_band and function at ss_cold.
   * - 2
     - A reference made with rsil gives a current that is flat from 27 C to 125 C, because rsil rises
       31 % while the PTAT voltage rises 33 %. gm then falls as 1/T and 6 to 8 dB of gain is lost at
       ss_hot.
     - Blocks gain_band at ss_hot
     - The temperature-setting resistors of ls_ref are rppd, and the bias currents rise about 1.3 times
       from 27 C to 125 C.
     - startup prints the reference current; gain_band at ss_hot and ff_cold; rollett_k at ff_cold.
   * - 3
     - Stage 1 at 4 mA and peak-fT density shows 22 fF to 32 fF at its base, and a series resonance can
       then reach only about -4 dB of S11 across a 50 % band. The real part also left out rb and re.
     - Blocks input_match
     - Stage 1 is sized from Y11 at 32 GHz with a large emitter at low density, and the input uses a
       two-element L-match with Le chosen with rb and re included.
     - input_match at every corner; doc/hbt_tables.md lists Y11 at 32 GHz.
   * - 4
     - Stage 1's current gain falls 4.4 dB across the band, which a stagger target of three flat
       transimpedances ignores, so the chain shows 5 dB to 6 dB of ripple at tt.
     - Blocks flatness
     - The stagger target is set on the whole chain, with the peaks tilted up toward 40 GHz.
     - flatness at every corner; the model bench prints the whole chain's ripple (model_ripple_db), and
       make grids tabulates it over supply and temperature.
   * - 5
     - The inductors' series resistance carries DC, which costs 0.1 V to 0.46 V in the stack.
     - Costs op1db margin
     - Every inductor drop is counted in the stack, and a cap_cmim pad at each CB collector keeps the
       interstage inductors small.
     - func's DC stack at every corner; op1db.
   * - 6
     - beta runs from about 200 (ss_hot, self-heated) to 2000 (ff_cold), so a plain rsil base feed moves
       the stage-3 current by -13 % to -20 % at ss_hot.
     - Costs op1db margin
     - Each stage's mirror has base-current compensation.
     - func prints each stage's current at every corner.
   * - 7
     - A 1 pF bypass plate with its feed resonates near 40 GHz, so the CB base turns inductive above it
       and the CB output conductance goes negative near 100 GHz.
     - Costs rollett_k margin
     - Several small plates at each CB base, and every emitter and bypass return carries a 10 pH to
       20 pH estimate in ls_amp.spice. sp also prints common-mode K.
     - rollett_k, rollett_delta and cm_gain at every corner with the return inductances in place.
   * - 8
     - Avalanche grows when hot in this model, so the stage-3 pair's reversed base current at 2.8 V is
       about three times larger at 125 C than at -40 C. A pull-down sized at -40 C leaves the follower
       nearly cut off.
     - Costs cb_base margin
     - Pull-downs are sized at three times the worst reversed current over -40 C to 125 C at 2.8 V,
       found by a DC sweep.
     - cb_base at every process corner; make cbsweep, recorded in doc/design_notes.md.
   * - 9
     - Two AC runs give only two columns of the 4-port matrix, and filling the rest by symmetry is wrong
       under mismatch and after extraction.
     - A row could pass on wrong numbers
     - sp measures all four ports, and the conversion is tested on a known asymmetric 4-port in both
       port orders.
     - tests/test_sparams.py; the rollett rows.
   * - 10
     - At 2.8 V the CB collector-emitter voltage reaches 2.5 V to 2.8 V at full swing, and self-heating
       lifts stage 3 about 20 K above 125 C, both outside the VBIC card's fitted range.
     - Minor
     - Stated as a limit of the models in the datasheet; stage 3 is split into instances.
     - doc/datasheet.md; the model bench prints the largest signal-path VCE and junction temperature,
       and doc/grids.md marks every point outside the card's range.
   * - R1
     - The start-up row compares the reference current 2 us after the ramp with the final value of the
       same run, so a core that never starts (1 nA throughout) or a steady wrong state passes.
     - A row could pass on a dead circuit
     - startup also solves the started reference at the same corner and fails the run unless the
       transient's final current agrees with it within 2 %.
     - ref_started and ref_settle at every corner and ramp; tests/test_benches.py feeds the measurement
       a dead reference, a dead operating point and a 3 % disagreement.
   * - R2
     - K is computed about one operating point and proves nothing if the terminated circuit has a
       growing pole pair, and func reads only three tone gains. A floating 100 ohm load, which leaves
       the output common mode open, was never simulated.
     - A row could pass on an oscillating circuit
     - func kicks both modes after the bias settles and withholds gain_min_db unless the outputs and CB
       bases decay to a tenth within 3.4 ns, with 50 ohm per side and again with a floating 100 ohm
       load. A common-mode negative output resistance near 50 GHz, found while tuning, was damped at
       the output feed.
     - kick_decay, function_tt and function at every corner.
   * - R3
     - A current proportional to the reference (1.3 times from 27 C to 125 C) through rsil (1.31 times)
       gives an offset that rises 1.7 times, so the CE has only 0.28 V at ss_cold, or the follower base
       rises above the supply when hot.
     - Blocks every gain row
     - ls_ref sends ls_cbbias a separate current icb, a temperature-flat voltage across an rsil
       resistor, so icb times an rsil resistor in ls_cbbias is flat.
     - func's DC stack at every corner; cb_base. icb times rsil stays within 0.405 V to 0.416 V over the
       corners in a DC run of ls_ref alone.
   * - S1
     - The chain peaked 34 dB near 48 GHz at tt (36 dB near 50 GHz at ff_cold), 8 dB above the in-band
       gain, so the 40 GHz edge sat on the slope of that peak and any added capacitance pulled it into
       the band. Ripple was 2.2 dB to 2.3 dB at the three extreme corners.
     - Costs flatness margin after extraction
     - The stagger was re-centred on the whole chain at the four corners, first on the schematic and
       then on the extracted core, with the out-of-band peak held within 3 dB of the in-band maximum.
     - flatness and gain_band at every corner, extracted; sp prints s21_peak_db and s21_peak_ghz.
   * - S2
     - At 2.8 V and 125 C the stage-3 CB bases moved 81 mV at the ff corner. The collector swung from
       0.58 V to 5.35 V, so the CB saturated at the trough and avalanched at the peak, and the
       even-harmonic base current flowed through the bypass return.
     - Blocks the CB-base requirement hot
     - The output series capacitor was enlarged (7.3 um to 12 um), which lowers the load at the
       stage-3 collectors and the swing there, and the drawn bypass returns were kept short.
     - cb_base_hot (cbbase at 2.8 V and 125 C, every corner); cb_base.
   * - S3
     - Each npn13G2 instance draws its own area with a 10 % sigma whatever its Nx, so Nx 1 mirror
       references and the Nx 1 to Nx 8 reference core moved every stage current.
     - Costs gain margin under mismatch
     - Two reference instances a stage mirror (the ratio halves and ibias doubles), and a
       2 x Nx 1 against 8 x Nx 2 reference core.
     - gain_band_mismatch_ss_hot (20 samples at ss_hot) and gain_band_mismatch.
   * - S4
     - Sdd22 is -1 dB to -2 dB across the band, so the gain into a real next stage differs from the
       100 ohm figure.
     - Minor, beyond the specification
     - Stated in the datasheet; no row.
     - sp prints s22_max_db.
   * - S5
     - cb_base rose about 4 mV for each pH of stage-3 bypass return, and C-only extraction keeps
       whatever the schematic assumed for it.
     - Blocks cb_base after drawing
     - Each return is drawn to a gndb field apart from vss, its inductance is estimated from the
       drawn geometry beside xlgb1 to xlgb3 in ls_amp.spice, and the design is checked with every
       such estimate halved and doubled.
     - make returns, recorded in doc/design_notes.md; cb_base and cb_base_hot, extracted.
   * - S6
     - A tie between the CB bases whose leads run 15 um to the axis has 4 pH to 9 pH a side, which
       makes it useless at 96 GHz.
     - Costs cb_base margin after drawing
     - The CB base straps face each other across the axis and meet the tie through short, wide
       Metal1 fills (3 um), in every stage.
     - cb_base and cb_base_hot, extracted.
   * - S7
     - The drawn collector nets add capacitance that moves the output network about 0.3 GHz a fF.
     - Costs flatness margin
     - The networks were retuned on the extracted cells at every corner; the top-level wire loads now
       stand only for the undrawn leads from the core's edge to each inductor.
     - flatness and gain_band at every corner, extracted.
   * - S8
     - The stage-1 emitter lead is not extracted and adds to Le, and the input DC block's bottom plate
       (about 11 fF) was missing from the kit's cap_cmim model.
     - Blocks input_match at ff_cold
     - The drawn emitter lead (about 5 pH) is taken off Le, and every series cap_cmim at the top level
       carries its bottom-plate load.
     - input_match at every corner, extracted.
   * - S9
     - The long rsil resistors of ls_cbbias must be bent, and the kit's model adds about 0.73 um a bend.
     - Costs cb_base margin
     - Each bent resistor carries its drawn l and b. The kit's PCell draws separate stripes joined by
       Metal1, which simulate about 0.6 um longer a joint than the model's bend, so the ratioed
       resistors use long stripes (107 um) and move by under 0.5 %.
     - func's DC stack and cb_base, extracted; the ls_cbbias configuration's cb_offset row.
