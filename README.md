# Javrik

Javrik is a 915 MHz OOK wake-up receiver hard macro on IHP SG13G2. It listens
at 200 kb/s for a 14-bit code set on pins and raises IRQ when the code
arrives, drawing about 2 uA from 1.2 V. There is no LNA. An off-chip L-section
match raises the 50 ohm source's voltage at the gate of a subthreshold NMOS
envelope detector, whose output is compared with its own long-term average by
a preamp with a designed threshold, a StrongARM comparator and a correlator
in SystemVerilog.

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

![The drawn detector, averager, preamp and comparator](doc/javrik_core.png)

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
| `javrik_bias` | blocking device, 10 um2 stacked replica of M_ED, VBED and VBT switches, PD clamps | schematic |
| `javrik_detector` | Cc (0.6 pF), 150 kohm rhigh gate bias and PRE_G switch, M_ED (20 x 1 um / 1 um), R_L (180 kohm) with PD header, C_E (0.5 pF) | extracted layout |
| `javrik_averager` | R_A as four 8.25 Mohm rhigh sections, C_A (3 pF), PRE_A switches at VBASE and the three junctions | extracted layout |
| `javrik_preamp` | 13:9 unit-finger NMOS pair with designed offset, PMOS mirror, 0.3 uA tail, PD header | extracted layout |
| `javrik_comparator` | clock gate, StrongARM, SR latch cleared by PD | extracted layout |

Departures from the specification and the architecture, with their runs in
`doc/design_notes.rst`:

- The detector's gate bias is a 150 kohm rhigh resistor, not the
  pseudo-resistor that the specification names. M_ED's gate leakage (2.9 pA
  at tt, 84 pA at fast_hot) lifts VG 28 mV (tt) to 60 mV (fast_hot) above
  VBED through a pseudo-resistor, against the 3 mV the bias must hold, and a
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

RESULTS

## Simulation cost

COST

## Set-up and commands

The project needs these tools on the machine, which it does not install:
`signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is
signed off, and SIGNOFF OPEN means that every failure is on the list in
`signoff/pending`), ngspice 45 with d_cosim and Icarus's ivlng shim, Icarus
Verilog 13, KLayout with Python, Magic, Netgen and the IHP SG13G2 PDK in
`$PDK_ROOT/ihp-sg13g2`. Python 3 with numpy and pytest runs the measurement
scripts and their tests.

| Command | What it does |
|---|---|
| `make test` | builds the logic and runs the tests of the project's own scripts (the command CI calls) |
| `make layout` | draws the four blocks into `build/layout/` with KLayout |
| `make reduced` | extracts each drawn block with Magic and reduces its netlist |
| `make wake` | runs the whole circuit waking on the code at -30 dBm at the typical corner |
| `make signoff` | runs `signoff run signoff/javrik.toml` whole |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges into `doc/crossings.rst` |
| `make sens-check` | checks the sensitivity's square-law scaling at three powers into `doc/sens_scaling.rst` |
| `make core-png` | draws `doc/javrik_core.png` from the layout |
| `bash .ci/run` | what CI runs on a clean clone: installs what it uses, `make test`, every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the sources

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `javrik_afe.sp`, which joins them with estimated wire loads between blocks |
| `layout/` | the KLayout script of the drawn blocks, its picture script and the netlist reduction |
| `rtl/` | the correlator and sequencer, `javrik_logic.sv` |
| `benches/` | the ngspice decks and the measurement scripts |
| `signoff/` | the whole receiver's configuration with the locked limits, one configuration a drawn block, and the list of open items |
| `records/` | the configuration and scripts of the runs outside CI |
| `tests/` | tests of the scripts, and the planted faults |
| `doc/` | design notes, the design review table, the records and the layout picture |
