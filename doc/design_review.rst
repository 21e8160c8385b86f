Design review
=============

This is the project's table of the faults found in the plan before any circuit existed, with the fix
the plan carries and the test or run that covers each one. The first ten come from the design review of
the first plan. Two cases come from a second reading of the plan and the specification, findings
11 to 19 from the review of the first core, and findings 20 to 24 from the review of the model plan. "Not built yet" means the part that carries
the fix comes in a later issue, and that part stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One-hot switches between a VDD-fed tap string and the mirror reference see about 3 V across an
       off switch, and an on switch gets only 0.35 V of drive from a 0.9 V input.
     - Blocks the release
     - The tail is a base leg plus five unary legs whose sources are switched to VSS, with leg j enabled
       by parallel switches driven by D_j to D5. Every switch stays within 1.2 V of VSS.
     - vga_dac is built that way. The 64-word dc bench at VIH/VIL and at 1.08 V and 1.32 V holds every
       nmos at or below 1.32 V on the extracted vga at the three corners (row ``mos_dc``), and so does
       the start-up ramp (row ``mos_ramp``). The largest is the 1.32 V logic level itself on an on
       switch's gate.
   * - 2
     - The IIP3 power and the gain can each be read two ways, 3.01 dB and 6.02 dB apart, so a right model
       can fail trust while the gm3-flipped one passes.
     - Wrong result
     - Power is the differential available power and gain is 20 log10(2 Vout/Vemf), both in the model and
       in the benches.
     - ``benches/test_spectrum.py`` holds ``benches/spectrum.py`` to the analytic gain and IIP3 of an
       ideal cubic element within 0.05 dB. The cargo test
       ``the_cubic_element_gives_the_same_gain_and_iip3_as_the_spectrum`` runs the same element through
       the model and through ``benches/spectrum.py``, and both give 13.953 dB and -0.013 dBm. ``manvel
       trust`` passes every code on the schematic and the extracted vga, and the gm3-flipped model fails
       every code (finding 24).
   * - 3
     - gm1 = IC/VT ignores high injection, so the model is about 0.8 dB high at the top codes and a design
       sized to the guard band misses the gain row on the schematic.
     - Blocks the release
     - IC/IKF at most 0.3 for every npn13G2, and sizing confirms each candidate with ngspice and carries
       the model error into its targets.
     - The written record keeps IC/IKF at 0.16 for Q1 and Q2 (four Nx = 8 devices a side) and 0.21 for Q3
       and Q4 (three Nx = 8) at the 22.6 mA budget, where the loader checks it. ``manvel predict`` prints
       ngspice's gm VT/IC beside the model's ratio for each code (0.862 against 0.825 at code 5 on the
       hand-written record's schematic at typical). ``manvel trust`` holds the model to a
       two-tone transient at every code. ``manvel size`` runs the current record and the best candidates
       of each round on the schematic at the three corners with the ac, dc, twotone and ramp benches, and
       moves each row's target by the model's figure less the schematic's
       (``a_confirmation_moves_the_targets_by_the_model_error``). ``make size`` found the model's IIP3
       0.55 to 0.78 dB above the schematic, and ``doc/sizing.md`` gives every row's error at every corner.
       ``make size`` now writes the record, and the CI run of this landing signed it off.
   * - 4
     - Operating points taken before the design exists give a prediction of another design.
     - Wrong result
     - ``manvel op`` runs on the written record, and predictions carry the record's hash.
     - ``manvel op`` writes the SHA-256 of the record into each op file, and ``manvel predict`` refuses an op
       file of another record (``an_op_file_of_another_record_is_refused``). ``manvel trust --compare``
       refuses one too (``an_op_file_of_another_record_fails_the_comparison``). For the search, ``manvel op
       --table`` sweeps one npn13G2 of each Nx of the space over IC and VCE at each corner, and the model
       solves each candidate's own operating points from it
       (``the_model_from_the_table_matches_the_prediction_from_the_op``,
       ``the_table_matches_ngspice_off_its_grid``). ``make size`` now writes ``designs/vga.toml`` and puts its
       SHA-256 in ``doc/sizing.md``, and the test ``the_committed_record_is_the_one_the_sizing_report_wrote``
       holds the committed record to it, while ``a_record_changed_by_one_value_fails_the_hash_check`` fails a
       copy with one value changed. ``make trust`` and the trust bench of the CI run of this landing ran
       ``manvel op`` on the written record itself, on the schematic and on the extracted vga at the three
       corners, and counted 6 of 6 codes at each.
   * - 5
     - Halving Re moved IIP3 by only its own margin, and a half-width tail left the gain above the row, so
       named faults were not sure to fail.
     - Blocks the release
     - Drawn Re at least the device's own emitter resistance, and the tail fault at a quarter width.
     - The written record's Re is 6.66 ohm against 1.13 ohm of device emitter resistance for the four parallel
       Nx = 8 devices at hbt_wcs, and ``manvel size`` refuses a candidate whose Re lies under it at any corner
       (rule ``re_floor``). The sizing report predicts each planted fault's figure and catch margin at every
       corner with 4 % of Re of emitter wiring and the corner's tail (``doc/sizing.md``, Planted faults):
       half_degeneration by 2.24 dB at fast, undersized_tail by 3.77 dB at fast, the cascode short by 0.159 V
       at fast, and gm3_sign by 0.84 dB at code 5 at fast, the thin catch that ``manvel:fault:gm3_margin``
       lists. The tests in ``crates/manvel/tests/faults.rs`` hold each kind of prediction to a measured figure
       or a hand calculation. signoff catches every fault on the written record: undersized_tail by
       ``spec:gain`` with 4.04 dB to spare at fast, half_degeneration by ``spec:iip3`` with 2.78 dB at fast,
       and both cascode shorts (README, Faults).
   * - 6
     - A bench that probes an unlabelled inner node crashes under a layout fault, and a crash is no catch.
     - Blocks the release
     - The layout labels the collector and emitter nets of every npn13G2 in its top cell, and the
       benches probe those nets.
     - The layout test ``collector_and_emitter_nets_are_labelled``. On the whole vga, where the cascode
       base is an inner net, the cascode short is caught by lvs and by ``spec:vce_dc`` (1.65 V to
       1.67 V over the corners on the written record).
   * - 7
     - A cascode base at 2.75 V saturates Q3 at code 5, and the legal window for a fixed divider is only
       tens of millivolts over the corners.
     - Wrong result
     - Sizing holds both bounds at every corner. The cascode base may follow the code, or RL may drop
       toward 50 ohm. The divider time constant is at most 20 ns.
     - ``manvel size`` derives the cascode network of every candidate with its ratio of VDD in the middle of
       the cascode window, the range that keeps vbc at most 0 V at the largest tail and the VCE rows, the
       ramp's among them, with their 50 mV band at every code and corner
       (``the_derived_network_lies_in_the_middle_of_its_window``, ``the_window_moves_by_the_vce_band``). A
       shut window refuses the candidate and names the rows that bound it
       (``a_shut_window_refuses_the_candidate_and_names_its_rows``), and so does a network slower than 11 ns
       (``a_cascode_network_slower_than_11_ns_is_refused``,
       ``the_derived_cascode_network_follows_vdd_well_within_11_ns``). The written record's network sits at
       2.639 V with no load and 3.80 kohm, with a window of 0.7797 to 0.8190 of VDD around its 0.7998. On the
       extracted vga the dc bench holds VCE at 1.385 V or below (slow, code 0) and vbc at -200 mV or below
       over all 64 words, and the ramp bench holds VCE at 1.385 V through start-up (CI run of this landing).
   * - 8
     - A reference set by an rppd rises with 1/rsh, so the supply current does not close at the fast
       corner.
     - Blocks the release
     - The code-5 tail is budgeted at 22.6 mA at the fast corner, with a mirror ratio of at least 50.
     - The written record's mirror ratio is 84, and the loader refuses one under 50. ``manvel size`` derives
       RREF from I_max and the mirror ratio with the hand-written record's drop across it
       (``the_derived_dac_matches_the_hand_calculation``), and runs the real DAC and both bias networks at
       every corner on the schematic. In the CI run of this landing the project's row ``tail_budget`` holds
       the largest tail of any word at 17.01 mA at fast, and the supply row is met with the bias networks at
       17.60 mA at fast, 4.08 mA under the hand-written record's 21.68 mA.
   * - 9
     - At each detector threshold the falling XOR output may beat the rising one, leaving no DAC line hot.
     - Weak now
     - A make-before-break XOR row, and the time with no output high printed as a stretch row.
     - Not built yet (``detector:cell:xor``, ``detector:bench:ramp``).
   * - 10
     - The work plan was too coarse.
     - Weak
     - The order of work is split into issues of about three hours, with each fault added with its part.
     - This landing follows the first item of that order.

Cases of the second review
--------------------------

These cases were found by reading. Case 1 is covered by the bias networks and the ramp bench, and case 2
by the ac and dc benches of the DAC.

We ran the shortest simulation that shows case 1 (``make study-coupling``, the deck
``benches/vga/startup_coupling.sp``). It ramps VDD from 0 to 3.3 V in 1 us over vga_core at the typical
corner, with bench-side bias of about 2.0 kohm on each input, a 1 kohm cascode divider, and a 2 mA tail
that follows VDD above 1 V. With 10 pF of input coupling the input pair's VCE peaks at 1.19 V. With 1 nF
the inputs sit at 0.25 V when VDD reaches 3.3 V, and the input pair's VCE peaks at 2.39 V against the
1.5 V row. The case holds for the plan. Case 2 was simulated once the DAC existed, in the ac and dc benches.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The input bias must follow VDD within 20 ns, but the user's input coupling capacitor sits on that
       node. With 1 nF on the input bias the inputs lag at start-up and the input pair sees 2.39 V of VCE
       in our study run.
     - The port table states the largest input coupling capacitor. The input and cascode bias time
       constants match with it fitted, and the ramp bench runs with that value and with the smallest.
     - The port table states 10 pF to 22 pF, and the ramp bench runs both at codes 0 and 5. On the
       extracted vga the input pair peaks at 1.37 V with 22 pF at slow, and 33 pF gave 1.50 V on the
       schematic. The row ``vce_ramp`` is met at 1.412 V, the settled cascode at code 0.
   * - 2
     - Gain, range, step and IIP3 have no stated logic level. A switch that passes at 1.2 V drops more at
       VIH, which can take the whole gain guard band, and near-threshold off switches at VIL raise the
       code 0 current.
     - The ac and twotone benches run at VIH/VIL as well as at 0/1.08 V and 0/1.32 V, and each row takes
       its worst figure.
     - The ac and dc benches run at all four pairs, and ``manvel ac`` and ``manvel dc`` print the worst.
       The case holds. Gain, range and bandwidth are worst at 0.9/0.3 V at every corner, and the
       off switches' leakage at VIL = 0.3 V costs about 1.6 dB of range at the fast corner. Every row
       is still met. The twotone bench is not built yet (``vga:spec:iip3``).

Repairs from the first review of the core
-----------------------------------------

The review of the first core simulated it on its extracted netlist at the three corners, with an ideal
tail and bench-side bias. Its findings are numbered as in the plan's design review. The repairs landed
with the core's second revision, and the figures here come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With Re = 3.3 ohm and a 20 mA tail, IIP3 is -5.56 dBm at the fast corner against -5 dBm.
     - Blocks the release
     - Re = 4.4 ohm (rppd 45 x 0.5 um), RL = 50 ohm (12 x 2.04 um) and a 2.61 V cascode base.
     - The twotone bench on the extracted vga, with the DAC's own tail and the bias networks, gives
       -3.61 dBm at typical, -3.73 dBm at slow and -3.57 dBm at fast, each the worst of the four
       logic-level pairs at code 5 (row ``iip3``).
   * - 12
     - The cascode's internal base-collector junction is 7 mV from forward bias at slow and 20 mA, and
       forward-biased at the 22.6 mA budget. The divider's 1 kohm source hid 49 mV of it.
     - Wrong result
     - The dc bench steps 2, 20 and 22.6 mA, drives the cascode base from an ideal source (no drop), and
       prints ``vbc_v``. The project's row ``vbc`` holds it at most 0 V.
     - The row ``vbc`` on the extracted netlist: -5.9 mV at slow, -60 mV at typical and -115 mV at fast, each
       at 22.6 mA, on the first core with an ideal cascode base. ``manvel size`` holds vbc at most 0 V at the
       largest tail at every corner as one bound of the cascode window from which it derives the network
       (finding 7). On the written record the row holds at -237 mV, -235 mV and -200 mV at typical, slow and
       fast over all 64 words (CI run of this landing).
   * - 13
     - The outer part of each Re terminal is fed only through the PCell's 0.3 um Metal1 strip.
     - Wrong result
     - A Metal1 landing covers each Re terminal from end to end, with three rows of Via1 along all of it.
     - The layout tests ``resistor_terminals_are_fed_end_to_end`` and ``vias_over_part_of_re_are_caught``.
   * - 14
     - The extraction has no wire resistance. With it, Magic put 2.7 to 3.0 ohm between each side's
       emitters and Re.
     - Blocks the release
     - ``parasitics = "rc"`` on vga_core, the landing above, and the E1 and E2 labels at the centre of
       their emitters, where signoff attaches the npn13G2 terminals.
     - The test ``emitter_and_tail_paths_match_the_hand_calculation``, on the written record: 0.2135 ohm
       from Magic against 0.2173 ohm by hand, within a 15 % band. Less the 0.150 ohm that the rppd model
       takes off an extracted end, the wiring adds 0.0635 ohm, 0.95 % of Re (0.1426 ohm, 0.1491 ohm and
       0.96 % on the hand-written record). A known miss: a hand term with half the Via1 resistance moved the
       figure by only 9 % on the hand-written record and stayed inside the band.
   * - 15
     - With 0.44 ohm of emitter wiring, halving Re moves IIP3 by only 0.59 dB at fast.
     - Wrong result
     - The emitter wiring stays under 2 % of Re. The tail plate is sized so that its Metal1 adds at most
       2 % of Re a side (0.088 ohm), since the differential current crosses it.
     - The emitter wiring stays under 2 % of Re: on the written record Magic's emitter path adds 0.95 % of Re
       and the tail path 2.6 %, against the hand figures of
       ``emitter_and_tail_paths_match_the_hand_calculation`` (README, Emitter and tail wiring). The sizing
       report computes the halved-degeneration catch with 4 % of Re of wiring in series and the corner's tail,
       2.24 dB beyond the row at fast, the nearest corner (``doc/sizing.md``, Planted faults), and
       ``the_halved_degeneration_lies_above_what_signoff_measured_and_near_it`` holds the prediction to
       signoff's figure on the hand-written record. signoff catches the fault on the written record by
       ``spec:iip3``, -7.84, -7.95 and -7.78 dBm at typical, slow and fast, 2.78 dB beyond the row at fast,
       with each Re drawn at twice its width (README, Faults).
   * - 16
     - A probe by device name voids the dc bench on the extracted netlist, where the parallel devices are
       renamed.
     - Blocks the release
     - The bench writes ``show q : vbc`` after each operating point, and the post step ``manvel dc``
       prints the largest.
     - The row ``vbc`` after extraction, and the tests of the show reader and of ``manvel dc`` on captured
       ngspice output.
   * - 17
     - Under the cascode short on the whole block, a net that is not labelled with its flattened name
       loses it, and the fault run voids.
     - Blocks the release
     - Every probed net is labelled with its flattened name in the whole block's top cell.
     - The layout test ``every_probed_net_is_labelled_with_its_flattened_name`` on vga, and the fault
       ``cascode_short_vce``, which signoff now judges on vga and which fails ``spec:vce_dc``.
   * - 18
     - One 20 ns time constant for both bias networks is too slow for the cascode base and too costly
       for the input.
     - Wrong result
     - Each network has its own bound, and both draw at most 0.4 mA at fast.
     - ``manvel size`` derives both networks. Each input divider sits at 1.55 V with the source resistance
       across which the base current of the candidate's largest tail drops 0.2 V, capped at the loader's 8
       kohm (``the_derived_input_dividers_match_the_hand_calculation``), and the model's ramp VCE of the input
       pair with 22 pF bounds the cascode window. The cascode network keeps the hand-written record's series
       resistance and follows VDD within 11 ns (finding 7). Networks that draw over 0.4 mA at fast are refused
       as breaking the supply row (``networks_that_break_the_bias_budget_refuse_the_candidate``). On the
       written record both draw 0.3825 mA at fast in ngspice, and the ramp bench holds VCE at 1.385 V or below
       (row ``vce_ramp``, CI run of this landing).
   * - 19
     - Seven of ten code mutations, and swapped E1 and E2 labels, passed every test.
     - Wrong result
     - A test that kills each, in the table below.
     - Each mutation was applied by hand, the named test failed, and the change was reverted.

   * - 20
     - The trust test compared the small-signal gain with the gain under two tones, 1.19 dB apart at
       code 0.
     - Blocks the release
     - ``manvel predict`` prints the two-tone gain at the bench's drive, A H1(w1) + 3/4 A^3 H3(w1, w1,
       -w1) + 3/2 A^3 H3(w1, w2, -w2), beside the small-signal gain.
     - ``manvel trust`` compares the two-tone gain. On the schematic at typical the model gives 3.78 dB
       small-signal and 2.86 dB under two tones at code 0, and the transient 2.87 dB (``make trust``,
       ``doc/model.md``). The cubic element test above holds the two-tone gain to
       ``benches/spectrum.py``.
   * - 21
     - High injection and nf were left out of the coefficients.
     - Wrong result
     - VT = nf kT/q at the device temperature, and high injection as a series emitter resistance VT/IKF
       a device.
     - ``a_degenerated_stage_matches_a_two_tone_transient``: one npn13G2 at 5 mA (IC/IKF 0.22), 10.553 dB
       and -1.855 dBm from the model against 10.701 dB and -1.780 dBm from ngspice. Without the VT/IKF
       and re terms the model misses the gain band and the test fails.
   * - 22
     - The tail was ideal in the common-mode half circuit.
     - Wrong result
     - ``manvel op`` reads the TAIL admittance at dc, w1 - w2, 2 w1, w1 + w2 and 2 w2 for each code, and
       the common-mode half circuit carries half of it.
     - ``tail_admittance_of_2_pf_matches_hand_calculation`` (j 60.53 mS against j 60.32 mS at 4.8 GHz)
       and ``the_common_mode_half_circuit_carries_half_the_tail``.
   * - 23
     - The paper's two-node stage can't tell the internal base-emitter voltage from the base's voltage
       to ground.
     - Wrong result
     - Every nonlinear source is controlled by its device's internal base-emitter voltage.
     - ``a_degenerated_stage_matches_a_two_tone_transient``. With the sources on the base's voltage to
       ground the paper's tests still pass and this one fails.
   * - 24
     - The gm3 sign fault is caught by a thin margin, because the pair's third-order term is mostly the
       gm2 interaction through the tail.
     - Weak
     - ``manvel trust`` prints how far each code lies beyond its bands, which under the fault is the
       fault's catch margin. A margin under 1 dB is a listed miss. Neither the model nor the design is
       made worse to widen it.
     - The ``gm3_sign`` fault of ``signoff/vga.toml``, caught by ``make trust`` in signoff's faults check.
       Its margins are in ``doc/model.md``, and those under 1 dB stand in ``signoff/pending`` as
       ``manvel:fault:gm3_margin``.

Mutations that passed every test before these repairs, and the test that fails under each now:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Mutation
     - Failing test
   * - the side current quartered in the layout
     - ``wires_carry_the_budget_current`` (VDD plate 2.825 um high against 11.3 um, OUTN and OUTP
       3.55 um against 5.65 um)
   * - the E1 and E2 labels swapped
     - ``every_terminal_sits_on_the_net_its_label_names``
   * - the dc bench takes its first tail step for ``vce_v``
     - ``reversed_steps_give_the_same_worst`` (1.4098 V in order, 1.1354 V reversed)
   * - the largest step no longer compared with the record
     - ``tail_check_refuses_wrong_decks`` (the 2m 18m 22.6m deck)
   * - the input pair's IC/IKF check deleted
     - ``input_pair_past_ic_ikf_fails`` (Nx = 8 with two devices, IC/IKF 0.314)
   * - the degeneration's current-density check deleted
     - ``degeneration_past_density_fails`` (w = 9.41 um, 1.2009 mA per um)
   * - the parallel count ignored in the IC/IKF check
     - ``single_device_carries_the_whole_side`` (one Nx = 10 cascode a side, IC/IKF 0.502)
   * - the unmeasured tap clearance set to zero
     - the tiler's tap tests in ``placement.rs``. The clearance is now measured (0.31 um to npn13G2 and
       rppd, see the tap spacing note), and only ptap1 beside ptap1 keeps the 0.42 um stand-in.

Smaller points of the same review:

- The hand calculation of VCE is now compared with the cascode at 22.6 mA on the schematic (0.9696 V by
  hand, 0.9745 V from the bench, band 20 mV). A factor of 2 in the tail or in RL moves the hand figure by
  at least 256 mV.
- ``spice::read_values`` refuses nan and inf, and the tests read the post step's output and signoff's
  figure line through it.
- Each cargo test that runs a tool works in a folder of its own under the target's temporary folder.
- Every ngspice deck sets ``num_threads=1``, since ngspice otherwise runs two threads.

The review of the model plan drew code mutations at random, and 13 of 14 failed a test. The survivor and
two mutations that only manvel's layout tests caught now fail a test of the tiler itself:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Mutation
     - Failing test
   * - the GDS user unit written as 2e-3 in place of 1e-3
     - ``the_file_counts_in_nanometres_with_a_micrometre_user_unit``
   * - the GDS reference of a mirrored instance without its reflection or its 180 degree turn
     - ``a_mirrored_instance_is_reflected_and_turned_by_180_degrees``
   * - the mirror geometry about the wrong axis
     - ``a_mirror_swaps_left_and_right_and_keeps_top_and_bottom``
   * - a label matched at a corner of its box in place of its centre
     - ``a_label_is_judged_by_its_centre_and_not_its_corners``
   * - a label matched on metal of another layer
     - ``a_label_names_the_metal_of_its_own_layer``

The bias DAC
------------

These points came up while the DAC was built and joined to the core, on the schematic and on the extracted
``vga_amp``, the core over the DAC that the whole ``vga`` has since replaced.

- Several hot lines put switches in parallel in the lower legs, so a word with several hot lines carries
  more than the level of its highest line, by up to 0.71 mA at typical (all of D1 to D5 at 0.9/0.3 V). The
  test ``every_word_takes_the_level_of_its_highest_line`` holds each word to 0.2 mA and fails. It is
  ignored and listed in ``signoff/pending`` as ``manvel:test:word_levels``. Wider switches shrink the
  error but raise the code-0 tail through leakage at VIL = 0.3 V.
- The largest tail of any word is therefore not code 5 alone. The row ``tail_budget`` takes the largest
  tail over all 64 words, and RREF was lengthened from 38 to 39 um to keep it within 22.6 mA at fast.
- On the extracted DAC the code-5 tail is about 5 % below the schematic's, from the rails, risers and
  collectors in series with the switches. The rows are judged on the extracted netlist, so that loss is
  in every figure of the results.
- The joined cell labels every probed net with its flattened name. The test
  ``every_probed_net_is_labelled_with_its_flattened_name`` reads every ``xdut.`` probe of the ac and dc
  decks and fails where vga has no label for it.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - No document gave the VDD rise time, the series inductance at the inputs or the temperature, and
       outside each the vga misses a row or oscillates.
     - The port table and Results state them.
     - No bench runs outside them.
