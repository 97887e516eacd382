Javrik datasheet
================

Javrik is a 915 MHz OOK wake-up receiver hard macro on IHP SG13G2. It
listens at 200 kb/s for a 14-bit code set on pins and raises IRQ when the
code arrives, drawing about 2 uA from 1.2 V, and powers down on a pin. There
is no LNA. An off-chip L-section match raises the voltage of a 50 ohm source
at the gate of a subthreshold NMOS envelope detector, and the detector's
output VE is compared with its own long-term average VBASE by a preamp with a
designed threshold, a StrongARM comparator and a shift-register correlator in
SystemVerilog.

Block diagram
-------------

::

   50 ohm    series L     RFIN      Cc        VG          VE                  VBASE
   source ---[L, Q=17]--+---||--+---||---+---[M_ED]---+----[R_A, 4 x rhigh]---+-----+
   (board)              |       |        |            |                       |     |
                      C_pad   macro    150 kohm     R_L rhigh, C_E          C_A   PRE_A
                      (board)  pin     + PRE_G      PD header               cmim  switches
                                         |                                          |
   IBIAS 100 nA --> blocking device --> replica --> VBED    VE, VBASE --> preamp (5T, offset V_TH)
                                                --> VBT ------------------^      | OUTP, OUTN
   CLK 400 kHz --> clock gate (PD) --> StrongARM + SR latch --> D --> logic --> IRQ
                                                                     logic --> PRE_G, PRE_A

A carrier raises the mean drain current of M_ED, so VE falls below VBASE.
The preamp's input pair is unequal by design, so silence reads zero and a
carrier reads one once VBASE - VE exceeds V_TH. The comparator evaluates on
the rising CLK edge and holds D through the low phase. The logic samples D
on every falling edge, two samples a bit, and sets IRQ when the last 28
samples match CODE at either sample phase.

.. image:: javrik_core.png
   :alt: drawn bias, detector, averager, preamp and comparator

The core as drawn (bias, detector, averager, preamp and comparator), made by
``make core-png`` from the layout scripts' GDS. The bias block is drawn since
commit c6d8b11 (264 um2, beside the detector's 1656 um2, the averager's
13675 um2, the preamp's 1215 um2 and the comparator's 527 um2, from
``signoff run signoff/javrik_BLOCK.toml`` on that commit).

.. image:: javrik_logic_routed.png
   :alt: routed correlator

The correlator after the stock OpenROAD flow, made by ``make flow-png``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - analog in
     - DC free, coupled on chip by Cc
     - from the off-chip match
   * - IBIAS
     - analog in
     - sinks 100 nA, rises to the reference's compliance in power-down
     - bias reference
   * - CLK
     - in
     - VDDD
     - 400 kHz sample clock
   * - PD
     - in
     - VDDD, active high, asynchronous
     - power-down and reset of the logic
   * - CODE[13:0]
     - in
     - VDDD
     - wake-up code, CODE[13] received first
   * - IRQ
     - out
     - VDDD
     - set on the code, cleared only by PD
   * - VDDA, VDDD, VSS
     - supply
     - 1.08 V to 1.32 V, common ground
     - one supply on two pins, tied together so that PD and the logic's
       outputs reach the level of VDDA; ground

Timing rules
~~~~~~~~~~~~

- CLK must run after PD falls. Its rising edges are the comparator's
  decisions and its falling edges the logic's samples.
- After PD falls a two-flop synchroniser on falling CLK edges releases the
  logic 2.5 us to 5 us later. PRE_G then falls on the fifth falling edge and
  PRE_A on the sixth (one edge later when PD falls within the synchroniser's
  recovery time before an edge), and the first valid decision is the next
  rising edge (16.15 us after PD in the worse of the two phases of the
  ``wakeup`` bench, see the table).
- CODE is loaded on every falling CLK edge while PRE_A is high, so a clock
  stopped in power-down or a PD pulse shorter than a clock period still
  loads it. CODE must be stable from PD rising until the seventh falling CLK
  edge after PD falls. A change while listening has no effect.
- A CODE of zero never wakes. A CODE of all ones wakes on any carrier held
  for 28 samples (70 us).
- IBIAS must be settled before PD falls.
- Bit edges of the code may fall anywhere in the clock period: the logic
  compares both sample phases.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply VDDA, VDDD
     - 1.08 V to 1.32 V (1.2 V typical), one supply: VDDA and VDDD tied
       together
   * - Temperature
     - -40 C to 85 C
   * - Carrier
     - 915 MHz OOK, 200 kb/s, code 10111000110101 by default
   * - Clock
     - 400 kHz
   * - Reference
     - 100 nA into IBIAS, compliance up to the supply
   * - Match
     - series inductor of 142 nH with a Q of 17 from a 50 ohm source, tuned
       once at tt, with the kit's 2 kV ESD diodes (diodevdd_2kv and
       diodevss_2kv) and 89 fF of pad at RFIN, about 150 fF in all at 0 V
   * - Largest input shown to wake
     - -10 dBm at tt, with the code's late decisions all correct, in one run
       of the whole circuit (``make wake-strong``, extracted core, schematic
       bias, commit a1aa902), and -20 dBm in another (every analog block
       extracted, commit 8bd356a). A -10 dBm one is followed by a correct
       zero at every corner judged (row ``zero_after_strong_one``).
   * - Corners judged
     - tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs),
       fast_hot (ff, 1.32 V, 85 C, passives bcs), and the crossings of the
       ranges outside CI

Characteristics
---------------

Every row of the specification and every row of the project's own is listed
below with its value at each corner it is judged at, its limit and its
source. The values come from the signoff runs named in the table's first
line, the whole receiver's and each drawn block's. The view in the Source
column is signoff's netlist label for the figure. "Configured" is the
configuration's views, Magic's extracted netlists of all five analog blocks
reduced by ``layout/javrik_reduce.py``. "Extracted" is a drawn block's own
extraction in its own configuration. "Schematic" marks the wake benches only
because they place the kit's sg13g2_buf_1 cells on the logic's outputs, which
come from the kit's SPICE netlist, while their analog blocks are the same
extracted views. The offset's sigma carries its standard error from 30
samples.

.. include:: datasheet_figures.rst

The logic's and the flow's rows name no corner, and signoff files them under
tt. The flow's slack rows are timed at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

The sensitivity is an estimate. ngspice's devices are silent in transient,
so the noise at VBASE - VE comes from ``.noise`` at the silence operating
point, with the preamp's own noise referred to its input. The margins to
V_TH come from one 915 MHz transient of the code through the front end near
each corner's crossing, with the deviations from a carrier-free run scaled by
the detector's square law, and the smaller margin reaches 3.09 sigma (BER
1e-3) at the figure given. V_TH is the clocked trip of the preamp and
comparator at the corner. The comparator's noise and offset are left out of
the estimate. The scaling is checked against transients at three powers in
``doc/sens_scaling.rst``.

.. image:: margins.png
   :alt: one-level and zero-level margins against input power

The smallest one-level and zero-level margins of the code's late samples
against input power, scaled from the run at -48 dBm (lines) and taken from
the transients at -54, -48 and -42 dBm (points), with the 3.09 sigma line.
Made by ``make margins-png`` from the runs of ``make sens-check`` (schematic).

.. image:: wake_waveform.png
   :alt: VE, VBASE, D, PRE_A and IRQ during a wake-up on the code

A wake-up on the code at -30 dBm at tt: VE, VBASE, D, PRE_A and IRQ (at its
buffer's input) from the start of the run, with PD falling at 11.35 us, to
IRQ at 103.76 us. Made by ``make wake-png`` from the ``wake_waveform`` run
of ``records/javrik_records.toml`` on commit c576b83 (extracted core,
schematic bias, 0 late decision errors).

Model
-----

``model/javrik_afe_model.sv`` is a real-number model with the ports of the
analog front end. RFIN carries the available source power in watts. The
envelope is the mean drain current of M_ED over one carrier cycle from
tabulated I_D(V_G, V_D) on R_L's load line, followed by tau_E, the averager's
tau_A with its precharge, the threshold V_TH and a seeded Gaussian noise of
sigma at each decision. Its parameters come from block runs at each corner in
the ``model`` bench and are committed as ``model/javrik_afe_model_CORNER.txt``
(``make model-params``). Its swing is compared with transients of the
transistors that feed no parameter, at -30 dBm (row ``model_swing``) and at
3 dB above each corner's sensitivity estimate (row ``model_swing_near``). D
follows the comparator's delay after each rising CLK edge, measured at each
corner, and no decision is taken without the reference current at IBIAS.
The model's offset is zero in its files, because the nominal runs that fit
it hold no mismatch. The offset sigma over mismatch is the ``offset`` row,
and the records sweep the model's offset to plus and minus 3 sigma of it.

The BER waterfall, the offset sweep, the wake-up probability and the sample
phase of the code run on the model with the logic in Icarus
(``make model-records``, results in ``doc/model_records.rst`` with their
counts and seeds, on the committed parameter files of commit 4c1dd71, fitted
on the extracted core with the schematic bias block, records run on commit
5b1227a). The model's BER 1e-3 point lies 0.10 dB (tt), 0.07 dB (slow_cold)
and 0.02 dB (fast_hot) above the transistor estimate of the CI run of commit
991f616, and the waterfall falls from 1e-1 to 1e-4 within about 1 dB. An
offset of -3.21 mV and +3.21 mV (3 sigma of 1.07 mV) moves the predicted BER
1e-3 point by -1.09 dB and +0.87 dB at tt, -1.34 dB and +1.02 dB at
slow_cold, and -0.96 dB and +0.79 dB at fast_hot. The code woke the logic in
every trial at 0.3 dB above the estimate and higher, silence never did in
1000 trials a corner, and the code with CODE[3] (an isolated zero) or
CODE[10] (a one inside the 111 run) inverted never did at -40 and -30 dBm.
Near and below the sensitivity the noise can make the code with CODE[3]
inverted match, in up to 17 of 200 trials (slow_cold, -52.1 dBm). The code
with CODE[10] inverted, the case of the transistor bench, never woke it.

.. image:: ber_waterfall.png
   :alt: BER against input power on the model

BER of the code's late decisions against available input power on the
model at each corner, counted over 8400 late decisions a power, with the BER
predicted from the noise-free margins and the transistor estimate of the
sensitivity marked. Made by ``make ber-png`` from ``doc/model_records.csv``.

Departures from the specification
---------------------------------

- The detector's gate bias is a 150 kohm rhigh resistor, not a
  pseudo-resistor. M_ED's gate leakage at its operating point (3.0 pA at tt
  with the drain at 0.91 V, 75 pA at fast_hot with the drain at 1.11 V,
  ``make pseudo-resistor``, schematic) lifts VG 28 mV (tt) to 60 mV (fast_hot) above VBED through a
  pseudo-resistor, against the 3 mV that the bias must hold.
- The detector has a PD port, and PMOS headers open R_L and the preamp's
  mirror in power-down.
- The whole-circuit benches simulate the extracted netlists reduced by
  merging parallel fingers and series resistor segments and dropping
  floating metal's attofarad coupling. Each drawn block's own configuration
  simulates Magic's netlist as extracted.
- The model's offset is zero in its parameter files, as above.

Rows not met
------------

Every row of the specification and of the project's own is met in the run
named above, which ended SIGNOFF PASS, and ``signoff/pending`` is empty.
The two budgets of the simulation cost that had stood as out of reach are
met in that run on its machine: one whole-circuit run took 26.0 CPU minutes
at tt against 35, and CI 44 minutes on 8 cores against 60. On the machine of
earlier runs the same kind of run took 65.5 CPU minutes and CI 74 to 79
minutes, so both figures depend on the host. The carrier's cost is analysed
in ``doc/design_notes.rst`` (Cost of the carrier).
