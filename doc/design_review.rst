Design review
=============

The architecture was reviewed before any circuit was designed, from the
requirements and the plan alone, by working concrete cases through it and
recomputing its budgets. No circuit was simulated in that review. The first
circuit was then reviewed from its netlists, benches and scripts with short
single-block runs and one CI run (findings 11 to 18), the plan's fixes for
those once more by reading and hand calculation (19 to 21), two further
cases found by reading the plan and the specification (C1 and C2), and the
changes of architecture that followed (22 to 26) by one reviewer who got only
the specification and the changed plan, with the changed netlists as first
built, and worked by hand calculation and a few single-block runs. The table keeps each fault that was found, the fix
and what now covers it in this project. A finding whose test belongs to a
part that is not built yet is marked as not yet covered. Findings 27 to 37
and the lesser points after them (L1 to L8) come from a review of the built
specification: netlists, benches, measurement scripts, the model, the logic,
the flow, the layout scripts and the documents, with short single-block runs
and one clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 25 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R_A carries about 1 pF of body capacitance. With PRE_A on its ends
       only, the interior kept its power-down charge and, at slow_cold, drove
       VBASE - VE to 15 to 21 mV for about 150 us, so silence read one.
     - serious
     - R_A is four rhigh sections with a PRE_A switch at VBASE and at each
       junction (the VE end is VE itself).
     - ``wakeup`` at every corner (200 us of silence, prints
       ``residual_mv``); ``wake`` and ``wake_silent`` at slow_cold.
   * - 2
     - M_ED's gate leakage through a teraohm pseudo-resistor drops VG by
       0.1 V or more at the operating point, so every .op-based run sees a
       detector that is nearly off.
     - serious
     - The bias element holds VG within 3 mV of VBED at every corner. The
       measured leakage was ten times the review's estimate, so the element
       is an rhigh resistor, now 150 kohm (finding 12, and the design notes).
     - ``sens`` prints ``vg_drop_mv`` at every corner, held by the project's
       row ``vg_drop`` (3 mV).
   * - 3
     - The wake-up budget left out the two-flop synchroniser. One more
       register would have put the first decision past 20 us.
     - moderate
     - PRE_G falls at count 3 and PRE_A at count 4 straight from counter
       flops.
     - ``wakeup`` with PD just before and just after a falling CLK edge, at
       every corner.
   * - 4
     - t_valid defined against a "final" value passed a receiver still
       reading ones, or failed one whose decisions were all valid.
     - serious
     - t_valid needs every decision zero and VBASE - VE within -2 mV and
       +2 mV of the silence operating point to the end of 200 us (the lower
       bound was -5 mV until finding 16).
     - ``wakeup`` (the measurement has its own tests in
       ``tests/test_wakeup_post.py``).
   * - 5
     - Sensitivity margins from transients that start with VBASE = VE left
       out the baseline droop on the code's last one (1.8 dB optimistic at
       fast_hot).
     - moderate
     - The sens transients drive the code itself through the front end and
       take the smallest margins over its 14 late samples.
     - ``sens``.
   * - 6
     - A model with one n V_T overstates the -30 dBm swing by 2.6 to 2.9 dB,
       because the carrier peaks reach moderate inversion.
     - serious
     - The model averages a tabulated I_D(V_G) over a carrier cycle and
       clips it on the load line. The table holds M_ED's output
       characteristics at 22 to 24 drain voltages, because its drain current
       at VBED falls by 43 % from 0.9 V to 0.2 V on the drain at tt.
     - ``model`` at every corner, held by the row ``model_swing`` (0.86 dB at
       tt, 0.12 dB at slow_cold, 0.97 dB at fast_hot against 1.5 dB).
   * - 7
     - A replica of about 1 um2 gave 3 % of parts with the preamp out of
       headroom at slow_cold.
     - moderate
     - The replica is 10 um2 (two stacked fingered devices).
     - ``headroom`` with 30 fixed-seed mismatch samples at slow_cold, held by
       the project's rows ``ve_floor_mismatch`` (VE at least 0.55 V) and
       ``tail_headroom_mismatch``.
   * - 8
     - In power-down both SR latch inputs sit high, so the latch state and
       its current were undefined.
     - moderate
     - PD forces the latch to D = 0.
     - ``pd`` at fast_hot; the logic's reset test (row ``logic_reset``, RTL in Icarus).
   * - 9
     - A zero CODE woke on silence, and a change of CODE while listening
       could pass through a matching pattern.
     - moderate
     - CODE is captured while the warm-up holds the logic (finding 17) and a
       zero code never matches.
     - The logic's self-checking bench (row ``logic_bench``): a zero code in
       silence, on the code sent and on a 70 us carrier, and CODE changed
       while listening, after the seventh falling edge.
   * - 10
     - CI was planned at 30 minutes but the whole-circuit runs alone are
       about 120 CPU minutes.
     - moderate
     - CI is budgeted at 60 minutes on 8 cores, long benches set
       ``minutes`` and the planted fault aims at a short bench.
     - The README's table of run times and the CI log.
   * - 11
     - signoff starts runs in the order of the locked rows, so the third ``sens`` run (85 CPU minutes) waited for a wake run (45): about 130 minutes against the landing's 120. Gear integration also read the envelope 8 % low, the unsafe side for ``wake_flipped``.
     - serious
     - Trapezoidal integration in every carrier bench. ``sens`` from one code transient near the crossing and one carrier-free run, its trip in a deck of its own.
     - The README's table of CPU times and the CI run's wall time.
   * - 12
     - ``wake_code`` missed at slow_cold: after the code's first one VE swung back and M_ED's gate-drain capacitance left VG 1.24 mV high 2.8 us into the next bit, so the zero read one (VBASE - VE 13.9 mV against a 9.7 mV trip).
     - serious
     - The gate bias element is 150 kohm, which with VBED's diode drains the charge in about 0.5 us (the zero then reads -5.2 mV).
     - ``isi`` at every corner, held by the project's row ``zero_after_one``; ``wake`` at slow_cold.
   * - 13
     - ``wake_silent`` passed a dead receiver and ``wake_flipped`` one that misread the code.
     - serious
     - ``wake`` and ``wake_flipped`` count late-sample decisions that differ from the bits sent, ``wake_silent`` the decisions that read one after PRE_A falls and the decisions it read.
     - The project's rows ``wake_decisions``, ``wake_flipped_decisions``, ``wake_silent_decisions`` and ``wake_silent_decisions_read`` at every corner.
   * - 14
     - ``wakeup_post.py`` charged a one to its falling edge less half a period, so the rising edge that made it, 120 fs later, counted as valid (18.65 us where 21.15 us is right).
     - serious
     - Each decision is tied by index to the rising edge that made it.
     - ``tests/test_wakeup_post.py`` with edges shifted by 1 ps either way.
   * - 15
     - The replica stayed diode connected in power-down and sank the 100 nA reference (102.6 nA into IBIAS at fast_hot).
     - serious
     - The replica sits behind a blocking device that PD opens; ``pd`` adds the current into IBIAS.
     - ``pd`` at fast_hot (5.6 nA); ``wakeup`` for the bias settling.
   * - 16
     - ``wakeup`` tested only PD just after a falling edge, the longest precharge, and its -5 mV bound would accept a residual that hides a one.
     - moderate
     - Both PD phases in one run, the later t_valid reported, the window -2 mV to +2 mV.
     - ``wakeup``.
   * - 17
     - CODE was loaded only while PD was high, so a clock stopped in power-down or a short PD pulse left the old code.
     - moderate
     - CODE loads on every falling edge while PRE_A is high.
     - The logic's self-checking bench: CODE loaded with CLK stopped in power-down, and PD pulses of 10 ns to 2 us; the planted fault ``logic_capture_enable``.
   * - 18
     - ``sens`` took V_TH from the preamp's DC trip, about 0.4 dB optimistic, and the benches held the reference supply, the logic's level and the code straps at 1.2 V at every corner.
     - moderate
     - V_TH from the clocked trip at the corner; bench levels follow the corner's supply; wire loads on VG, R_A's junctions and the tail until drawn, then the extracted layout.
     - ``sens``; every bench.
   * - 19
     - Scaling the margins themselves by the square law read up to 6.7 dB optimistic, because V_TH does not scale.
     - serious
     - The deviations from the carrier-free run are scaled, then the margins taken. The bench fails if the one level at its power is not above V_TH.
     - ``tests/test_sens_post.py``; the three-power check in ``doc/sens_scaling.rst``.
   * - 20
     - With the replica gated off, IBIAS rises to the compliance voltage, where minimum-length switches were estimated to leak about 6 nA each.
     - serious
     - One blocking device between IBIAS and the rest. Measured, the minimum device leaks least (0.52 nA at fast_hot).
     - ``pd`` at fast_hot.
   * - 21
     - The precharge residual points towards a false one, and every load on the 100 nA counts in the bias settling.
     - moderate
     - PRE_A falls one count later if the residual at slow_cold exceeds 1 mV.
     - ``wakeup`` prints the residual at both phases; 0.2 mV at tt.
   * - C1
     - PD just before a falling edge puts PRE_A at 12.5 us; a slow bias then leaves a residual that reads one for about 50 us, which the longest precharge does not show.
     - moderate
     - As finding 16.
     - ``wakeup`` at both phases, every corner.
   * - C2
     - CODE is not captured when CLK stops in power-down or the PD pulse falls between edges.
     - moderate
     - As finding 17. The port table states the rule.
     - As finding 17.
   * - 22
     - ``sens`` at one fixed power fails a corner whose crossing lies above it, although the -36 dBm row is met.
     - moderate
     - The run power is set near each corner's crossing, and the code runs again near the figure when the one level does not clear V_TH or the figure lies more than 4 dB away.
     - ``sens`` at every corner.
   * - 23
     - ``isi`` took the silence level of VE from an operating point solved in power-down, which put its trip 1.06 mV high at slow_cold.
     - moderate
     - The operating point is solved awake, as in ``sens``.
     - ``isi``.
   * - 24
     - The plan's decision counts were printed but held by no row.
     - minor
     - The project's rows of finding 13.
     - ``signoff run``.
   * - 25
     - When PD falls inside the synchroniser's recovery window PRE_A falls on the seventh falling edge, not the sixth, and CODE is loaded on it.
     - minor
     - The port table asks CODE to stay stable until the seventh falling edge after PD falls.
     - Partly: the logic's self-checking bench changes CODE just after the seventh falling edge. PD falling inside the synchroniser's recovery window is not one of its cases.
   * - 26
     - Scaled from -44 dBm to a -51 dBm crossing at slow_cold, the square law overstates the deviation by about 7 %, 0.3 dB optimistic.
     - minor
     - The run power lies near each corner's crossing (finding 22).
     - ``doc/sens_scaling.rst``.
   * - 27
     - The model's agreement row compares swings at -30 dBm, where VE falls almost to VSS in both views, so the swing is capped by VE's silence level, to which R_L is fitted, and a model with its gain doubled still met it at slow_cold.
     - serious
     - The specification's row stays, and a row of the project's own compares the model's swing with a burst of the extracted front end 3 dB above each corner's sensitivity estimate, which feeds no parameter, within 1 dB.
     - Row ``model_swing_near`` at every corner.
   * - 28
     - The model as delivered was not the fitted model. Without a parameter file it ran built-in defaults with an exponential law, the fitted files existed only under build/, and the logic's bench ran on the defaults.
     - serious
     - The three fitted parameter files are committed beside the model, each naming its generator and run on its first line, ``make model-params`` remakes them, and the model stops without a file or with a parameter missing.
     - The logic's bench and the model's records on the committed files, and the model's tests.
   * - 29
     - ``wakeup`` applied no input, so a comparator stuck at zero or a detector without gain still read 16.15 us.
     - serious
     - A -36 dBm one from PRE_A's fall, in copies of its own at both PD phases: the first decision after PRE_A falls must read it as one, and the zero after it must read zero at its later sample, half a bit after the one ends. t_valid is the later of that decision and the silent copies' figure.
     - ``wakeup`` at every corner; ``tests/test_wakeup_post.py`` (a decision stuck at zero or at one, a one read a cycle late, either of the two figures the later).
   * - 30
     - The decision counts of four rows, the zero margin of ``isi`` and the trip crossing were measured in ngspice control code with no test, and the trip read up to 0.5 mV high.
     - moderate
     - The counts, the zero margin and the trip are taken in post scripts. The trip is interpolated between the last zero and the first one, and every window is checked against the end of its run.
     - ``tests/test_wake_post.py``, ``tests/test_trip_post.py`` and the ``isi`` post script's tests, each with known answers, unequal values in both orders and garbled or missing input.
   * - 31
     - The transistor bench named "bit 3 inverted" flips CODE[10] (a one inside the 111 run), while the model's records flip CODE[3] (an isolated zero).
     - moderate
     - Each flipped case is named by the CODE index it flips, and the model's records hold CODE[10] beside CODE[3].
     - The datasheet's table and ``doc/model_records.rst``.
   * - 32
     - The datasheet's Source column came from a table in its script, so a schematic run would be labelled extracted, and the drawn blocks' rows were missing.
     - moderate
     - The view is read from the netlist column of each run's values, and the blocks' configurations follow the receiver's.
     - ``tests/test_datasheet_table.py``.
   * - 33
     - Whole-circuit runs on Magic's own netlist of a joined top would time out, and listing only the top would put the benches that place a leaf on schematics.
     - serious
     - The top is reduced like the leaves and listed beside them.
     - Not yet covered: the analog top is not drawn.
   * - 34
     - An oscillator within 0.3 uA cannot keep its comparator delay under 3 % of the half period.
     - serious
     - The oscillator may draw 0.45 uA, and the drift of its delay is budgeted.
     - Not yet covered: the oscillator is not built.
   * - 35
     - A TRIM code found at tt runs the clock 18 % slow at slow_cold and 24 % fast at fast_hot.
     - serious
     - The trim is searched at each corner's process inside one command bench.
     - Not yet covered: the oscillator is not built.
   * - 36
     - The kit's ESD diodes at RFIN add about 55 fF, which beside the full 144 fF pad estimate detune the match by about 7 dB.
     - serious
     - The bench's match carries diodevdd_2kv and diodevss_2kv at RFIN, and the pad capacitance falls to 89 fF.
     - ``gain`` and ``sens`` at every corner; the zero after a -10 dBm one, row ``zero_after_strong_one``.
   * - 37
     - ``make wake`` on a fresh clone stopped at once, because the target depended only on the RTL.
     - moderate
     - Every make target that simulates depends on the layout, extraction, reduction and RTL that it needs.
     - ``make wake`` on a fresh clone (README, Set-up and commands).
   * - 38
     - VDDA and VDDD were each given 1.08 V to 1.32 V; a VDDD below VDDA leaves the power-down headers, driven at VDDD levels, partly on.
     - serious
     - README and datasheet: one supply, tied.
     - No bench; every bench ties them.
   * - L1
     - The model ignored IBIAS and changed D at the rising edge with no delay, so a logic that samples D on the rising edge passed its bench.
     - moderate
     - The model gives no decisions without the reference current and delays D by the comparator's measured delay.
     - The logic's self-checking bench, with the logic's clock 1 ns behind the model's, and the planted faults ``logic_rising_edge_sample`` and ``logic_code_capture_pre_g`` against row ``logic_bench``. A logic that starts sampling one edge early, while PRE_A is still high, is not caught: that extra decision reads zero and leaves the register before any match.
   * - L2
     - The model's records held no offset.
     - minor
     - The records sweep the offset at plus and minus 3 sigma beside the nominal.
     - ``doc/model_records.rst``.
   * - L3
     - The PD strap in the preamp crossed one VBASE-side unit of the pair.
     - minor
     - The strap runs round the end of the pair row.
     - The preamp's own configuration (DRC, LVS, ``trip_point``).
   * - L4
     - VG had no ground ties beside M_ED's row ends, and R_A had them along its lower edge only.
     - minor
     - Ground ties close around VG and VBASE and along R_A's whole length.
     - The detector's and averager's own configurations.
   * - L5
     - The block benches' preamp stand-ins were the old 11:9 pair.
     - minor
     - They are the drawn 13:9 pair in unit fingers.
     - ``averager_tau`` and ``detector_envelope``.
   * - L6
     - The offset's 30 fixed seeds read low (1.01 mV over seeds 1 to 30 against 1.21 mV over seeds 31 to 130 for the preamp alone).
     - minor
     - The figure carries the standard error of a sigma from 30 samples (about 13 %).
     - The datasheet's table.
   * - L7
     - Documents disagreed with the netlists on I_ED by corner, the trtol of ``sens``, the chgtol of ``isi``, the gate bias's drain time, tau_E and the conditions of the gate-leakage figures, and the records named no commit.
     - minor
     - The netlists' comments and the design notes agree, the gate leakage is printed with its drain voltage by ``make pseudo-resistor``, and the records' generators name the commit of their sources.
     - ``make pseudo-resistor``; ``doc/crossings.rst`` and ``doc/sens_scaling.rst``.
   * - L8
     - "Zero DRC errors" did not say which rule groups signoff leaves out.
     - minor
     - The README says that antennas and the density and coverage rules are not checked, and why.
     - The README.
