Design review
=============

The architecture was reviewed before any circuit was designed, from the
requirements and the plan alone, by working concrete cases through it and
recomputing its budgets. No circuit was simulated in the review. The table
keeps each fault that was found, the fix taken into the plan and what now
covers it in this project. A finding whose test belongs to a part that is not
built yet is marked as not yet covered.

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
       is a 1 Mohm rhigh resistor (see the design notes).
     - ``sens`` prints ``vg_drop_mv`` at every corner, held by the project's
       row ``vg_drop`` (3 mV).
   * - 3
     - The wake-up budget left out the two-flop synchroniser. One more
       register would have put the first decision past 20 us.
     - moderate
     - PRE_G falls at count 3 and PRE_A at count 4 straight from counter
       flops.
     - ``wakeup`` with PD just after a falling CLK edge, at every corner.
   * - 4
     - t_valid defined against a "final" value passed a receiver still
       reading ones, or failed one whose decisions were all valid.
     - serious
     - t_valid needs every decision zero and VBASE - VE within -5 mV and
       +2 mV of the silence operating point to the end of 200 us.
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
       clips it on the load line.
     - Not yet covered: the model and its bench are not built.
   * - 7
     - A replica of about 1 um2 gave 3 % of parts with the preamp out of
       headroom at slow_cold.
     - moderate
     - The replica is 10 um2 (two stacked fingered devices).
     - Not yet covered: the mismatch run of bias, detector and preamp at
       slow_cold has not been run.
   * - 8
     - In power-down both SR latch inputs sit high, so the latch state and
       its current were undefined.
     - moderate
     - PD forces the latch to D = 0.
     - ``pd`` at fast_hot. The logic's reset test is not built yet.
   * - 9
     - A zero CODE woke on silence, and a change of CODE while listening
       could pass through a matching pattern.
     - moderate
     - CODE is captured while PD is high and a zero code never matches.
     - Not yet covered by a bench of the project: the logic's self-checking
       bench is not built.
   * - 10
     - CI was planned at 30 minutes but the whole-circuit runs alone are
       about 120 CPU minutes.
     - moderate
     - CI is budgeted at 60 minutes on 8 cores, long benches set
       ``minutes`` and the planted fault aims at a short bench.
     - The README's table of run times and the CI log.
