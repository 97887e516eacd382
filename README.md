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
| VDDA, VDDD, VSS | supply | 1.08 V to 1.32 V, common ground | |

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
6d91b78 (`bash .ci/run` with an empty HOME, CI=true, 8 cores), which ended
SIGNOFF PASS for the whole receiver and for each drawn block, with exit 0
after 79 minutes (4768 s), against the landing's limit of 120 minutes. In
that run the detector, averager, preamp and comparator were their extracted
layouts and the bias block was its schematic, so signoff reported each
transistor row of the whole receiver as met on the schematic. The bias block
is drawn since commit c6d8b11, and the whole-circuit benches now simulate
every analog block as its extracted layout (figures of that commit below the
drawn blocks' table). The logic runs as RTL in Icarus
through ngspice's d_cosim in the wake and wakeup benches. The model's rows
compare the model with the same extracted front end, the logic's rows run the
RTL around the model, and the flow's rows time the routed correlator at the
kit's slow and fast Liberty corners (they name no corner, and signoff files
them under tt). Every row with its source is also in `doc/datasheet.rst`.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| IRQ on the code at -30 dBm, tt | IRQ = 1 | 1 |  |  |
| IRQ on the code at -30 dBm | IRQ = 1 | 1 | 1 | 1 |
| no IRQ on the code with CODE[10] inverted | IRQ = 0 | 0 | 0 | 0 |
| no IRQ without input | IRQ = 0 | 0 | 0 | 0 |
| BER 1e-3 sensitivity (estimate) | -36 dBm or better | -47.6 dBm | -51.7 dBm | -43.6 dBm |
| sensitivity, stretch | -42 dBm or better | -47.6 dBm | -51.7 dBm | -43.6 dBm |
| passive gain, stretch | 15 dB or more | 23.2 dB | 23.4 dB | 23.0 dB |
| offset sigma, 30 samples | 4 mV or less | 1.07 mV |  |  |
| active analog current | 2.5 uA or less | 2.01 uA |  |  |
| analog power-down current | 20 nA or less |  |  | 5.7 nA |
| valid decisions after PD falls, later phase | 20 us or less | 16.15 us | 16.15 us | 16.15 us |
| VG - VBED at silence (own row) | 3 mV or less | 0.0003 mV | 0.0000 mV | 0.0051 mV |
| late decisions differing from the code (own row) | 0 | 0 | 0 | 0 |
| late decisions differing from the flipped code (own row) | 0 | 0 | 0 | 0 |
| decisions reading one without input (own row) | 0 | 0 | 0 | 0 |
| decisions read without input (own row) | 30 or more | 31 | 31 | 31 |
| margin of a zero after a -30 dBm one (own row) | 3 mV or more | 27.5 mV | 13.5 mV | 38.5 mV |
| VE at silence, 30 mismatch samples (own row) | 0.55 V or more |  | 0.642 to 0.741 V |  |
| preamp tail node, 30 mismatch samples (own row) | 150 mV or more |  | 336 to 426 mV |  |
| model envelope swing at -30 dBm against the transistors | 1.5 dB or less | 0.86 dB | 0.12 dB | 0.97 dB |
| VE at silence, from which the model's envelope falls (own row) | 0.55 V or more | 0.907 V | 0.708 V | 1.107 V |
| failures of the logic's self-checking bench | 0 | 0 |  |  |
| cases of the logic's self-checking bench | 20 or more | 85 |  |  |
| unknown outputs after PD (reset test) | 0 | 0 |  |  |
| routing violations of the correlator | 0 | 0 |  |  |
| worst slack, slow corner, 5 % derate | 0 ns or more | 0.739 ns |  |  |
| worst slack, fast corner, 5 % derate | 0 ns or more | 0.246 ns |  |  |

The sensitivity is an estimate. ngspice's devices are silent in transient,
so the noise sigma at VBASE - VE comes from `.noise` at the silence operating
point (plus the preamp's own noise referred to its input at its trip point),
and the margins to V_TH come from one 915 MHz transient of the code through
the front end, run near each corner's crossing (-47, -50 and -44 dBm), with
the deviations from a carrier-free run scaled by the square law. V_TH is the
clocked trip of the preamp and comparator at the corner (12.8 mV at tt,
10.1 mV at slow_cold, 14.9 mV at fast_hot, about 1.1 mV above the preamp's DC
trip). Comparator noise and offset are left out of the estimate. The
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
meets and a single block cannot.

| Block | Row | tt | slow_cold | fast_hot | Area |
|---|---|---|---|---|---|
| detector | fall of VE for a 2 us burst at -40 dBm, 16.9 mV or more | 97.8 mV | 176.8 mV | 52.4 mV | 1609 um2 |
| averager | tau_A, 50 to 250 us | 117.9 us | 186.4 us | 70.4 us | 13352 um2 |
| preamp | DC trip V_TH, 8 to 16 mV | 11.7 mV | 9.2 mV | 13.9 mV | 1203 um2 |
| comparator | wrong decisions at +-10 mV, 0 | 0 | 0 | 0 | 527 um2 |

After that run the preamp's PD strap was routed round the pair row, ground
ties were added round VG, VBASE and along R_A (commits 7d723ec and 7ecac8b),
and the bias block was drawn (commit c6d8b11). On commit c6d8b11 each drawn
block's own configuration ends SIGNOFF PASS with zero DRC errors and an LVS
match (`signoff run signoff/javrik_BLOCK.toml`):

| Block | Row | tt | slow_cold | fast_hot | Area |
|---|---|---|---|---|---|
| bias | VBED less the schematic's figure at the corner, -5 to 5 mV | -0.0005 mV | 0.0004 mV | -0.0017 mV | 264 um2 |
| detector | fall of VE for a 2 us burst at -40 dBm, 16.9 mV or more | 97.6 mV | 176.6 mV | 52.3 mV | 1656 um2 |
| averager | tau_A, 50 to 250 us | 117.9 us | 186.4 us | 70.4 us | 13675 um2 |
| preamp | DC trip V_TH, 8 to 16 mV | 11.7 mV | 9.2 mV | 13.9 mV | 1215 um2 |
| comparator | wrong decisions at +-10 mV, 0 | 0 | 0 | 0 | 527 um2 |

With the bias block's extracted layout in the whole circuit, on commit
c6d8b11 (`signoff sim signoff/javrik.toml BENCH --corner CORNER`), the active
current is 2.007 uA at tt, the power-down current 5.66 nA at fast_hot, VE at
silence over 30 mismatch samples at slow_cold 0.661 to 0.750 V and the
preamp's tail node 354 to 435 mV, the model's VE at silence 0.908 V, 0.708 V
and 1.107 V and its swing error 0.88 dB, 0.12 dB and 0.99 dB, and the later
t_valid 16.15 us at slow_cold. The mismatch samples differ from the run above
because the seeded draws reach the bias's devices in another order
(`doc/design_notes.rst`, Mismatch in the extracted bias).

The four blocks' benches also met their limits at the four crossings of the
ranges (`doc/crossings.rst`, `make crossings`, extracted layouts). Rows that
are not met or not built yet are listed with their reasons in
`signoff/pending`, which CI prints at the end of every run.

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
during the clean-clone run of commit 6d91b78 above (extracted core). A
machine with only 2 cores takes about half the total CPU time as wall time.

| Bench | Runs | CPU minutes a run | Note |
|---|---|---|---|
| wake | 3 | 65.6 tt, 70.2 slow_cold, 61.4 fast_hot | whole circuit, 105 us, the code at -30 dBm |
| wake_flipped | 3 | 53.9 tt, 58.1 slow_cold, 61.1 fast_hot | as wake, seven ones |
| wake_silent | 3 | 0.8 to 0.9 | as wake, no carrier |
| sens | 3 | 28.5 tt, 29.5 slow_cold, 28.9 fast_hot | front end and trip decks |
| wakeup | 3 | 8.9 tt, 8.7 slow_cold, 8.2 fast_hot | two copies of the analog front end and the logic, 212 us |
| isi | 3 | 4.9 tt, 5.2 slow_cold, 4.8 fast_hot | front end, one 5 us one |
| model | 3 | about 2.5 | front end burst, trip deck, DC and step runs, the model in Icarus |
| offset | 30 | 0.6 to 1.1 | preamp and comparator |
| iq, pd, gain, headroom | 1 to 30 | under 1 | |
| logic | 1 | under 0.1 | Icarus |
| flow | 1 | 3.4 on two cores (206 s in the run of commit f2c5959) | OpenROAD flow and timing, not caught by the 15 s sampling |
| faults | 3 | 0.2 (pd), about 2.5 a corner (model) | the bias block's two planted faults, beside the logic's |
| detector_envelope | 3 | 2.5 to 3.0 | the detector's own configuration |
| averager_tau, comparator_decide, preamp_trip | 3 each | under 0.5 | the blocks' own configurations |

The run's simulations took about 555 CPU minutes in all, 370 of them in the
six wake runs. A wake_waveform run of the records at the lowest priority
shared the machine with it and took 8 CPU minutes in that time.

The six wake runs set the wall time: signoff starts runs in the order of the
locked rows, so they start together and the shorter runs fill the cores that
are left. The cost of the carrier is measured in `doc/design_notes.rst`
(Cost of the carrier). The budgets of 35 CPU minutes for a wake run and 60
minutes for CI are not met, out of reach after three recorded attempts each,
and are listed in `signoff/pending` with their best figures.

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
