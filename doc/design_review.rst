Design review
=============

Before design work the plan went through a review that worked concrete cases through
it on paper and kept only faults that a failing case could show (R1 to R10). A second
reading of the plan added cases C1 to C5. Once the first cut converted at tt, a review
of its netlists, benches and results, with runs outside CI, added R11 to R19, and the
work on the drawn ring added X1 to X3. A review of the drawn ring, with runs outside CI,
added R20 to R25. The work on the model and on the encoder's power added X4 to X6,
each a case worked through while the change was made, not an independent review. A
review of the model, the encoder and the gain work, with runs outside CI, added R26 to
R33. A case found on the whole macro after that review, EN raised right after
power-up, added R34. Each finding is listed below with its failing
case, its severity, the fix, and the test or run that covers it. Where the covering part
is not built yet, the finding is on the pending list (``signoff/pending``).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A fully steered ring carries both control currents (about 100 uA) and runs
       near fs, so the modulo-32 advance wraps and twice full scale reads as a small
       or reversed code.
     - Serious
     - ``vco_bias`` clamps the starve current and adds a keep-alive current into VBP
       (1.33 Ika with the threefold stage copy, the stage current of the earlier 2 Ika
       with a twofold copy), which runs the starved ring at 30 to 41 MHz on the
       extracted ring. The encoder raises OVR at 3 codes or fewer and clamps CODE.
     - ``overload`` at every corner with +-0.8 and +-2.0 V, held by the project rows
       ``overload_fast``, ``overload_starved_low`` and ``overload_starved_high``, and
       the whole-macro staircase outside CI (``benches/outside/staircase.sp``). The
       ``encoder`` bench starves either ring at 0 to 5 codes against 20 and 28.
   * - R2
     - A crossed 16-stage ring has a stable state with p equal to n in every stage,
       and a preset of one stage leaves extra edges after a short EN-low pulse.
     - Serious
     - EN low presets every stage to the alternating pattern with one edge. EN must
       be low while a supply ramps and for at least 10 ns each time it falls.
     - ``startup`` starts from the stuck state set by ``.ic`` and restarts after a
       10 ns EN-low pulse, at both ends of the full scale and every corner.
   * - R3
     - With an encoder of about 80 flip-flops the whole part draws more than
       3.2 mW.
     - Serious
     - The power row holds the transistor macro. The encoder's power is reported
       beside it and the sum is stated in the datasheet.
     - ``convert`` at tt gives the macro's power and ``flow.encoder_power_mw`` the
       encoder's, 4.20 mW at typical with the activity of the tt convert record
       replayed on the routed netlist, so the part draws about 7.4 mW. Three
       attempts are recorded (design notes, Encoder flow, Power), and the finding
       stays open (pending: encoder_power).
   * - R4
     - The benches exceed the 30-minute CI aim.
     - Serious
     - Frequencies from interpolated crossings of all 32 phases in short windows,
       record lengths fixed after a timed whole-macro run, faults aimed at short
       benches.
     - The timed runs are recorded in the design notes.
   * - R5
     - VALID ignored EN, clock gaps and the first difference after reset.
     - Minor
     - Two-flop EN synchroniser, VALID low while EN is low and through start-up.
     - ``encoder`` bench with EN toggles and resets, ``reset`` test with unknown
       inputs while reset is asserted.
   * - R6
     - The 128-sample SNDR moves by up to 6 dB with the rings' start phase.
     - Minor
     - Band edge fs/32 (bins 1 to 4), fixed start conditions, linearity target
       1.2%.
     - ``convert`` starts every corner at the same EN time and sine phase. The SNDR
       measurement is tested against an ideal quantizer and a known cubic
       (``tests/test_spectrum.py``, ``tests/test_phases.py``).
   * - R7
     - The start-up figure could pass with the transconductor still off.
     - Minor
     - The figure needs both rings within 2% of their settled frequency. The bias
       stays on while EN is low. The series switches that once opened the tail drains
       are held on since 20d4508, because the transconductor feeds the ring bias while
       EN is low, so nothing on VDDH switches with EN (R22).
     - ``startup`` at every corner, with IA and IB saved in its record.
   * - R8
     - A three-input detector on Q and its complement fires a second boundary on a
       single bubble.
     - Minor
     - Circular three-input majority before the thermometer is formed.
     - The Python decoder applies it, and ``tests/test_phases.py`` checks every
       single bubble. The ``encoder`` bench checks every single bubble on every
       position through the RTL.
   * - R9
     - The sampler output settles about 0.95 ns after CLK falls at the slow corner.
     - Minor
     - QA and QB must settle within 1.0 ns, and the flow takes its input delays
       from transistor runs.
     - Project row ``sampler_settling`` on ``convert`` at every corner. The ``flow``
       bench takes 0.83 and 0.41 ns at slow and fast (design notes, Encoder flow).
   * - R10
     - Different time steps in the model's curves and the transistor records moved
       the gain by up to 0.8%.
     - Minor
     - The same 10 ps step in both, and the gain from the slope through five levels.
     - Every macro bench takes its step from ``benches/step.spice`` (17.5 ps), which the
       model's curves in ``model`` and ``codes`` use too (``traphos/curves.py``).
   * - C1
     - A starved ring at 45 MHz advances 2.88 codes, which the encoder reads as 3 in
       most samples, so OVR stays low in a deep overload.
     - Serious
     - OVR at 3 codes or fewer, and no ring below 70 MHz in range at any corner.
     - Project row ``ring_in_range_low`` on ``tune`` at every corner. The
       ``encoder`` bench checks OVR and the clamp at 2 and 3 codes and no OVR at 4.
   * - C2
     - If CLK stops while EN is low, the synchroniser never sees EN low and VALID
       stays high through a restart.
     - Serious
     - EN low clears the synchroniser, the start-up counter and VALID
       asynchronously, with synchronous release.
     - ``encoder`` bench with CLK stopped while EN is low, including an EN-low pulse
       with no clock edge inside it.
   * - C3
     - The stage order and polarity of QA and QB were undefined, so the RTL and the
       Python decoder could disagree in sign.
     - Serious
     - The port table defines them (README, Ports).
     - Python decoder tests fix the convention. The ``encoder`` bench replays the
       sampler words of a tt ``convert`` record through the RTL, and its codes must
       equal the Python decoder's (row ``encoder_replay``).
   * - C4
     - The level shifter's worst crossing (ss, -40 C, VDD 1.08 V, VDDH 3.6 V) was
       never run.
     - Serious
     - Withdrawn with the level shifter (R22). Since 20d4508 no device on VDDH
       switches with EN, so the shifter drove nothing and its row
       ``startup_shifter_crossing`` could not fail for the reason it gave. Both are
       removed.
     - The macro netlist has no level shifter. ``startup`` at every corner.
   * - C5
     - Encoder timing closed at 50% duty can fail at 45% or 55%.
     - Minor
     - Constrain QA and QB for a 0.9 ns low phase (setup) and a 0.9 ns high phase
       (hold).
     - ``flow`` times the encoder at 45% and 55% duty at both corners.
   * - R11
     - At ss_cold the latest sampler output crosses VDD/2 1.35 ns after the sampling
       edge, so the encoder's capture edge at 55% duty can read a bit in flight.
     - Serious
     - Samplers settle within 1.0 ns at every corner: the master's input NMOS at 1u
       and its clocked foot at 1.5u (design notes, Open items). The flow takes the
       measured settling and hold times into its constraints.
     - Project row ``sampler_settling`` on ``convert`` at every corner, and the
       rows ``encoder_setup`` and ``encoder_hold`` on ``flow``.
   * - R12
     - At ss_cold the ring bias starts from zero when EN rises, because CTL is held
       below the dead zone, and start-up reads 20.8 ns.
     - Serious
     - The transconductor's current stays in the ring bias while EN is low, and the
       presets hold the stages, so start-up is only the stages leaving the preset.
     - ``startup`` at every corner, and outside CI at slow and hot and at fast and
       cold (design notes, Crossing runs).
   * - R13
     - One signoff run of the first cut took about 465 CPU minutes at 86 s per time20
       run, twice the budget, and a 2-core CI would not finish.
     - Serious
     - ``startup`` on the tuning path alone, overload levels in their own bench
       without mismatch samples, ``codes`` in one staircase, trap with reltol=1e-3 and
       KLU, every macro bench and the drawn ring's bench at 17.5 ps, each chosen by
       recorded accuracy checks.
     - The CPU account that ``make test`` prints at the end of every CI log, in time20
       runs on the same machine: 135.1, 129.0 and 129.5 runs in the CI runs of 2e87d37,
       7d340f3 and da967ac (design notes, CPU account).
   * - R14
     - The ring's slope in MHz per uA falls from tt to ss_cold, so the gain spreads
       2.9 times over the operating range (13.3 codes/V at slow and hot), and
       vco_bias's noise lies in no planned .noise run.
     - Serious
     - Stages whose starve devices set the current at every corner, a design target
       of 22 codes/V at every corner and crossing with every ring under 420 MHz, and
       .noise of vco_bias with the model.
     - ``codes`` and ``tune`` print the gain at every corner (README, Results), and
       ``tune`` ran at the crossings outside CI (design notes, Conversion gain). The
       target is missed at ss_cold and at slow and hot (pending: conversion_gain).
       ``model`` runs .noise of the transconductor, of vco_bias to VBP and VBN and of
       one stage at its switching point, with flicker, at every corner, and its SNR
       carries that estimate (design notes, Real-number model). The model at slow
       and hot, now a locked row, reads 46.67 dB against 49 dB (pending:
       traphos:spec:snr_slow_hot; design notes, Stage jitter).
   * - R15
     - ``tune`` loaded the rings with static sampler inputs at 5 ps and read 2.2 to
       2.6% more gain than ``codes``, which uses up the model's 3% agreement.
     - Serious
     - The rings' loads are the samplers' input halves with their clock running
       through kit buffers, at the same step as ``codes``.
     - ``tune``, ``overload``, ``startup`` and the ring bench use the clocked loads.
       ``codes`` prints ``gain_error_pct`` at every corner (row gain_agreement).
   * - R16
     - The starved-ring overload figures were read 3 to 11 ns after a step from a
       fast ring, while the bias was still decaying.
     - Serious
     - A bench of its own that holds each level 60 ns and enters the starved levels
       from the fast and the starved state, printing the first 10 ns beside the
       settled figure.
     - ``overload`` at every corner, held by the three overload rows.
   * - R17
     - With fast transistors and wcs rppd the starved side still carries about
       18 uA at 0.8 V, above the 15.5 uA dead zone, so the starved ring follows the
       input again.
     - Serious
     - Three attempts. The dead zone raised from 2.5 to 3 Ika (18.6 uA) with the
       keep-alive from Ika/3 to 2 Ika held at tt and ss_cold but not at ff with wcs
       (50.4 MHz). The third attempt came with the gain work (R20): the transconductor's
       span of +-33 uA at full scale leaves the starved side under 2 uA at +-0.8 V at
       every corner, so a dead zone of Ika (6.2 uA) holds it with margin.
     - ``overload`` at ff_wcs outside CI (``benches/outside/solver.toml``; design
       notes, Crossing runs): the starved ring reads 32.6 to 34.2 MHz.
   * - R18
     - Estimated wire loads sat inside the ring's leaf cells, which LVS of the drawn
       ring would refuse and the extraction would count twice.
     - Minor
     - The loads left ``vco_stage`` and ``vco_bias``. The macro top keeps its own
       estimates for the wiring between blocks.
     - LVS of the drawn ring in ``signoff/ring.toml``, and the macro benches on its
       extracted netlist.
   * - R19
     - The bias mirrors at L = 0.13 um gave a ring frequency sigma of about 7.5% at
       tt, and fmax at ff_hot could reach 485 MHz at three sigma.
     - Serious
     - Longer bias mirrors in a common-centroid array with dummies.
     - ``tune``'s mismatch samples at every corner (``linearity_mismatch``), which
       print fmax for each sample. Over the 10 rings of the five samples at 0 V the
       frequency spread was 2.03% (one sigma) at tt, 2.39% at ss_cold and 1.73% at
       ff_hot, and fmax at ff_hot at most 276.0 MHz (outside run, design notes, Open
       items); ten rings give only a rough sigma.
   * - X1
     - Found in this work: the macro benches on Magic's finger-by-finger extraction
       cost about 2.5 times the CPU of the schematic ring, and the kit's model gives ng
       fingers of one device less gate capacitance than the same fingers as separate
       devices, so the merged netlist reads the ring about 8% fast at tt.
     - Serious
     - The macro benches read the extraction with fingers merged (``make extract``),
       and ``ring_range`` in ``signoff/ring.toml`` keeps Magic's own netlist.
     - ``tests/test_merge_fingers.py``; the ring bench at tt on both netlists (design
       notes, Extracted ring in the macro benches). The 8% stands open.
   * - X2
     - Found in this work: ``tune`` read each level 3 ns after its step, while the
       ring that the step sped up from low current was still settling on VBP (the
       gates of 32 starve PMOS), so every level but the first read short and
       linearity read 2.03% of span at ff_hot.
     - Serious
     - ``tune`` holds each level 17 ns and reads it from 9 ns after its step.
     - ``tune`` at every corner and mismatch sample (``linearity``,
       ``linearity_mismatch``); the settling of each level was read from windows at
       3, 6, 9 and 12 ns in outside runs (design notes, Open items).
   * - X3
     - Found in this work: ``tune`` reads each level over 8 ns, less than one period
       of the slow ring (about 10 ns at tt and 12 ns at ss_cold), and the rising
       events of the 32 loop nodes are not evenly spaced (0.79 to 1.36 times their
       mean at tt), so the least-squares rate of a window shorter than a period swings
       by up to about 1% of the slow ring's frequency with the window's position,
       about 0.4% of span, while the same ring's period from each node to its own
       next rise spreads by 0.15%.
     - Minor
     - Not fixed. The reading errs towards a larger linearity figure, which stays
       under its limits. A reading over whole periods was built and run outside CI:
       it read about 0.2% of span less at tt, but cost 1.4 to 2.15 times the CPU of
       ``tune``, which the account with the frozen yardstick (R24) does not hold.
     - Outside reading of the raw files of the CI run of 50fa8f5, and ``tune`` with
       whole-period windows outside CI (design notes, Open items). Pending:
       tune_window.
   * - R20
     - At the drawn ring's gain (14.6 codes/V at ss_cold, 11.7 at slow and hot) an
       ideal two-ring quantizer gives a median SNR of 49.0 dB at -1 dBFS at ss_cold
       before any noise, at the SNR row.
     - Serious
     - Transconductor span of +-33 uA (pair 16 x 10u/1u, 32 squares of rppd), a dead
       zone of Ika, the clamp moved above the new full scale, and stages that copy the
       bias three times so that the bias branches cost less power. Four attempts are
       recorded; the gain at ss_cold reaches 18.7 codes/V, short of 22.
     - ``tune`` and ``codes`` at every corner, and ``tune`` at the crossings outside
       CI (design notes, Conversion gain). Pending: conversion_gain. ``model.snr_db``
       at ss_cold misses 49 dB (pending: snr).
   * - R21
     - Each sampler output is a node of the slave latch, and a 30 fF route to the
       encoder would push its settling past 1.0 ns at ss_cold.
     - Serious
     - An output buffer inside the sampler cell, and a 30 fF route estimate on every
       QA and QB in the macro.
     - ``sampler_settling`` on ``convert`` at every corner with the routes, and the
       sampler block bench at ss_cold and ss_bcs outside CI. It reads 1.10 ns at
       ss_bcs (pending: sampler_crossing). At ss_cold the master's weak-inversion
       regeneration makes the row a draw on metastability, and three attempts are
       recorded (pending: sampler_settling; design notes, Metastability at ss_cold).
   * - R22
     - The level shifter drove nothing since the transconductor began feeding the
       ring bias while EN is low, so its row could not fail for its reason.
     - Serious
     - The shifter, its pins, wire loads, testbench and row are removed (design notes,
       Level shifter removed).
     - The macro netlist has no ``lvlshift``. ``startup`` at every corner.
   * - R23
     - ``convert``'s 128-sample SNDR is a draw on the rings' start state: from tt's
       curves, a median of 45.9 dB over 400 start states and a lowest value of
       36.5 dB.
     - Serious
     - The distribution is stated beside the row in the design notes. The row and its
       record stay as they are. The model converts the same record from the transistor
       rings' phases at its first sample, read from a short run of ``convert``'s deck
       (design notes, Convert record and start state).
     - ``convert`` at every corner, and ``model.convert_sndr_db`` beside it under three
       project goals of 3 dB either way, one per corner.
   * - R24
     - The CPU yardstick simulated the present macro, so the account read about 9%
       low as the design grew.
     - Minor
     - ``benches/outside/time20.sp`` simulates a frozen copy of the first cut's
       netlists, written by ``scripts/freeze_yardstick.py`` from commit 94a68e1 and run
       from its own configuration.
     - The CPU account of every CI log (design notes, CPU account).
   * - R25
     - The merged-finger extraction reads the ring about 8% fast, with no known cause.
     - Minor
     - The cause is the kit's MOS parameters, which divide the outer fringe
       capacitance per width (cfrw) by ng. ``ring_range`` keeps the finger-by-finger
       netlist.
     - ``tune`` at ss_cold on the finger-by-finger netlist outside CI: 17.3 codes/V
       against 18.7 merged (design notes, Extracted ring in the macro benches).
       Pending: extraction_fingers.
   * - X4
     - A clock gate on the encoder's seven control flops, enabled by VALID low, gives
       those flops a short clock pulse if VALID clears while CLK is high, and the flow
       read the gate's enable as clock insertion delay (2.48 ns).
     - Serious
     - The enable is latched while CLK is low, and EN low clears VALID asynchronously,
       which opens the gate for the next rising edge. The flow reads the insertion delay
       from the clock network's latency report (design notes, Encoder flow, Power).
     - ``encoder`` (EN toggles with CLK running and with CLK stopped, resets), ``reset``,
       and ``flow`` (setup and hold at slow and fast, and the tt record replayed on the
       routed netlist against the Python decoder) in every CI run.
   * - X5
     - The model took the jitter of each transition from one stage's noise at its
       switching point over 1 kHz to 10 GHz, which at the slow and hot crossing read
       45 ps a transition and an SNR of 21.2 dB.
     - Serious
     - Only the stage noise above 32 f / (2 pi^2), the band that acts during one stage
       delay, counts as jitter (design notes, Stage jitter).
     - The unit test of ``noise.transition_band`` on a white current into 20 fF, and
       ``model`` at every corner. The slow and hot crossing outside CI reads 46.7 dB
       (pending: traphos:spec:snr_slow_hot).
   * - X6
     - The model started its rings at phase 15 when EN rose, about 8 codes from where the
       transistor rings stood at the first sample, so its convert record could not be
       compared with the transistors'.
     - Serious
     - The model bench reads both rings' phases from a short run of ``convert``'s deck
       and sets the model to them (design notes, Convert record and start state).
     - The three convert goals in every CI run, and the unit tests of
       ``phases.phase_at``.
   * - R26
     - The power row was read from ``convert`` at one input. At 0 V the macro drew
       3.209 mW from VDD and VDDH at tt, and the 10 uA of IBIAS from its own bench
       source (33 uW) was counted nowhere.
     - Serious
     - The ``power`` bench converts DC inputs of -0.4, 0 and +0.4 V at tt, each held
       until the ring bias has settled, and the row reads the largest average, IBIAS's
       source included (design notes, Power bench). The design target is 3.0 mW.
     - ``power`` at tt in every CI run. It reads 3.239 mW at 0 V in the CI runs of e0d63e4 and 49ba106 (pending: traphos:spec:power).
   * - R27
     - The SNR row failed at the specification's worst corner: at slow process, 1.08 V,
       3.0 V and 125 C the ring reads 13.3 codes/V and the model 46.67 dB.
     - Serious
     - The model rows are locked there too (``snr_slow_hot``, ``sndr_slow_hot``). A ring
       with more slope and less spread is the fix, and it is the next stage of the
       design.
     - ``model`` at slow and hot in every CI run. 47.74 dB in the CI run of 49ba106 (pending: traphos:spec:snr_slow_hot).
   * - R28
     - ``convert`` at ss_cold met its row by 0.03 dB, and one EN rise time in four
       missed it, on a netlist that reads the ring about 8% fast.
     - Serious
     - The gain of R27 and a ring netlist within 2% of the finger-by-finger extraction.
       ``convert`` now runs its sine from time zero (R33).
     - ``convert`` at every corner in every CI run, and outside CI at ss_cold with EN
       rising at 2.0, 3.6, 5.2 and 6.8 ns: 46.30, 39.08, 40.38 and 44.47 dB, every
       one over 38 dB (design notes, Circuit against the model). Open for the netlist
       and the gain, with R27 (pending: convert_start_state, conversion_gain,
       extraction_fingers).
   * - R29
     - The encoder bench checked the RTL against a decoder written in C++, and the
       model's own decode had no overload rule and stopped on a word with two
       boundaries, so in overload the model and the encoder differed by up to 31 codes.
     - Serious
     - One decode. The model's decode (``model/traphos_decode.sv``) takes the encoder's
       overload clamp, OVR and VALID, and ORs the indices of several boundaries as the
       fat tree does, counting such words (design notes, One decode). The encoder bench
       runs the RTL and that decode in one Verilator build and compares CODE, OVR and
       VALID cycle by cycle. The C++ decoder is gone.
     - ``encoder`` with the planted majority fault and the replay of the tt convert
       record, and ``model`` at every corner, in every CI run. In the CI run of e0d63e4 the bench read 0 failures over 206,958 checks, and the planted majority fault 43,089 failures.
   * - R30
     - The noise deck's stage carries neither the next stage's gates nor the drawn
       wiring, and the slew in the jitter estimate is assumed.
     - Minor
     - The noise deck's stage drives the next stage's inputs, a sampler input and the
       mean wiring of the extracted ring's loop nodes, and the slew is measured from the
       loop nodes in the model bench's curve run (design notes, Stage load and slew).
     - ``model`` at every corner and at slow and hot in every CI run, and the unit tests
       of ``noise.crossing_slews``, ``noise.effective_slew`` and ``noise.node_wiring``.
       The next ring's own deck follows with that ring.
   * - R31
     - The flow constrained QA and QB at 0.83 ns at slow, where the port table promises
       1.0 ns and the sampler bench at ss with bcs reads 1.10 ns.
     - Minor
     - The slow corner is constrained at 1.0 ns. A metastable sampler is the stage at the
       phase boundary, so either value is a valid word (design notes, Metastability at
       ss_cold).
     - ``flow`` in every CI run. The QA/QB setup slack at slow reads 0.123 ns in the CI run of e0d63e4.
   * - R32
     - CODE's latency was given as four rising edges, README showed power and SNR met,
       and the datasheet's open items gave another range for the stretch SNDR than its
       table.
     - Minor
     - CODE is registered on the third rising edge after the edge that registers QA
       and QB (README, datasheet and LATENCY's comment). README and the datasheet
       follow the locked rows and the CI run.
     - Read in the README and the datasheet against the CI run.
   * - R33
     - The circuit converts a -1 dBFS tone 5 to 10 dB worse than its model and than an
       ideal quantizer built from its own curves.
     - Serious
     - Find the mechanism one candidate at a time, then remove it or carry it in the
       model. The runs found the record's start: a sine switched on at the first
       sample leaves the ring bias's step response in the first samples (13 dB at tt
       over 256 samples). ``convert`` and the model's copy of its stimulus now run
       the sine from time zero.
     - Two 256-sample records at tt outside CI (design notes, Circuit against the
       model): 54.09 dB with the sine running, against a median of 55.49 dB for the
       ideal quantizer. Open until the 1024-sample records at tt and at slow and hot
       agree with the model within 2 dB (pending: circuit_against_model).
   * - R34
     - EN raised right after a 1 ns supply ramp: the rings wait 318 to 440 ns for the
       transconductor's mirror gate.
     - Serious
     - EN stays low 600 ns after the supplies and IBIAS reach their values.
     - ``startup_ramp`` at every corner, row ``startup_ramp``.
