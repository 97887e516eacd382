Design notes
============

Each block is described in normal operation first, with its operating point
at tt, and then with the design failures met while building it, each with
its cause and fix. Figures name the run that gave them and say whether they
come from the schematic or from the extracted layout. ``signoff sim`` runs
are of ``signoff/javrik.toml`` unless another configuration is named.

Bias
----

IBIAS sinks the 100 nA reference through one blocking device, a minimum
size lv NMOS driven by PD inverted, into a replica of M_ED: two stacked
devices of five 1 um by 1 um fingers (10 um2), diode connected. Switches
pass the replica's gate voltage to VBED, which biases the detector's gate,
and to VBT, which biases the preamp's tail. In power-down the blocking device
opens, IBIAS rises to the reference's compliance and clamps pull VBED and VBT
to VSS, so the reference current stops. At tt the replica's gate sits near
0.19 V (0.30 V at slow_cold, 0.08 V at fast_hot).

The blocking device is the only one that sees the compliance voltage. An
off lv NMOS with 1.32 V across at fast_hot leaks 0.52 nA at 0.15 um by
0.13 um, 5.5 nA at 0.3 um by 0.5 um and 2.3 nA at 0.3 um by 5 um (DC runs of
the device alone), because in this PDK the lv NMOS threshold falls with
channel length (0.34 V at 0.13 um and 0.13 V at 0.5 um at fast_hot). The
``pd`` bench gives 5.1 nA from VDDA and 0.51 nA into IBIAS at fast_hot with
IBIAS at 1.32 V (``signoff sim ... pd --corner fast_hot``, schematic).

Replica ratio
~~~~~~~~~~~~~

A replica of three parallel strings of three stacked 1 um by 1 um devices
gave a ratio of 29 to M_ED's 15 fingers instead of 15, because the halo
implants of the short units make a stack stronger than a single long device.
The ratio was constant to 3 % over tt, slow_cold and fast_hot, so stacking
was kept. The two stacked devices of five fingers give 1.58 uA in M_ED's
20 fingers at all three corners.

Replica in power-down
~~~~~~~~~~~~~~~~~~~~~

The first bias block kept the replica diode connected in power-down, where
it sank the whole reference (102.6 nA into IBIAS at fast_hot against 5.1 nA
from VDDA). The replica now sits behind the blocking device described above.
The bias still settles within the wake-up budget: at slow_cold VBED is within
1.1 mV of its final value 3 us after PD falls and within 0.02 mV 4 us after
(a front-end transient without carrier, schematic).

Bias layout
~~~~~~~~~~~

``layout/javrik_bias_layout.py`` draws the block as one row of NMOS, 36.2 um
by 7.3 um (264 um2). The replica is XMR1 over XMR2 in M_ED's own finger,
1 um by 1 um at M_ED's 1.38 um pitch, each device a kit PCell of five
fingers. XMR2 starts on XMR1's last strip, NR, which the two share, and one
gate bar under both is contacted at every finger from a Metal1 strip, as
M_ED's VG strip; strip 0 (NB) drops to that strip for the diode. Ground ties
of 1 um by 2 um stand 0.8 um from both ends of the replica, as at M_ED's row
ends, and a third left of the blocking device. The blocking device is left of
the replica and the switches and clamps right of it, with the PD inverter's
PMOS in its well at the right end. Sources and drains rise to Metal2 buses
above the row, gates drop to the PDB and PD buses below it, and VDDA runs
below from the well tap. IBIAS and VSS are labelled on the left edge, VBED,
VBT, PD and VDDA on the right. DRC is clean, LVS matches its 9 devices and 6
ports, and ``layout/javrik_reduce.py`` keeps all 25.0 fF of Magic's netlist
(``make layout reduced`` and ``signoff run signoff/javrik_bias.toml`` on
commit c6d8b11).

The block's own row, ``vbed_shift``, holds VBED at the silence operating
point within 5 mV of the schematic's figure at each corner
(``benches/bias_vbed.sp``: 100 nA from the bench reference, PD falling at
1 us, VBED averaged over the last 5 us of a 30 us transient). The schematic
gives 185.59 mV at tt, 296.94 mV at slow_cold and 81.23 mV at fast_hot
(``signoff sim signoff/javrik_bias.toml bias_vbed --corner CORNER
--schematic`` on commit c6d8b11), which the configuration's corners carry as
a parameter, and the layout lies within 0.002 mV of it at every corner. The
window is what VE's floor allows: 5 mV more at slow_cold raises I_ED by 22 %
and lowers VE by about 83 mV, which would take the lowest of the 30 mismatch
samples of the CI run of commit 6d91b78 (0.642 V) to within 10 mV of the
preamp's 0.55 V floor.

Since commit c6d8b11 the whole-circuit benches simulate the bias block's
reduced extraction. On that commit (``signoff sim signoff/javrik.toml
BENCH --corner CORNER``) ``iq`` gives 2.007 uA at tt, ``pd`` 5.66 nA at
fast_hot (5.14 nA from VDDA, 0.51 nA into IBIAS), ``model`` a VE at silence
of 0.9075 V, 0.7076 V and 1.1074 V and a swing error of 0.877 dB, 0.119 dB
and 0.991 dB (tt, slow_cold, fast_hot), and ``wakeup`` a t_valid of
16.15 us at slow_cold. With the schematic bias and the other blocks as drawn
on that commit, ``pd`` gives 5.66 nA and ``model`` the same VE at silence
and swing errors but 0.996 dB at fast_hot. ``headroom`` at slow_cold over 30
mismatch samples gives VE from 0.661 V to 0.750 V and the tail node from
354 mV to 435 mV, where the schematic bias gave 0.642 V to 0.741 V and
336 mV to 426 mV with the same seeds.

Mismatch in the extracted bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws each MOS instance's threshold and mobility offsets with a
sigma of its coefficient over sqrt(m w l), with w the instance's whole width
(3.9 mV um for the lv NMOS threshold). The reduced netlist merges the
replica's five fingers into one instance of w 5 um and ng 5, which draws the
same sigma as the schematic's device, while Magic's netlist keeps five 1 um
instances whose mean has that sigma too. Only the width and length offsets
(4 nm and 2 nm, absolute) are drawn once for the merged device where Magic's
netlist draws them once a finger, which is negligible on 1 um fingers. Over
the 30 ``headroom`` samples at slow_cold VE's sigma is 20.8 mV with the
reduced bias, 21.0 mV with Magic's netlist of the bias and 21.4 mV with the
schematic bias (a configuration of commit c6d8b11 with the bias's
``extracted`` pointed at each). The lowest sample moves, 0.661 V, 0.653 V and
0.642 V, because the seeded draws go to the devices in netlist order, which
differs between the three netlists.

Bias faults in the layout
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract`` writes no netlist for a layout that does not match its
schematic, so a fault drawn in the layout script alone stops ``make
reduced`` and never reaches the whole-circuit benches. The two planted bias
faults therefore change the layout script and the schematic alike, and
rebuild the reduced netlist (``build = "make layout reduced"``): the blocking
device's gate on the VDDA bus gives 107.95 nA in ``pd`` at fast_hot, and the
replica's lower device with two fingers gives VE at silence 0.504 V at
slow_cold in ``model`` (``signoff run signoff/javrik.toml --only faults`` on
commit c6d8b11, each fault's own run). The VDDA bus runs below the row with
the gate buses so that the first fault's gate reaches it without crossing
the VSS bus, which shares a track with VDDA in the first draft.

The bench's first draft named a measure ``vbed``, after the node: ngspice
then read ``v(vbed)`` in the next measure as that scalar and returned 0 with
the window's end at 0. Measures are now named apart from nodes.

Detector
--------

The RF input reaches the gate VG of M_ED through Cc (0.6 pF of cap_cmim, top
plate on VG). VG is biased from VBED through a 150 kohm rhigh, and the PRE_G
switch ties it to VBED during the warm-up. M_ED is 20 fingers of 1 um by
1 um in weak inversion at 1.5 uA, loaded by R_L (180 kohm of rhigh) from a PD
header and by C_E (0.5 pF). The carrier raises M_ED's mean current, so VE
falls. At silence VE sits at 0.908 V at tt, 0.708 V at slow_cold and 1.107 V
at fast_hot (``signoff sim ... headroom``, schematic). Over 30 mismatch
samples at slow_cold VE stays between 0.642 V and 0.741 V (``headroom`` in
the clean-clone CI run named in the README, extracted detector and preamp),
above the preamp's 0.55 V floor.

The passive gain from the matched source voltage to VG is 23.2 dB at tt on
the extracted detector. The extracted layout adds 11.7 fF from VG to VSS and
5.7 fF at Cc's bottom plate, so the bench's 150 fF pad estimate is 144 fF
beside it and the inductor stays at the 142 nH chosen at tt. With them the
match peaks at 911 MHz on the extracted core and at 940 MHz on the schematic.

ESD diodes at RFIN
~~~~~~~~~~~~~~~~~~

The bench's match carries the kit's 2 kV pad diodes, diodevdd_2kv from RFIN
to a supply at the corner's level and diodevss_2kv from VSS to RFIN, from
the kit's ESD model library, which the configurations include. At RFIN's DC
level of 0 V they hold 33.0 fF (diodevss_2kv) and 21.7 fF (diodevdd_2kv,
1.2 V reverse), 54.7 fF together, in an AC run of the two diodes alone at
915 MHz and 27 C (22.2 fF and 21.3 fF for diodevdd_2kv at 1.08 V and
1.32 V). They replace that share of the 150 fF pad estimate, so CPAD falls
from 144 fF to 89 fF and the pad's total at 0 V is unchanged.

The passive gain moved by less than 0.2 dB, so the inductor was not retuned
and stays at 142 nH (``signoff sim ... gain --corner CORNER``, extracted
detector, before on 5c0745d and with the diodes on e36ac01):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - With the diodes
   * - tt
     - 23.24 dB
     - 23.21 dB
   * - slow_cold
     - 23.42 dB
     - 23.26 dB
   * - fast_hot
     - 23.01 dB
     - 23.00 dB

On e36ac01 at tt the fall of VE at the end of a 2 us burst at -40 dBm is
97.7 mV against 97.8 mV before (``signoff sim signoff/javrik_detector.toml
detector_envelope --corner tt``, extracted detector), and the zero after a
-30 dBm one keeps a margin of 27.4 mV against 27.5 mV before (``signoff sim
... isi --corner tt``, extracted core).

Gate bias element
~~~~~~~~~~~~~~~~~

The gate current of M_ED (20 fingers of 1 um by 1 um, VG at VBED, drain
behind R_L) is 3.0 pA at tt with the drain at 0.91 V and 75 pA at fast_hot
with the drain at 1.11 V (``make pseudo-resistor``, an operating point of the
schematic), mostly through the gate-drain overlap, about ten times the figure
the architecture was reviewed with. A pseudo-resistor, as the specification names, cannot hold
VG against it. With two diode-connected 0.15 um by 10 um PMOS back to back in
place of the rhigh, VG sits 60 mV above VBED at fast_hot and 28 mV at tt, and
VE falls from 1.107 V to 0.655 V at fast_hot (the same run). The first MOS bias element, a 0.15 um
by 100 um NMOS held in strong inversion by VDDA, leaked its own gate current
into VG and lifted it 6.3 mV at tt. A weak-inversion MOS resistor rectifies
the carrier. The bias element is therefore an rhigh resistor, which is linear
over the carrier and has no gate. VG - VBED at the silence operating point is
0.4 uV at tt (``sens``, schematic).

Charge on VG after a one
~~~~~~~~~~~~~~~~~~~~~~~~

With a 1 Mohm bias element, ``wake`` missed the code at slow_cold. The code's
first one at -30 dBm drives VE down to about 35 mV and M_ED deep into triode,
where its gate-drain capacitance is large. When the one ends, VE swings back
by 0.65 V and couples charge onto VG. The 1 Mohm and VBED's diode (about
300 kohm) drained it with a time constant of about 1.5 us, so VG was still
1.24 mV high 2.8 us into the following zero and, with g_m R_L of about 15 at
slow_cold, VBASE - VE was 13.9 mV against a trip point of 9.7 mV: the zero
read one (``isi`` at slow_cold, schematic). A 150 kohm element drains it in
about 0.5 us, and the same zero reads VBASE - VE = -5.2 mV with VG 0.009 mV
above VBED. The ``isi`` bench keeps the case at every corner. A cascode on
M_ED would also have removed the coupling, but needs a bias from more current
and headroom at slow_cold. The lower resistance raised the passive gain by
about 0.4 dB, because the 308 um resistor's body capacitance detuned the
match more than the 150 kohm loads it.

Zero after a strong one
~~~~~~~~~~~~~~~~~~~~~~~

The isi decks write the preamp's DC sweep and the transient into their run
folder, and ``benches/isi_post.py`` measures them. It interpolates the DC trip
(OUTP - OUTN = 0) between the last point below zero and the next, averages
the windows with their ends interpolated, and fails when a window lies past
the end of the run. On 2264bc8 the zero after the -30 dBm one keeps
27.43 mV at tt (``signoff sim ... isi --corner tt``, extracted core,
schematic bias), against 27.42 mV from the deck's own measurements on
e36ac01.

The ``isi_strong`` bench repeats ``isi`` with the one at -10 dBm, and the
project's row ``zero_after_strong_one`` holds its late zero sample at least
3 mV below the preamp's DC trip at every corner. At -10 dBm the carrier
drives RFIN about 0.8 V below VSS, where diodevss_2kv clamps it, and VG
follows through Cc to about -0.5 V. VBASE follows VE down during the one, so
the following zero reads VBASE - VE below zero, and 2.8 us after the one
VG is within 0.03 mV of VBED. The gate-drain charge of M_ED that once made a
zero read one at -30 dBm (above) is drained by the 150 kohm bias at this
power too. Runs of ``signoff sim ... isi_strong --corner CORNER`` on
commit 85f77ef (extracted core, schematic bias):

.. list-table::
   :header-rows: 1

   * - Corner
     - DC trip
     - Late zero sample
     - Margin
     - VG - VBED at 40 us
     - Lowest VG
     - Lowest RFIN
   * - tt
     - 11.69 mV
     - -20.64 mV
     - 32.3 mV
     - 0.013 mV
     - -0.531 V
     - -0.796 V
   * - slow_cold
     - 9.20 mV
     - -3.81 mV
     - 13.0 mV
     - 0.026 mV
     - -0.511 V
     - -0.878 V
   * - fast_hot
     - 13.82 mV
     - -61.37 mV
     - 75.2 mV
     - 0.010 mV
     - -0.527 V
     - -0.714 V

The lows are taken from the start of the one, because VG sits at VSS in the
power-down before it. The smallest margin, 13.0 mV at slow_cold, is close to
the 13.5 mV of the -30 dBm one there (the clean-clone CI run named in the
README, before the diodes).

Power-down current
~~~~~~~~~~~~~~~~~~

VBED is only 80 mV at fast_hot, so M_ED with its gate at VSS still conducts
about 0.2 uA, which gave 307 nA in the first ``pd`` run. A PMOS header driven
by PD opens R_L's supply, and another opens the preamp's mirror. The detector
therefore has a PD port. With R_L's supply open, VE falls towards VSS in
power-down, and when PD falls VE first rises towards VDDA before VBED has
charged, so the precharge residual points towards a false one.

Cc divider loss
~~~~~~~~~~~~~~~

With Cc at 0.5 pF the loss from RFIN to VG was 1.76 dB at tt, because the
gate of the first MOS bias element added about 0.1 pF at VG. With the rhigh
bias element and Cc at 0.6 pF the loss is 0.9 dB.

Ground ties
~~~~~~~~~~~

Ground ties stand round the gate bias on three sides, 0.6 um from its
implants, joined on Metal1 under the PRE_G and VBED runs to the tie at M_ED's
right end. The ties at both row ends are 2 um tall and 0.8 um from the row,
beside both ends of the gate bar and the VG strip. The gate bias and the
PRE_G switch moved 1.8 um right to make room between Cc and the resistor.
The first ties stood 0.3 um apart at their corners, which failed the pSD
spacing of 0.31 um (pSD.b) with the PCells' own pSD margins, and they now
stand 0.4 um apart. The block grew to 1656 um2, and the envelope falls
97.6 mV, 176.6 mV and 52.3 mV (tt, slow_cold, fast_hot; ``signoff run
signoff/javrik_detector.toml`` on commit c6d8b11), against 97.8 mV,
176.8 mV and 52.4 mV before.

Averager
--------

R_A is four rhigh sections of 8.25 Mohm (0.5 um by 2549 um each) from VE to
VBASE, with C_A (3 pF of cap_cmim) at VBASE. PRE_A drives a PMOS switch from
VE to each junction and to VBASE, so the body capacitance of R_A (about 1 pF)
is precharged along its length. The VE end is VE itself. tau_A is 117 us at
tt, 186 us at slow_cold and 70 us at fast_hot on the extracted layout
(``signoff run signoff/javrik_averager.toml``). Each section is drawn as 50
straight segments of 51 um joined by Metal1, on one pitch across the four
sections, with C_A beside the VBASE end and each switch under its junction.

Precharge release residual
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.3 um by 0.5 um switches, VBASE - VE rose to 1.9 mV after PRE_A opened
in ``wakeup`` at tt, close to the +2 mV bound of t_valid. The PRE_G switch's
channel charge lowered VG by 0.9 mV when it opened and VE had not settled
2.5 us later. Both precharge switches are now of minimum size. The residual
is 0.2 mV at tt at both PD phases (``wakeup``, schematic).

Extracted averager in the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts each of the 200 segments as its own rhigh device, with about
1500 capacitors of a few attofarads between the segments' joints and pieces
of floating metal. With that netlist a 2 us ``pd`` transient took 57 s of CPU
against 2.1 s for the schematic, with the same 1017 time points: the
attofarad capacitors slowed the matrix solution, and the run without them
took 4 s. ``layout/javrik_reduce.py`` (``make reduced``) now merges the
series segments into the four sections, moves each joint's capacitance to the
nearer end of its section, drops the capacitors under 0.1 fF that couple
floating metal to its neighbours, and merges parallel MOS fingers. It keeps
1225 fF of Magic's 1241 fF on the averager, and the same transient takes
2.4 s. The whole-circuit configuration simulates the reduced netlists. The
drawn blocks' own configurations simulate Magic's netlists as they are.

Ground ties along R_A
~~~~~~~~~~~~~~~~~~~~~

R_A, 172 um by 51 um, had ground ties only under its lower edge, at the
switches. Ties now run along its left end, its top edge and its right end
beside VBASE, 0.6 um from the resistor bodies' implants, each leg down to the
VSS rail, with one more under the VBASE run between R_A and C_A. The block
grew to 13675 um2 and tau_A stays at 117.9 us, 186.4 us and 70.4 us
(``signoff run signoff/javrik_averager.toml`` on commit c6d8b11).

Preamp
------

The preamp is a five-transistor OTA. M1 on VE (13 fingers of 1 um by 2 um)
and M2 on VBASE (9 fingers) share a tail of 0.3 uA, three times the replica
current, from a stacked pair on VBT. The PMOS mirror (M3, M4, four fingers of
3 um by 2 um) has its diode on the VBASE side, and OUTP and OUTN feed the
comparator. The unequal pair puts the trip point at VBASE - VE = V_TH, so
silence reads zero. The DC trip is 11.7 mV at tt, 9.2 mV at slow_cold and
13.9 mV at fast_hot, the same on the schematic and the extracted layout
(``signoff run signoff/javrik_preamp.toml``). The pair is drawn in one row of
unit fingers with a dummy at each end and at the centre, in an order that
puts both centroids on the centre and gives both sides the same mean square
distance from it. The mirror is drawn side by side with a dummy at each end.
The PD strap from the header down to the tail clamp runs on Metal3 round the
right end of the pair row and past the buses' ends, where it crossed one
VBASE-side unit of the pair before. The block is 1215 um2 and trips at
11.69 mV, 9.20 mV and 13.85 mV (``signoff run signoff/javrik_preamp.toml``
on commit c6d8b11).

Preamp threshold and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pair of 10 um and 7 um (L 2 um) tripped at 21.6 mV at tt, not at
the 12 mV that n U_T ln(10/7) gives, because the pair runs closer to moderate
inversion than assumed. At fast_hot, with VE at 1.107 V, the mirror's diode
left M2 only 60 mV of drain-source voltage and the gain fell to 3.7. A mirror
of 12 um by 2 um leaves M2 0.13 V at fast_hot with a gain of 18.

Unit fingers and the narrow-width effect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic's single fingers of 11 um and 9 um tripped at 12.3 mV, but the
pair drawn as 1 um unit fingers, a true 11:9, tripped at 6.4 mV on the
extracted layout (``signoff run signoff/javrik_preamp.toml``): about 6 mV of
the schematic's trip came from the narrow-width effect of the wider single
finger. The schematic now gives the pair and the mirror as the drawn fingers,
and the pair is 13:9, which trips at 11.7 mV.

Comparator
----------

The clock gate passes CLK to the StrongARM only while PD is low. The
StrongARM evaluates OUTP against OUTN while CLK is high, and its SR latch
holds D through the low phase. PD forces the latch to D = 0. The input pair is
split into two units a side, placed common-centroid with a dummy at each end,
and the cross-coupled pairs and precharge devices are mirrored about the same
axis. The block's own row holds ten clocked decisions at +-10 mV around the
preamp's output level right at every corner on the extracted layout
(``signoff run signoff/javrik_comparator.toml``).

Latch and time steps
~~~~~~~~~~~~~~~~~~~~

The SR latch nodes hold a few fC, below ngspice's default charge tolerance,
so their time steps had no truncation control. In ``offset`` the latch then
flipped between two time points and gave trip errors of tens of mV. In
``wakeup`` at slow_cold with trtol at 7 the step collapsed at a clock edge,
and with two copies of the front end it collapsed at tt too. ``offset`` sets
``chgtol=1e-17`` and the wake and wakeup benches ``chgtol=1e-15``.

Latch memory
~~~~~~~~~~~~

The latch's NAND stacks take SB and RB on their bottom devices, because with
them on top the latch remembered its last decision by over 10 mV at its
input. The state-dependent load on SB and RB still biases each decision by
its previous one, by 2 to 3 mV at the comparator's input at tt and 3 to 5 mV
at fast_hot (schematic), so the block's row is held at +-10 mV, not +-2 mV.
Through the preamp's gain of about 20 that is 0.1 to 0.25 mV at VBASE - VE,
and the ``offset`` bench's clocked trip includes it.

Layout coupling
~~~~~~~~~~~~~~~

In the first drawn comparator INN coupled 1.5 fF to DP against 0.04 fF from
INP to DN, and every decision read zero. CLKG beside SB made every decision
read one. Shields on VSS, input tracks of equal length and input units that
face so that DP and DN alternate fixed both. SB and RB still differ by
0.4 fF, which leaves the extracted comparator making wrong decisions at
+-5 mV.

Power-down leakage of short devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nmos that are on in power-down are of minimum size, whose gate leakage is 50
times lower than at 0.5 um length. The comparator's power-down current is
3.7 nA at fast_hot, and 0.9 nA was measured with short off NMOS.

Logic
-----

A two-flop synchroniser on falling CLK edges releases the logic 2.5 us to
5 us after PD falls. The counter then holds PRE_G for three falling edges and
PRE_A for four, both straight from counter flops. CODE is loaded on every
falling edge while PRE_A is high, so loading spans power-down and the warm-up,
and a clock stopped in power-down or a PD pulse between two edges still loads
it. D is shifted in on every falling edge once PRE_A has fallen, and IRQ is
set when either the even or the odd samples of the last 28 equal a nonzero
CODE.

Logic in the simulator
~~~~~~~~~~~~~~~~~~~~~~

An adc_bridge with separate low and high thresholds gives x between them,
and the logic took each CLK edge as two edges, so PRE_G fell after 7.4 us.
The bridges use one threshold at half the corner's supply. Icarus also
receives its first input values before any process waits on them, so PD high
from time zero gave no reset, and the logic's include holds PD low to the
logic for the first 10 ns. A second d_cosim instance in one ngspice run
crashed the simulator, so the ``wakeup`` bench, which needs two copies of the
logic, runs both in one Icarus module.

Icarus 13 never matches a ``case`` item that is a string, so the model's
parameter reader first set ``r_l`` for every name (with a VVP error on
stderr and exit 0). The names now go through ``==`` comparisons, and the
``model`` bench fails on any error text in vvp's output. In the reset test,
``$isunknown`` of a concatenation of outputs read 1 with every bit known, so
the test copies the outputs into one vector before the check.

Correlator layout
~~~~~~~~~~~~~~~~~

The stock OpenROAD flow places and routes the correlator in 146 um by 146 um
with 54 registers (``flow/``, ``make flow``). The kit has no flip-flop on the
falling edge, so each register gets an inverter on its clock, and the tree
builder reports each of those 56 inverters as a one-sink cluster. The
platform's own routing tracks miss the cells' pins, and pin access took 76 s
in global and again in detailed routing (274 s for the flow). Tracks of
0.48 um by 0.42 um on Metal1 to Metal5 and a layer adjustment of 0.3 cut the
flow to 155 s. With a hold margin of 0.1 ns the fast corner's hold slack
ended at 0.097 ns after routing, and 0.2 ns gives 0.246 ns. PD and CODE made
false paths left 15 inputs unconstrained in OpenROAD's setup check, so they
have an input delay of zero, a maximum delay of half a period and no hold
check. The kit's minimal DRC deck reports 13 density and coverage items on
the bare macro, which the chip's fill resolves. The flow script prints them
as ``drc_density_items`` apart from ``route_violations``.

Model
-----

``model/javrik_afe_model.sv`` is a real-number model of ``javrik_afe`` with
the same ports, for records too long for the transistors. RFIN carries the
available power of the 50 ohm source in watts, and VDDA and VSS are
voltages. The gate amplitude is V_g = A sqrt(2 R_s P). VE's level under a
carrier is where the load line of R_L meets M_ED's drain current averaged
over one carrier cycle (64 angles) at VE, found by bisection, and the
envelope swing is the silence level less that level. VE follows it with
tau_E, or with tau_pre while PRE_A is high, and VBASE follows VE with tau_A.
PD pulls VE to VSS and PRE_G removes the carrier. On each rising CLK edge the
decision is one when VBASE - VE, plus a Gaussian sample of sigma from the
seeded generator, exceeds V_TH plus the offset. D is unknown (X) from the
edge until the comparator's delay has passed and then carries the decision,
so a flop that samples D on the rising edge reads X. IBIAS is the current in
amperes that the pin sinks from its reference (100 nA). Below 50 nA, which
includes an undriven port, the model takes no decisions and D stays 0.

The parameter file holds one ``name value`` line a parameter and the table
of M_ED as ``drain VD`` lines, each followed by its ``id VG ID`` lines. Lines
that start with ``#`` are comments. Its path is the parameter PARAMS or the
plusarg ``+model_params=``. ``id`` lines before any ``drain`` line are taken
as the saturated device, with the drain current falling linearly to zero
below 50 mV. The model stops with ``$fatal`` without a file, and when the
file misses a parameter or the table. The fitted files of the three corners
are committed as ``model/javrik_afe_model_CORNER.txt`` and are remade by
``make model-params``, whose first line names the commit, the command and
the views of its run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source in the ``model`` bench
   * - ``drain``, ``id``
     - I_D(V_G) of M_ED at each drain voltage, VBED plus and minus 200 mV
       in 5 mV steps
     - DC sweeps of the detector with the load's supply tied to the drain,
       at 22 to 24 drain voltages from 5 mV to VDDA and at VE's silence level
   * - ``vbed``
     - gate bias of M_ED
     - operating point of the front end awake, without carrier
   * - ``r_l``
     - load from VDDA, header included
     - (VDDA - VE) / I_ED at that operating point, I_ED from the table
   * - ``n_vt``
     - weak-inversion slope, used below the table
     - fit of ln I_D over VBED - 100 mV to VBED at the silence slice
   * - ``gain``
     - passive gain A from the matched source voltage to VG
     - AC run at 915 MHz through the bench match
   * - ``tau_e``, ``tau_pre``, ``tau_a``
     - VE's pole, VE with the averager tied to it, and the averager
     - 63 % of the response to a 20 nA step drawn from VE, with PRE_A low,
       high, and low again for VBASE
   * - ``vth``
     - threshold of VBASE - VE
     - clocked trip of the preamp and comparator (``benches/trip.cir``) at
       VE's silence level
   * - ``sigma``
     - noise of VBASE - VE at each decision
     - ``.noise`` of the front end at the operating point, with the preamp's
       own noise referred to its input at its trip point
   * - ``delay``
     - comparator delay from the rising CLK edge to D
     - longest of six alternating decisions of the comparator alone at
       INP - INN of +10 mV and -10 mV behind 3.9 Mohm and 20 fF, D loaded
       with 10 fF (``benches/model_delay.cir``)
   * - ``offset``
     - comparator offset added to V_TH
     - written as zero

The bench writes an ``offset`` of zero, because the clocked trip of a
nominal run holds the systematic offset and no mismatch. The model's records
sweep it to plus and minus 3 sigma of the ``offset`` row. The
``model`` bench writes ``javrik_afe_model.CORNER.params``
into its run folder, runs the model in Icarus through a 2.5 us burst at
-30 dBm (``benches/model_burst.sv``), and compares the fall of VE with the
same burst through the front end in transistors (trapezoidal integration at
trtol 7, VE as its mean over 40 carrier periods). That transient feeds no
parameter. A second burst at 3 dB above each corner's sensitivity estimate
(-44.6 dBm tt, -48.7 dBm slow_cold, -40.6 dBm fast_hot) compares the swing
where it is a few tens of millivolts and far from the clipping at VE's
silence level, which caps the -30 dBm comparison (row ``model_swing_near``).
Each level is the trapezoidal mean of VE's trace over its window, and a
window outside the run stops the bench. The table gives the runs of
``make model-params`` on commit 4c1dd71 (``signoff sim signoff/javrik.toml
model``, extracted detector, averager, preamp and comparator, schematic
bias). Each took about 2.8 CPU minutes before the second burst and the delay
deck were added, and the new cost was not measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - swing at -30 dBm, transistors
     - 0.732 V
     - 0.678 V
     - 0.473 V
   * - swing at -30 dBm, model
     - 0.808 V
     - 0.687 V
     - 0.529 V
   * - swing_error_db (row model_swing, 1.5 dB)
     - 0.86 dB
     - 0.12 dB
     - 0.97 dB
   * - power 3 dB above the sensitivity estimate
     - -44.6 dBm
     - -48.7 dBm
     - -40.6 dBm
   * - swing there, transistors
     - 37.70 mV
     - 28.79 mV
     - 48.07 mV
   * - swing there, model
     - 36.91 mV
     - 28.21 mV
     - 48.09 mV
   * - near_swing_error_db (row model_swing_near, 1 dB)
     - 0.18 dB
     - 0.18 dB
     - 0.00 dB
   * - VE's fall in the burst's last 1 us, share of the swing there
     - 0.65 %
     - 1.12 %
     - 0.42 %
   * - comparator delay
     - 9.47 ns
     - 17.51 ns
     - 6.55 ns
   * - VE at silence
     - 0.908 V
     - 0.708 V
     - 1.107 V
   * - VBED, I_ED, R_L
     - 185.6 mV, 1.59 uA, 183.6 kohm
     - 296.9 mV, 1.40 uA, 265.3 kohm
     - 80.4 mV, 1.75 uA, 121.5 kohm
   * - n V_T
     - 32.1 mV
     - 24.9 mV
     - 38.6 mV
   * - passive gain A
     - 23.25 dB
     - 23.42 dB
     - 23.02 dB
   * - tau_E, tau_pre, tau_A
     - 0.135 us, 0.775 us, 118.5 us
     - 0.196 us, 1.089 us, 186.6 us
     - 0.087 us, 0.498 us, 71.3 us
   * - V_TH
     - 12.79 mV
     - 10.10 mV
     - 14.94 mV
   * - sigma
     - 0.69 mV
     - 0.80 mV
     - 0.55 mV

Output conductance of M_ED
~~~~~~~~~~~~~~~~~~~~~~~~~~

At VBED and tt the drain current of M_ED is 0.90 uA at 0.2 V on the drain
and 1.59 uA at 0.9 V (the table of the ``model`` run at tt, extracted
detector). At -30 dBm VE falls to 0.18 V at tt and 0.03 V at slow_cold, so
a single table at VE's silence level would overstate the current that R_L
carries there.
The model therefore tabulates I_D(V_G) at a set of drain voltages, closer
together below 0.1 V, and interpolates linearly between them.

Gate amplitude under a large carrier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Most of the model's error is its gate amplitude. The AC gain at the silence
operating point gives 145 mV at -30 dBm at tt, where the burst through the
transistors reaches 137 mV (148 mV against 124 mV at slow_cold, 142 mV
against 135 mV at fast_hot). It falls most at slow_cold, where VE falls
lowest, which points to M_ED's gate capacitance rising as the carrier peaks
leave weak inversion and the drain leaves saturation, so that the match
detunes. The cause was not simulated apart. With A set to the
burst's own amplitude, the model's swing lies within 0.25 dB of the
transistors' at every corner (0.24 dB at tt, 0.01 dB at slow_cold, 0.22 dB
at fast_hot, each corner's parameter file run in Icarus, with the amplitude
from one run of the burst deck outside the configuration that saved VG).
The model keeps the AC gain, because the -30 dBm transient is never used
to fit it.

Model records
~~~~~~~~~~~~~

The records of ``make model-records`` run the code through the model and the
logic many times at each power (``doc/model_records.rst``). In the first
draft the first trial of each run started from the model's reset state, with
VE at VSS, so its noise-free margins after the precharge differed from later
trials by about 0.4 uV, and the check that every trial repeats them failed at
slow_cold. Each run now starts with one trial that is not counted. A 100 us
trial costs 29 ms of CPU in Icarus, almost all of it in the 20 ns step of VE
and VBASE, and each run spends 0.9 s reading its parameter file and solving
the load line.

Wake-up picture
~~~~~~~~~~~~~~~

The first ``wake_waveform`` run (records, tt, 70 CPU minutes) wrote no file:
the wake include's ``let irq`` replaces the IRQ node's vector with the
scalar flag after the measure, so ``linearize v(irq)`` failed. The records
deck now saves the IRQ buffer's input (``xlogic.irq_in``) and plots that. The
logic bench's power near the sensitivity had been set for the first model's
defaults (gain 10, sigma 0.4 mV) and read 31 sigma once the defaults became
the fitted tt figures. It was moved to -48.9 dBm, where the code's smallest
late margin is 3.17 sigma, as the case states.

Logic bench on the fitted model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the model's decision set on the rising edge with no delay, a logic that
sampled D on that edge passed the logic's bench, because Icarus happened to
run the logic's flop before the model. The model now holds D unknown for
the comparator's delay, and the bench clocks the logic 1 ns after the model,
inside that delay, so such a sampler shifts X into the correlator and misses
every code (planted fault ``logic_rising_edge_sample``). A code register
that loads only while PRE_G is high also passed, because no case changed the
pins between the fifth and the sixth falling edge. The case
``code_changed_before_sixth_edge`` does (planted fault
``logic_code_capture_pre_g``).

On the fitted tt file the power near the sensitivity moved to -47.5 dBm, the
model's counted BER 1e-3 point in its records. There the cases with one bit
inverted can wake the logic through the noise. Before the new case was
added, ``near_flip_bit_1`` did so with the bench's seed, and over seeds 17 to
28 two of the twelve runs missed one near case (seed 17 flip of CODE[1],
seed 26 the code in the even phase). The new case draws noise ahead of the
near cases, so seed 17 now passes them. The model's records count the same
risk over 200 trials a power.

Strong input
~~~~~~~~~~~~

``make wake-strong`` runs the whole circuit waking on the code at -20 dBm and
at -10 dBm at tt, from the records configuration, with the wake include's
power set by each deck. On commit a1aa902 (the wake files are unchanged in
the later commits) the run at -10 dBm raised IRQ with no late decision
differing from the code, and PRE_A fell at 26.265 us, as at -30 dBm. It cost
70.3 CPU minutes (``nice -n 10 make build/records/wake_strong/m10.cpu``,
extracted core, schematic bias). The run at -20 dBm on that commit was
stopped unfinished. It ran again on commit 8bd356a, with every analog block
extracted, the bias included, and the decisions counted by the wake decks'
post script: IRQ rose, no late decision differed from the code, PRE_A fell at
26.263 us, and the run cost 45.7 CPU minutes (``make
build/records/wake_strong/m20.cpu``, partly beside the CI run of commit
271734c). The code was therefore shown to wake at -30, -20 and -10 dBm at tt.

Benches and simulation
----------------------

Integration method and the match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gear integration damps the tuned match. On bit 0 of the code at -48 dBm (tt)
gear with ``tran 1n`` gave a one level of 14.2 mV and a VG swing of 32.7 mV
peak to peak, where trapezoidal integration with trtol at 1 gave 17.9 mV and
37.3 mV, which the AC passive gain predicts. Every carrier bench therefore
uses trapezoidal integration at trtol 7: the wake and wakeup benches with
``chgtol=1e-15``, ``isi`` and ``sens``, which have no latch, with chgtol at
its default. At trtol 7 a 5 us one reads about 2.4 % low, the pessimistic
side for the sensitivity. A front-end transient with
``reltol=1e-3`` gave envelope swings of 0.24 V where ``reltol=1e-4`` gave
0.64 V, so every bench keeps ``reltol=1e-4``.

Time step with the logic in the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
circuit. With the logic's bridges the carrier took 65 points a cycle instead
of 33, so the wake decks set ``xtrtol=7``.

Cost of the carrier
~~~~~~~~~~~~~~~~~~~

Device evaluation takes about 70 % of a carrier run's CPU (492 s of 687 s in
a 37 us run of the whole circuit at tt), so the cost follows the Newton
iterations. At -30 dBm trapezoidal integration took about 37 time points a
carrier cycle, of which 27 % were rejected by the truncation-error control,
and about 3 iterations a point. The table gives a 2.5 us burst through the
front end alone at tt, from the ``isi`` deck's circuit started awake on the
extracted core, each setting run once by ngspice outside the configuration:

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Rejected
     - CPU
     - VE at the end
   * - trtol 7, chgtol 1e-15 (the wake benches)
     - 85811
     - 23533
     - 219 s
     - 0.167 V
   * - chgtol at its default
     - 80263
     - 27258
     - 178 s
     - 0.173 V
   * - trtol 12
     - 71264
     - 20708
     - 193 s
     - 0.177 V
   * - reltol 3e-4
     - 57482
     - 16998
     - 147 s
     - 0.189 V
   * - maximum step 35 ps
     - 86074
     - 1
     - 171 s
     - 0.157 V
   * - maximum step 28 ps
     - 107154
     - 0
     - 215 s
     - 0.156 V
   * - itl4 40
     - 85811
     - 23533
     - 221 s
     - 0.167 V

A maximum step of 35 ps removes the rejections and lands within 0.6 % of a
28 ps run, but ngspice applies it to the whole run, where the warm-up and
the zeros of the code would then take 35 ps steps too. KLU gave the same
points and 1 % less CPU in the whole circuit. ``xmu=0.3`` changed VE at the
end of the burst from 0.167 V to 0.635 V and is not usable. The carrier
benches therefore keep trtol 7 and take their maximum step of 10 ns from
``tran``, which cut the warm-up's and the zeros' points tenfold. The front-end
benches, which have no latch, leave chgtol at its default.

Two ways of limiting the step to 35 ps during the ones alone were tried on
the same burst and on the wake deck at tt, and neither is used:

- A pilot source keyed with the code. An XSPICE ``square`` or ``triangle``
  source at 14.3 GHz during the ones adds a breakpoint at each of its
  corners, and ngspice restarts the integration at first order and cuts the
  step tenfold after every breakpoint. The burst had not finished after 12.7
  CPU minutes (square) and 9.2 (triangle), against 3.6 without a pilot. A
  ``d_osc`` pilot left the time points unchanged, because it does not limit
  the analogue step. ``.option bypass=1`` gave the same time points and
  iterations, as the OSDI devices are never bypassed.
- Stopping the run at each edge of the carrier and resuming it with another
  limit. ngspice reads the limit again on ``resume``, so ``.tran 35p 105u``
  gives 35 ps during the ones and, with ``set nostepsizelimit``, a fiftieth of
  the run (2.1 us) elsewhere. That limit also sets the smallest step to
  1e-11 of it (21 as), and the latch's step fell below it at the first clock
  edge after the first one (41.256 us at tt): ngspice stopped with
  'Timestep too small'. A 35 ps window around every clock edge outside the
  carrier would add about 300,000 points to a run, which takes back most of
  the gain.

The cost of a wake run is therefore set by the circuit: about 36,600 carrier
cycles at -30 dBm, at least 31 points a cycle for the match's resonance to
stay within 1 % (a 35 ps step shifts it by 0.34 %), and about 80 PSP
devices, half of them in the comparator and the logic's buffers, evaluated
about three times a point. The removal of every rejected point would bring a
wake run from 65.5 to about 51 CPU minutes at tt, still above the 35-minute
budget, and CI to about an hour.

Those figures were measured on the machine of the CI runs of commits 991f616
and 6d91b78. On the machine of the clean-clone CI run of commit 66f4e51 the
same kind of wake run took 26.0 CPU minutes at tt and CI 44 minutes on
8 cores with nothing else running, both inside their budgets, and the two
rows left ``signoff/pending``. Most of the change follows the host: a wake
run of commit 34d1573, before the pad diodes and the drawn bias, took between
30 and 40 CPU minutes there beside other runs, and a run that shares the
machine costs more CPU time (34.8 CPU minutes at tt in the CI run of commit
271734c beside a -20 dBm records run). The budgets hold on such a machine
only. On the earlier one they would again be missed by about the same
factor.

Sensitivity from one transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three code transients at trtol 1 made ``sens`` cost 85 CPU minutes a corner.
It now runs the code once, at a power near the corner's crossing (-47 dBm at
tt, -50 dBm at slow_cold, -44 dBm at fast_hot), and once without carrier.
The late samples' deviations from the carrier-free run are scaled in power by
the square law and the margins to V_TH are taken after scaling, because
V_TH does not scale. Where the one level at the run power is not above V_TH,
or the figure lies more than 4 dB from it, the code runs again near the
figure. V_TH is the clocked trip of a preamp and comparator copy at the
silence level of VE, in a deck of its own, because that copy would double the
cost of every carrier time point. The DC trip reads about 1.1 mV below the
clocked one (11.7 mV against 12.8 mV at tt in the CI run named in the README).

Sample windows and the 10 ns step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the maximum step raised from 1 ns to 10 ns, the zeros of the code and
the carrier-free run take steps of up to 10 ns, and ``sens``'s mean over ten
carrier periods (11 ns) around a late sample held no time point: ngspice
reported the measure out of interval and the bench failed at tt and
slow_cold in a clean-clone CI run. The samples are now the mean over 40
carrier periods (44 ns), and ``isi``'s late sample the mean over 100 ns.

Wake run length
~~~~~~~~~~~~~~~

The last bit's late decision is sampled at 101.25 us and IRQ is a register
that is set on the next falling edge, so the wake runs end at 105 us. A run
that ended at 102 us read IRQ = 0 on every corner.

Bench reference
~~~~~~~~~~~~~~~

The bench reference's PMOS mirror once stopped a run with "timestep too
small" at its diode node. A 1 pF capacitor from the diode to the bench
reference's own supply cleared it. The reference's supply, the logic's
output level and the code straps follow the corner's supply.

Wake-up time with a one
~~~~~~~~~~~~~~~~~~~~~~~

The silent copies of ``wakeup`` read 16.15 us for any receiver whose
decisions stay zero, a dead one included. The bench now runs a second deck
with two more copies of the analog front end and the logic, one at each PD
phase, each with a -36 dBm one through the match from PRE_A's fall
(23.75 us and 26.25 us) for 5 us. The first decision after PRE_A falls must
read one, and the zero bit after the one must read zero at its later sample,
the first decision at least half a bit (2.5 us) after the one ends, which is
where the later of a bit's two samples lies whatever the phase of the host's
bit edges. The carrier needs trapezoidal integration, as in the wake decks,
and four copies through 212 us would have doubled the silent deck's cost, so
the one runs in its own deck that ends at 37 us, once the later copy's zero
has been read.

The first version judged the zero at the first decision after the one ends,
1.25 us into the zero, and failed at slow_cold: that decision read one at
both phases, while the next, 3.75 us into the zero, read zero (``signoff sim
signoff/javrik.toml wakeup --corner slow_cold,fast_hot`` on commit b0ff808, extracted
core). At tt and fast_hot the first decision after the one already read zero.
The slow recovery at slow_cold was not traced further. It agrees with
``isi``, which reads the zero after a -30 dBm one 2.8 us into the bit with
13.5 mV of margin there, and the bench prints the first decision after the
one as ``zero_early_one_PHASE`` beside the figure.
At tt the two decks took 9 and 12.5 CPU minutes and gave t_valid 13.9 us and
16.15 us at the two phases for both the silent copies and the ones
(``signoff sim signoff/javrik.toml wakeup --corner tt`` on commit 0111da1,
extracted core with schematic bias).

Measurements in post scripts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision counts of the wake decks, the zero margin of ``isi`` and the
trip crossing of ``offset``, ``sens`` and ``model`` are taken from the decks'
waveforms by post scripts with tests of their own. The wake decks resample
D, CLK, PRE_A and the code's envelope at 10 ns before writing them, because
the carrier's points would make the file hundreds of megabytes. Each late
sample is also checked against the envelope that was sent, so a deck whose
carrier is not its code fails. The trip was the ramp's value at the first
decision that read one, up to 0.5 mV high. It is now the midpoint between the
last decision that read zero and the first that read one. ``offset`` with
nominal devices reads 12.13 mV at tt (``signoff sim signoff/javrik.toml
offset --corner tt --samples 0`` on the sources of commit f11e915, extracted
preamp and comparator).

Parallel KLayout runs
~~~~~~~~~~~~~~~~~~~~~

The first clean-clone CI run of this layout (commit 271734c) met all 27
rows, but the planted fault ``bias_blocking_gate`` failed in its build:
signoff builds the two bias faults at once, and KLayout stopped with
``FileNotFoundError: /tmp/bondpad_code_pre.py`` while loading the kit's PCell
library. The library writes each preprocessed PCell module under a fixed name
in the temporary folder and deletes it once loaded, so two KLayout runs at
once delete each other's file. ``make -j5 layout`` failed the same way (three
of five blocks). The Makefile now gives every KLayout run a temporary folder
of its own through TMPDIR, and ``make -j5 layout`` then drew all five blocks
in three runs out of three.

The logic's image in a path with capitals
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone CI run of commit ba5f568 in a folder made by ``mktemp -d``
(``/tmp/tmp.VVtBffnsa9``) failed ``wake_time`` at every corner: at tt and
fast_hot ``wakeup_post`` found that PRE_A never fell, and at slow_cold the
silence deck stopped with no CPU time, both of ngspice's threads waiting in
the Icarus shim, until signoff's 60-minute time-out; the run took 93 minutes
(5553 s) and ended SIGNOFF FAIL. ``wakeup.py`` wrote the
image's absolute path into the d_cosim model card, and ngspice lowercases the
strings of a model card, so vvp could not open
``/tmp/tmp.vvtbffnsa9/.../javrik_logic_pair.vvp``; d_cosim went on with no
ports, the logic's outputs stayed at 0 V, and the log said so only in a
warning that the deck's error scan did not read. Earlier runs were in
lowercase paths. The wake decks were not hit, because signoff copies the
image that ``$ROOT`` names into the run folder. ``wakeup.py`` now copies the
image into its run folder under a lowercase name and names it relative to
the folder, and ``sens.simulate`` fails a run whose log says that vvp could
not open its image or that the co-simulator's port counts differ
(``tests/test_sens_simulate.py``). The slow_cold hang was not reproduced:
600 runs of the same silence deck cut to 300 ns, with the image found, all
ended.
