# Javrik

Javrik is a 915 MHz OOK wake-up receiver hard macro on IHP SG13G2. It listens
at 200 kb/s for a 14-bit code set on pins and raises IRQ when the code
arrives, drawing about 2 uA from 1.2 V. There is no LNA. An off-chip L-section
match raises the 50 ohm source's voltage at the gate of a subthreshold NMOS
envelope detector, whose output is compared with its own long-term average by
a preamp with a designed threshold, a StrongARM comparator and a correlator
in SystemVerilog. In the benches the match is a 142 nH inductor with a Q of
17, and the pad at RFIN is the kit's 2 kV ESD diodes to VSS and to the supply
beside 89 fF.

```
 50 ohm    series L     RFIN      Cc        VG          VE                  VBASE
 source ---[L, Q=17]--+---||--+---||---+---[M_ED]---+----[R_A, 4 x rhigh]---+-----+
 (bench)              |       |        |            |                       |     |
                    C_pad   macro    150 kohm     R_L rhigh, C_E          C_A   PRE_A
                   (bench)   pin     + PRE_G      PD header               cmim  switches
                                       |                                          |
 IBIAS 100 nA --> blocking device --> replica --> VBED    VE, VBASE --> preamp (5T, offset V_TH)
                                              --> VBT ------------------^      | OUTP, OUTN
 CLK 400 kHz --> clock gate (PD) --> StrongARM + SR latch --> D --> logic --> IRQ
                                                                   logic --> PRE_G, PRE_A
```

![The drawn bias, detector, averager, preamp and comparator](doc/javrik_core.png)

The picture is made by `make core-png` from the layout script's GDS.

## Ports

| Port | Direction | Level | Timing and rule |
|---|---|---|---|
| RFIN | analog in | DC level free, AC coupled on chip | from the off-chip match |
| IBIAS | analog in | sinks 100 nA, rises to the reference's compliance in power-down | the reference must settle before PD falls |
| CLK | in | VDDD | 400 kHz, must run after PD falls |
| PD | in | VDDD, active high, asynchronous | the logic releases 2.5 us to 5 us after PD falls |
| CODE[13:0] | in | VDDD | CODE[13] is sent first. It must be stable from PD rising until the seventh falling CLK edge after PD falls, with CLK running after PD falls. It is loaded on every falling edge while the warm-up holds PRE_A, which falls on the sixth edge (the seventh when PD falls within the synchroniser's recovery time before an edge). A zero code never wakes. An all-ones code wakes on any carrier held for 70 us. |
| IRQ | out | VDDD | set on the code, cleared only by PD |
| VDDA, VDDD, VSS | supply | 1.08 V to 1.32 V, common ground | VDDA and VDDD are one supply and must be tied together, so that PD and the logic's outputs reach the level of VDDA |

## Blocks

| Block | Contents | View in the whole-circuit benches |
|---|---|---|
| `javrik_bias` | blocking device, 10 um2 stacked replica of M_ED in its 1 um by 1 um finger, VBED and VBT switches, PD clamps | extracted layout |
| `javrik_detector` | Cc (0.6 pF), 150 kohm rhigh gate bias and PRE_G switch, M_ED (20 x 1 um / 1 um), R_L (180 kohm) with PD header, C_E (0.5 pF) | extracted layout |
| `javrik_averager` | R_A as four 8.25 Mohm rhigh sections, C_A (3 pF), PRE_A switches at VBASE and the three junctions | extracted layout |
| `javrik_preamp` | 13:9 unit-finger NMOS pair with designed offset, PMOS mirror, 0.3 uA tail, PD header | extracted layout |
| `javrik_comparator` | clock gate, StrongARM, SR latch cleared by PD | extracted layout |

Departures from the specification and the architecture, with their runs in
`doc/design_notes.rst`:

- The detector's gate bias is a 150 kohm rhigh resistor, not the
  pseudo-resistor that the specification names. M_ED's gate leakage at its
  operating point (3.0 pA at tt with the drain at 0.91 V, 75 pA at fast_hot
  with the drain at 1.11 V, `make pseudo-resistor`, schematic) lifts VG
  28 mV (tt) to 60 mV (fast_hot) above VBED through a pseudo-resistor, against the 3 mV the bias must hold, and a
  1 Mohm resistor left VG high after a one long enough to read the next zero
  as a one at slow_cold.
- The detector has a PD port, and PMOS headers open R_L and the preamp's
  mirror in power-down.
- The averager has no switch at R_A's VE end, which is VE itself.
- The whole-circuit benches simulate Magic's extracted netlists reduced by
  `layout/javrik_reduce.py` (parallel fingers and series resistor segments
  merged, floating metal's attofarad coupling dropped), because Magic's own
  netlists made every run about fifteen times slower. Each drawn block's own
  configuration simulates Magic's netlist as it is.

## Results

The figures below come from one clean-clone run of `.ci/run` on commit
66f4e51 (`bash .ci/run` with an empty HOME, CI=true, 8 cores, nothing else
running), which ended SIGNOFF PASS for the whole receiver (27 of 27 rows, 5
of 5 planted faults) and for each of the five drawn blocks, with exit 0 after
44 minutes (2611 s); its time against the specification's aim of 30
minutes is under Simulation cost. Every
analog block is its reduced extracted layout in every whole-circuit bench.
The Source column gives signoff's netlist label for each figure: configured
means the views that the configuration lists, which are the five reduced
extractions; extracted is a drawn block's own extraction in its own
configuration; schematic marks the wake decks only because they also place
the kit's sg13g2_buf_1 cells on the logic's outputs, which signoff takes
from the kit's SPICE netlist, with the analog blocks extracted as in the
other benches. The logic runs as RTL in Icarus through ngspice's d_cosim in
the wake and wakeup benches, the model's rows compare the model with the
same extracted front end, and the flow's rows time the routed correlator at
the kit's slow and fast Liberty corners (they name no corner, and signoff
files them under tt). The flipped case inverts CODE[10], the fourth bit
sent. The table is written by `make datasheet-table` from the run's values,
as is the datasheet's.

<!-- generated by records/datasheet_table.py --markdown from the clean-clone CI run of commit 66f4e51 -->

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| IRQ on the code at -30 dBm, typical (`wake_typical`) | at least 1 | 1 |  |  | analog front end, RTL in Icarus (schematic) |
| IRQ on the code at -30 dBm (`wake_code`) | at least 1 | 1 | 1 | 1 | analog front end, RTL in Icarus (schematic) |
| no IRQ on the code with one bit inverted at -30 dBm (`wake_flipped`) | at most 0 | 0 | 0 | 0 | analog front end, RTL in Icarus (schematic) |
| no IRQ with no input (`wake_silent`) | at most 0 | 0 | 0 | 0 | analog front end, RTL in Icarus (schematic) |
| BER 1e-3 sensitivity, estimated from .noise (`sensitivity`) | at most -36 dBm | -47.73 dBm | -51.83 dBm | -43.66 dBm | front end, preamp and comparator (configured) |
| BER 1e-3 sensitivity, estimated from .noise (stretch) (`sensitivity_stretch`) | at most -42 dBm | -47.73 dBm | -51.83 dBm | -43.66 dBm | front end, preamp and comparator (configured) |
| matched 50 ohm source voltage to detector gate amplitude (`passive_gain`) | at least 15 dB | 23.21 dB | 23.26 dB | 23 dB | detector and bench match (configured) |
| input-referred offset sigma of preamp and comparator, untrimmed (`offset`) | at most 4 mV | sigma 1.071 mV +- 0.14 mV (30 samples) |  |  | preamp and comparator, mismatch (configured) |
| active analog current, bench reference and logic excluded (`active_current`) | at most 2.5 uA | 2.007 uA |  |  | analog front end (configured) |
| analog power-down current (`powerdown_current`) | at most 20 nA |  |  | 5.655 nA | analog front end (configured) |
| PD falling to the first valid comparator decision (`wake_time`) | at most 20 us | 16.15 us | 16.15 us | 16.15 us | analog front end, RTL in Icarus (configured) |
| model envelope swing against the transistors at -30 dBm (`model_swing`) | at most 1.5 dB | 0.867 dB | 0.08 dB | 1.316 dB | model against the front end (configured) |
| self-checking bench failures (`logic_bench`) | at most 0 | 0 |  |  | RTL and model in Icarus (configured) |
| self-checking bench cases run (`logic_checks`) | at least 20 | 86 |  |  | RTL and model in Icarus (configured) |
| unknown outputs after reset (`logic_reset`) | at most 0 | 0 |  |  | RTL and model in Icarus (configured) |
| routing violations of the correlator (`flow_routing`) | at most 0 | 0 |  |  | routed layout, OpenROAD (configured) |
| worst setup and hold slack, slow corner, 5% derate (`flow_slack_slow`) | at least 0 ns | 0.7392 ns |  |  | routed layout, OpenROAD (configured) |
| worst setup and hold slack, fast corner, 5% derate (`flow_slack_fast`) | at least 0 ns | 0.246 ns |  |  | routed layout, OpenROAD (configured) |
| VG held within 3 mV of VBED against the gate leakage of M_ED, at the silence operating point (`vg_drop`) | at most 3 mV | 0.00029 mV | 3e-05 mV | 0.00509 mV | front end, preamp and comparator (configured) |
| late-sample decisions on the code at -30 dBm that differ from the bits sent (`wake_decisions`) | at most 0 | 0 | 0 | 0 | analog front end, RTL in Icarus (schematic) |
| late-sample decisions on the flipped code at -30 dBm that differ from the bits sent (`wake_flipped_decisions`) | at most 0 | 0 | 0 | 0 | analog front end, RTL in Icarus (schematic) |
| decisions that read one after PRE_A falls, no input (`wake_silent_decisions`) | at most 0 | 0 | 0 | 0 | analog front end, RTL in Icarus (schematic) |
| decisions read after PRE_A falls, no input, so that the silent count covers the run (`wake_silent_decisions_read`) | at least 30 | 31 | 31 | 31 | analog front end, RTL in Icarus (schematic) |
| late sample of a zero after a 5 us one at -30 dBm, margin below the preamp's dc trip (`zero_after_one`) | at least 3 mV | 27.39 mV | 13.57 mV | 37.48 mV | front end (configured) |
| late sample of a zero after a 5 us one at -10 dBm, margin below the preamp's dc trip (`zero_after_strong_one`) | at least 3 mV | 32.3 mV | 13.01 mV | 75.13 mV | front end and bench match with its ESD diodes (configured) |
| VE at silence, from which the model's envelope falls, above the preamp's 0.55 V floor (`model_ve_floor`) | at least 0.55 V | 0.9075 V | 0.7076 V | 1.107 V | model against the front end (configured) |
| model envelope swing against the transistors 3 dB above each corner's sensitivity estimate, where the swing is tens of mV and far from VE's floor (`model_swing_near`) | at most 1 dB | 0.191 dB | 0.5 dB | 0.248 dB | model against the front end (configured) |
| VE at silence, every sample above the preamp's 0.55 V floor (`ve_floor_mismatch`) | at least 0.55 V |  | 0.6614 to 0.75 V (30 samples) |  | bias, detector and preamp, mismatch (configured) |
| preamp tail node at silence, every sample keeps the tail stack saturated (`tail_headroom_mismatch`) | at least 150 mV |  | 354 to 435.2 mV (30 samples) |  | bias, detector and preamp, mismatch (configured) |
| VBED at the silence operating point (100 nA into IBIAS from the bench reference, PD low, from a 30 us transient) less the schematic's figure at the corner (185.589 mV tt, 296.940 mV slow_cold, 81.226 mV fast_hot); 5 mV more at slow_cold raises I_ED by 22 % (n V_T 24.9 mV) and lowers VE by about 83 mV through R_L, which takes the lowest VE of 30 mismatch samples at slow_cold (0.642 V in the CI run of commit 6d91b78, schematic bias) to within 10 mV of the preamp's 0.55 V floor, and 5 mV less lowers I_ED and the envelope swing by about 18 % (`vbed_shift`) | -5 to 5 mV | -0.0005 mV | 0.0004 mV | -0.00167 mV | bias alone (extracted) |
| fall of VE at the end of a 2 us burst at -40 dBm through the match, VBED from the bias replica; the floor is the swing that the fast_hot sensitivity budget of -38.5 dBm needs ((14.3 mV + 3.09 x 0.4 mV) / (1 - 0.35) at -38.5 dBm, scaled to -40 dBm by the square law), from the Javrik architecture, Budgets (`envelope_fall`) | at least 16.9 mV | 97.6 mV | 181.9 mV | 50.63 mV | detector alone (extracted) |
| tau_A from a 30 mV step of VE behind 180 kohm with PRE_A low, against the budget of 116 us (70 us fast_hot, 184 us slow_cold) in the Javrik architecture, Budgets (`averager_tau`) | 50 to 250 us | 117.9 us | 186.4 us | 70.38 us | averager alone (extracted) |
| trip point V_TH of the preamp, VBASE - VE at which OUTP equals OUTN, with VE at its silence level (`trip_point`) | 8 to 16 mV | 11.69 mV | 9.204 mV | 13.85 mV | preamp alone (extracted) |
| wrong or unsettled decisions in 10 clocked decisions at INP - INN of +10 mV and -10 mV (`comparator_decisions`) | at most 0 | 0 | 0 | 0 | comparator alone (extracted) |

The sensitivity is an estimate. ngspice's devices are silent in transient,
so the noise sigma at VBASE - VE comes from `.noise` at the silence operating
point (plus the preamp's own noise referred to its input at its trip point),
and the margins to V_TH come from one 915 MHz transient of the code through
the front end, run near each corner's crossing (-47, -50 and -44 dBm), with
the deviations from a carrier-free run scaled by the square law. V_TH is the
clocked trip of the preamp and comparator at the corner, interpolated between
the last decision that read zero and the first that read one (12.13 mV at
tt, 9.63 mV at slow_cold, 14.12 mV at fast_hot, 0.3 to 0.4 mV above the
preamp's DC trip, in the same run). Comparator noise and offset are left out of the estimate. The
scaling was checked once at each corner against transients at -54, -48 and
-42 dBm (`make sens-check`, schematic, 74 CPU minutes a corner): the scaled
figures lie within 0.22 dB (tt), 0.39 dB (slow_cold) and 0.68 dB (fast_hot)
of the figure interpolated between the transients. At tt the scaled figure
is the optimistic one, by up to 0.22 dB, and at slow_cold and fast_hot the
pessimistic one (`doc/sens_scaling.rst`, `doc/margins.png`).

The drawn blocks' own configurations, in the same run, each ended SIGNOFF
PASS with zero DRC errors and an LVS match. signoff's DRC runs the kit's
KLayout front-end and back-end decks and the extra rules of its maximal deck.
It leaves out two rule groups: the antenna rules, which signoff does not
check on a drawn block and which have not been run on these layouts, and the
density and coverage rules of the kit's density deck, which the chip's fill
meets and a single block cannot. Their rows are the last five of the table
above, and their areas are these:

| Block | Area |
|---|---|
| bias | 264 um2 |
| detector | 1656 um2 |
| averager | 13675 um2 |
| preamp | 1215 um2 |
| comparator | 527 um2 |

The ESD diodes at RFIN raised the model's swing error at -30 dBm at
fast_hot from 0.99 dB (extracted bias, no diodes, commit c6d8b11) to
1.32 dB, against its limit of 1.5 dB, while the error near the sensitivity
stays at 0.25 dB there.

The bench of each block but the bias also met its limit at the four
crossings of the ranges (`doc/crossings.rst`, `make crossings` on commit
b0ff808, extracted layouts). The bias block's own bench was not run there,
because its window is set around each CI corner's schematic figure. Rows that
are not met or not built yet would be listed with their reasons in
`signoff/pending`, which CI prints at the end of every run. It is empty.

## Logic layout

The correlator and sequencer (`rtl/javrik_logic.sv`) go through the stock
OpenROAD flow for ihp-sg13g2 in `$FLOW_HOME`, started by `flow/javrik_flow.py`
in a run folder under `build/`. Yosys reads the SystemVerilog with read_slang.
The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners on two cores. `flow/javrik.sdc` clocks CLK at 400 kHz
with derates of 5 % early and late on cells and nets. D is taken to arrive up
to 500 ns after the rising edge, and PRE_G, PRE_A and IRQ are required 500 ns
before it. PD is asynchronous and CODE is static while it is loaded, so neither
has a hold check, and both keep a maximum delay of half a period.

![The routed correlator](doc/javrik_logic_routed.png)

The picture is made by `make flow-png` from the flow's GDS.

The script then times the routed layout in OpenROAD, one corner a session,
with the parasitics that the flow extracted, and prints the worse of the
setup and hold slack at each corner. Its routing figure adds the detailed
router's remaining violations, the violations that check_antennas finds, and
the errors of the kit's minimal DRC deck on the GDS (the flow's `make drc`).
The deck's global density and coverage rules are printed apart
(`drc_density_items`) and left out of that sum, because they are met by the
chip's fill and not by a macro.

The figures below come from `signoff sim signoff/javrik.toml flow --corner tt`
on commit f2c5959, on the routed layout with OpenRCX parasitics, and the CI
run of commit 6d91b78 above printed the same three.

| Row | Limit | Figure | Setup | Hold |
|---|---|---|---|---|
| routing violations (router, antenna, DRC deck) | 0 | 0 | | |
| worst slack, slow corner, 5 % derate | 0 ns or more | 0.739 ns | 748.58 ns | 0.739 ns |
| worst slack, fast corner, 5 % derate | 0 ns or more | 0.246 ns | 749.34 ns | 0.246 ns |

The routed block is 146 um by 146 um with 54 registers, 56 clock inverters,
9 clock buffers and 107 buffers from timing repair (6283 um2 of cells, 52 %
of the core). The deck's density and coverage rules gave 13 items. The run
took 172 s of wall time and 206 s of CPU time on two cores.

## Simulation cost

CPU minutes of one run on one thread, read every 15 s from the process table
during the clean-clone run of commit 66f4e51 above, so runs shorter than 15 s
are not caught. A machine with only 2 cores takes about half the total CPU
time as wall time.

| Bench | Runs | CPU minutes a run | Note |
|---|---|---|---|
| wake | 3 | 26.0 tt, 26.6 slow_cold, 23.2 fast_hot | whole circuit, 105 us, the code at -30 dBm |
| wake_flipped | 3 | 22.6 tt, 23.2 slow_cold, 20.4 fast_hot | as wake, CODE[10] inverted |
| wake_silent | 3 | 0.2 | as wake, no carrier |
| sens | 3 | 12.2 tt, 12.3 slow_cold, 11.2 fast_hot | front end and trip decks |
| wakeup | 3 | 10.5 tt, 10.7 slow_cold, 10.2 fast_hot | two copies of the analog front end and the logic through 212 us of silence, then two copies with a -36 dBm one through 37 us |
| isi | 3 | 1.8 tt, 2.0 slow_cold, 1.6 fast_hot | front end, one 5 us one at -30 dBm |
| isi_strong | 3 | 3.2 tt, 3.4 slow_cold, 2.9 fast_hot | as isi at -10 dBm |
| model | 3 | 2.2 tt, 1.9 slow_cold, 2.1 fast_hot | front end bursts at -30 dBm and near the sensitivity, trip, DC, step and delay runs, the model in Icarus |
| offset | 30 | 0.2 to 0.4 | preamp and comparator |
| iq, pd | 1 each | 0.1 | |
| gain, headroom, logic | 3, 30, 1 | under 0.25 each | not caught by the sampling |
| flow | 1 | about 3.4 on two cores (206 s in the run of commit f2c5959) | OpenROAD flow and timing, not caught by the sampling |
| faults | 2 | 0.1 (pd), 5.5 for three corners (model) | the bias block's two planted faults, each with its layout rebuilt, beside the logic's three |
| detector_envelope | 3 | 0.8 to 0.9 | the detector's own configuration |
| bias_vbed, averager_tau, comparator_decide, preamp_trip | 3 each | under 0.15 | the blocks' own configurations |

The sampled runs took 249 CPU minutes in all, 142 of them in the six wake
runs. The six wake runs set the wall time: signoff starts runs in the order
of the locked rows, so they start together and the shorter runs fill the
cores that are left. CI took 44 minutes against the specification's aim of
30 (missed, and listed in `signoff/pending`), the 60 that the architecture
budgets and the landing's 120, and one wake run 26.0 CPU minutes at tt
against its 35. Two later clean-clone runs ended SIGNOFF PASS with exit 0 (27 of
27 rows, 5 of 5 planted faults, the five drawn blocks): commit 26e86f8 in 46
minutes (2780 s), with no lock to compare, and commit fa692de in 50 minutes
(2984 s), in a folder from `mktemp -d` with capitals in its name and with
signoff's lock check run (design notes, The logic's image in a path with
capitals). Their CPU time was not sampled. Both budgets had stood as out of reach at 65 to 79 minutes
and 65.5 CPU minutes on the host of the runs of commits 991f616 and 6d91b78,
so these figures follow the machine as much as the design: on this machine
a wake run of commit 34d1573, before the pad diodes and the drawn bias, took
between 30 and 40 CPU minutes beside other runs, and an earlier clean-clone
run of commit 271734c, which shared the machine with a -20 dBm records run and
failed on a planted fault's build (design notes, Parallel KLayout runs),
took 55 minutes (3270 s) and 34.8 CPU minutes a wake run at tt. A machine
that is twice as slow would bring both back over their budgets, though not
over the landing's limit. The cost of the carrier is measured in
`doc/design_notes.rst` (Cost of the carrier).

## Set-up and commands

The project needs these tools on the machine, which it does not install:
`signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is
signed off, and SIGNOFF OPEN means that every failure is on the list in
`signoff/pending`), ngspice 45 with d_cosim and Icarus's ivlng shim, Icarus
Verilog 13, KLayout with Python, Magic, Netgen and the IHP SG13G2 PDK in
`$PDK_ROOT/ihp-sg13g2`. Python 3 with numpy and pytest runs the measurement
scripts and their tests, and matplotlib is needed only by `make ber-png`. The logic layout needs the OpenROAD flow scripts in
`$FLOW_HOME` with their ihp-sg13g2 platform, OpenROAD, Yosys with read_slang
built in, GNU make and GNU time. The plot targets need matplotlib.

On a fresh clone two commands do all the set-up: `make test` builds the
logic and runs the tests, and `make wake`, the main job, builds the RTL,
draws, extracts and reduces the blocks and runs the whole circuit waking on
the code at -30 dBm at tt. On a fresh clone of commit 34d1573 with an empty
HOME it took about 65 CPU minutes and ended with these lines:

```
signoff sim signoff/javrik.toml wake --corner tt
wake tt: pre_a_fall=2.6263e-05, irq_peak=1.2003, pre_a_fall_us=26.263, irq=1, decision_errors=0
row wake_typical, met on the schematic: 1 (at least 1) at tt
row wake_code, met on the schematic: 1 (at least 1) at tt
row wake_decisions, met on the schematic: 0 (at most 0) at tt
Not a sign-off. Schematic of sg13g2_buf_1, javrik_bias; runs in build/signoff/javrik.sim.wake/spec
```

In that commit the bias block was still its schematic, so signoff wrote "met
on the schematic". The standard-cell buffers of the logic's outputs are the
kit's own transistor netlists.

| Command | What it does |
|---|---|
| `make test` | builds the logic and runs the tests of the project's own scripts (the command CI calls) |
| `make layout` | draws the five analog blocks into `build/layout/` with KLayout |
| `make reduced` | extracts each drawn block with Magic and reduces its netlist |
| `make wake` | runs the whole circuit waking on the code at -30 dBm at the typical corner |
| `make logic` | runs the logic's self-checking bench and reset test in Icarus around the real-number model |
| `make model` | fits the model's parameters at the three corners into `build/model/` and compares its swing with the transistors |
| `make signoff` | runs `signoff run signoff/javrik.toml` whole |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges into `doc/crossings.rst` |
| `make pseudo-resistor` | runs the gate bias through a pseudo-resistor at tt and fast_hot on the schematic, with M_ED's gate current at its operating point (the run behind the 150 kohm gate bias) |
| `make sens-check` | checks the sensitivity's square-law scaling at three powers into `doc/sens_scaling.rst` |
| `make wake-strong` | runs the whole circuit waking on the code at -20 dBm and at -10 dBm at tt into `build/records/wake_strong/` (make -j2, over an hour of CPU each) |
| `make model-params` | runs `make model` and copies the fitted parameter files of the three corners to `model/javrik_afe_model_CORNER.txt` |
| `make model-records` | runs the model's BER waterfall, offset, wake-up probability and sample phase records on the committed parameter files into `doc/model_records.rst` and `doc/model_records.csv` (about 9 minutes on two cores for commit 5b1227a) |
| `make ber-png` | draws `doc/ber_waterfall.png` from `doc/model_records.csv` |
| `make core-png` | draws `doc/javrik_core.png` from the layout |
| `make flow` | places and routes the logic with the stock OpenROAD flow into `build/flow/` and prints its routing and slack figures |
| `make flow-png` | draws `doc/javrik_logic_routed.png` from the flow's GDS |
| `make wake-png` | runs the whole circuit waking on the code at tt with VE and VBASE kept (about an hour of CPU) and draws `doc/wake_waveform.png` |
| `make margins-png` | draws `doc/margins.png` from the runs of `make sens-check` |
| `make datasheet-table RUN="..."` | writes `doc/datasheet_figures.rst` from the values of the last signoff run of each configuration, with RUN naming those runs |
| `bash .ci/run` | what CI runs on a clean clone: installs what it uses, `make test`, every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the sources

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `javrik_afe.sp`, which joins them with estimated wire loads between blocks |
| `layout/` | the KLayout scripts of the drawn blocks, their picture script and the netlist reduction |
| `rtl/` | the correlator and sequencer, `javrik_logic.sv` |
| `flow/` | the OpenROAD flow's design configuration, SDC and track settings, the flow script and its picture script |
| `model/` | the real-number model of the analog front end, `javrik_afe_model.sv`, and its fitted parameter files of the three corners |
| `benches/` | the ngspice decks and the measurement scripts |
| `signoff/` | the whole receiver's configuration with the locked limits, one configuration a drawn block, and the list of open items |
| `records/` | the configurations, scripts and testbenches of the runs outside CI, among them the model's records testbench `model_records_tb.sv` |
| `tests/` | tests of the scripts, the logic's benches (`tests/logic/`), their inputs (`tests/cases/`) and the planted faults |
| `doc/` | design notes, the design review table, the records and the layout pictures |
