Design notes
============

Each entry is a design failure met while building the first cut, with its
cause and the fix. Figures name the run that gave them. All come from
schematic simulations at the named corner.

Gate leakage of M_ED
--------------------

The gate current of M_ED (20 fingers of 1 um by 1 um, drain at 0.93 V) was
3.3 pA at tt and 38 pA at fast_hot in a DC run of the device alone. That is
about ten times the figure the architecture was reviewed with, and it comes
mostly from the gate-drain overlap. The bias element must therefore be below
about 80 Mohm at fast_hot to hold VG within 3 mV.

The first bias element was a 0.15 um by 100 um NMOS held in strong inversion
by VDDA, about 2 Mohm and linear over the carrier. Its own gate tunnelling
current, 5.4 nA at 1 V across the oxide, flowed half into VG and lifted it
6.3 mV above VBED at tt. A weak-inversion MOS resistor has a small gate
voltage but rectifies the carrier (its conduction rises exponentially only
when VG falls below VBED), which at -30 dBm would lift VG by tens of mV during
ones. The bias element is now a 1 Mohm rhigh resistor. It is linear, has no
gate, and its RC with Cc (0.6 us) is short against a bit, so no rectified
charge is held from one bit to the next. VG - VBED is 3 uV at tt in the
``gain`` bench's operating point. The cost is a wider noise band at VG,
which the ``sens`` bench includes.

Cc divider loss
---------------

With Cc at 0.5 pF the loss from RFIN to VG was 1.76 dB in the ``gain``
bench at tt, because the gate of the 15 um2 MOS resistor of the first cut
added about 0.1 pF at VG. With the rhigh bias element and Cc at 0.6 pF the loss is 0.9 dB, and the
passive gain is 23.4 dB at tt with the match inductor at 142 nH.

Replica ratio
-------------

A replica of three parallel strings of three stacked 1 um by 1 um devices gave
a ratio of 29 to M_ED's 15 fingers instead of 15, because the halo implants
of the short units make a stack stronger than a single long device. The ratio
was constant to 3 % over tt, slow_cold and fast_hot, so stacking was kept.
The replica is now two stacked devices of five fingers each (10 um2), which
gives 1.58 uA in M_ED's 20 fingers at all three corners.

Precharge release residual
--------------------------

With 0.3 um by 0.5 um switches, VBASE - VE rose to 1.9 mV after PRE_A opened
in the ``wakeup`` bench at tt, close to the +2 mV bound of t_valid. The
cause was the PRE_G switch: its channel charge lowered VG by 0.9 mV when it
opened, VE rose by 4 mV, and VE had not settled again 2.5 us later when PRE_A
opened. Both precharge switches are now of minimum size (0.15 um by
0.13 um). The VG step fell to 0.17 mV and the residual to 0.4 mV at tt.

Power-down current
------------------

The ``pd`` bench gave 307 nA at fast_hot against the specification's 20 nA.
VBED is only 80 mV at fast_hot, so M_ED with its gate at VSS still conducts
about 0.2 uA, and the preamp's tail leaks tens of nA. A PMOS header driven
by PD now opens R_L's supply, and another opens the preamp's mirror. The
detector therefore has a PD port, which the architecture did not give it. The
``pd`` bench now gives 13.3 nA at fast_hot. With R_L's supply open, VE falls
towards VSS in power-down instead of staying at VDDA, so the precharge
residual now pushes VBASE - VE towards zero rather than towards a false one.

Transient accuracy
------------------

A front-end transient at -30 dBm with ``reltol=1e-3`` gave envelope swings
of 0.24 V where runs with ``reltol=1e-4`` gave 0.64 V, because the step
control then skipped across carrier cycles. Every bench keeps
``reltol=1e-4`` with gear integration. Leaving the maximum step to the
truncation error (``tran 1n``) gave the same late-sample VBASE - VE as a
fixed 50 ps step within 0.2 mV, with 1.26 million points instead of 2.48
million and 14 CPU minutes instead of 21.

Logic in the simulator
----------------------

An adc_bridge with separate low and high thresholds gives x between them,
and the logic took each CLK edge as two edges, so PRE_G fell after 7.4 us.
The bridges now use one threshold at half the supply. Icarus also receives
its first input values before any process waits on them, so PD high from
time zero gave no reset. The logic's include holds PD low to the logic for
the first 10 ns to give the reset an edge. A second d_cosim instance in one
ngspice run crashed the simulator, so each wake case is a deck of its own.

Preamp threshold and headroom
-----------------------------

The first preamp pair of 10 um and 7 um (L 2 um) tripped at 21.6 mV at tt in
a DC sweep of bias and preamp, not at the 12 mV that n U_T ln(10/7) gives,
because the pair runs closer to moderate inversion than assumed. At fast_hot,
with VE at its silence level of 1.107 V, the mirror's diode left M2 only
60 mV of drain-source voltage and the gain fell to 3.7. The pair is now
11 um and 9 um, which trips at 12.3 mV (tt), 10.7 mV (slow_cold) and 13.8 mV
(fast_hot), and the mirror is 12 um by 2 um, whose lower V_SG leaves M2
0.13 V at fast_hot with a gain of 18. The ``offset`` bench then gives a
sigma of 1.62 mV over 30 samples at tt.

Comparator latch and time steps
-------------------------------

The SR latch nodes hold a few fC, below ngspice's default charge tolerance,
so their steps had no truncation control. In the ``offset`` bench the latch
then flipped between two time points and gave trip errors of tens of mV. In
the ``wakeup`` bench at slow_cold, run with trtol at 7, the step collapsed at
a clock edge. The ``offset`` bench sets ``chgtol=1e-17`` and the wake
benches ``chgtol=1e-15``, the largest value with which the ``wakeup`` bench
ran at slow_cold with trtol at 7. It costs the carrier 41 points a cycle
instead of 33. The
latch's NAND stacks take SB and RB on their bottom devices, because with them
on top the latch remembered its last decision by over 10 mV at its input.

Power-down leakage of short devices
-----------------------------------

In this PDK the lv NMOS threshold falls with channel length (0.34 V at
0.13 um and 0.13 V at 0.5 um at fast_hot), so an off NMOS of 0.5 um leaks ten
times more than one of 0.13 um. The rule of 0.5 um or more on every off
device is kept in the first cut. The comparator's power-down current is
3.7 nA at fast_hot with it, and 0.9 nA was measured with short off NMOS.

Time step with the logic in the loop
------------------------------------

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
circuit. With the logic's bridges the carrier took 65 points a cycle instead
of 33, and a wake run at tt did not finish within 40 minutes. The wake decks
set ``xtrtol=7``, which restores the step control that was checked against
fixed 50 ps steps.

Bench reference
---------------

The bench reference's PMOS mirror once stopped a run with "timestep too
small" at its diode node. A 1 pF capacitor from the diode to the bench
reference's own supply cleared it.

Averager precharge
------------------

The VE end of R_A is VE itself, so it has no PRE_A switch. The switches sit
at the three junctions and at VBASE.

Integration method and the match
--------------------------------

Gear integration damps the tuned match. On bit 0 of the code at -48 dBm (tt,
a 41 us run of the front end) gear with ``tran 1n`` gave a one level of
14.2 mV and a VG swing of 32.7 mV peak to peak, where trapezoidal
integration with trtol at 1 gave 17.9 mV and 37.3 mV, and the AC passive
gain predicts 37.3 mV. The ``sens`` bench therefore uses trapezoidal
integration with trtol at 1, at 84.5 CPU minutes a corner. The wake benches
still use gear, so their envelope reads about 20 % low. That is on the safe
side for ``wake`` at -30 dBm, where the late-sample margins are hundreds of
millivolts, and the ``wake`` rows are pass or fail figures only.

Sensitivity powers
------------------

A first ``sens`` run at -48, -42 and -36 dBm did not bracket the crossing at
slow_cold, which lies near -51 dBm. The powers are now -54, -48 and -42 dBm,
which bracket it at all three corners. Linear interpolation in dB between
6 dB steps reads up to about 1 dB worse than the square-law curve between
them.

Wake run length
---------------

The first complete run of the configuration on a clean clone ended the wake
runs at 102 us to save carrier time, and every ``wake`` run read IRQ = 0. A
run of the whole circuit to 38 us at tt showed D high through the first one
of the code, and the logic in ngspice with D changing at each decision, as
the comparator drives it, raised IRQ at 103.77 us. The last bit's late
decision is sampled at 101.25 us and IRQ is a register that is set on the
next falling edge, so the wake runs end at 105 us again.
