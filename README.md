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
                    C_pad   macro    1 Mohm       R_L rhigh, C_E          C_A   PRE_A
                   (bench)   pin     + PRE_G      PD header               cmim  switches
                                       |                                          |
 IBIAS 100 nA --> bias (replica) --> VBED        VE, VBASE --> preamp (5T, offset V_TH)
                                 --> VBT ------------------------^        | OUTP, OUTN
 CLK 400 kHz --> clock gate (PD) --> StrongARM + SR latch --> D --> logic --> IRQ
                                                                   logic --> PRE_G, PRE_A
```

## Results

Every figure below comes from the schematic, because no block is drawn yet.
"Clean-clone run" names one run of `.ci/run` on a clean clone of this
project's second commit, in which every bench but sens finished (it was
stopped while its sens runs were still going, and its wake runs ended too
early to see IRQ, as the design notes describe). The other figures come
from `signoff sim` of the named bench on the final sources. The logic runs as
RTL in Icarus through ngspice's d_cosim in the wake and wakeup benches.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| wake_typical: IRQ on the code at -30 dBm | IRQ = 1 | 1 | | | `signoff sim ... wake --corner tt` |
| wake_code: IRQ on the code at -30 dBm | IRQ = 1 | 1 | 0 (missed, pending) | 1 | `signoff sim ... wake` at each corner |
| wake_flipped: no IRQ, fourth bit inverted | IRQ = 0 | 0 | 0 | 0 | `signoff sim ... wake_flipped` at each corner |
| wake_silent: no IRQ without input | IRQ = 0 | 0 | 0 | 0 | clean-clone run |
| sensitivity, BER 1e-3 (estimate) | -36 dBm or better | -47.6 dBm | -51.4 dBm | -45.0 dBm | `signoff sim ... sens` at each corner |
| sensitivity, stretch | -42 dBm or better | -47.6 dBm | -51.4 dBm | -45.0 dBm | as above |
| passive gain, stretch | 15 dB or more | 23.4 dB | 23.5 dB | 23.3 dB | clean-clone run |
| offset sigma, 30 samples | 4 mV or less | 1.62 mV (mean 13.6 mV) | | | clean-clone run |
| active analog current | 2.5 uA or less | 1.99 uA | | | clean-clone run |
| analog power-down current | 20 nA or less | | | 5.1 nA | clean-clone run |
| wake-up time t_valid | 20 us or less | 16.15 us | 16.15 us | 16.15 us | clean-clone run |
| VG - VBED (the project's own row) | 3 mV or less | 0.003 mV | 0.0002 mV | 0.049 mV | `signoff sim ... sens` at each corner |
| model swing against the transistors | 1.5 dB or less | not built | | | |
| logic bench, reset test and flow | 0 failures, 0 unknowns, no violation, no negative slack | not built | | | |

The sensitivity is an estimate. ngspice's devices are silent in transient,
so the noise sigma at VBASE - VE comes from `.noise` at the silence operating
point (plus the preamp's own noise referred to its input at its trip point),
and the margins to V_TH come from 915 MHz transients of the code through the
front end at -54, -48 and -42 dBm.

Rows that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run.

## Simulation cost

The whole-circuit runs decide the CI budget. Each figure is the ngspice CPU
time of one run on one thread at tt (slow_cold and fast_hot are alike).

| Bench | CPU time | Run |
|---|---|---|
| sens | 84.5 min | `signoff sim ... sens`, three transients of 100 us and the noise runs |
| wake | about 48 min | `signoff sim ... wake --corner tt`, 105 us |
| wake_flipped | about 40 min | clean-clone run, 102 us |
| wake_silent | about 4 min | clean-clone run |
| wakeup | 2.5 min | `signoff sim ... wakeup --corner tt`, 212 us without carrier |
| offset | 25 s a sample, 30 samples | clean-clone run |
| iq, pd, gain | 20 s, 8 s, 1 s | `signoff sim` |

A whole run of `signoff run signoff/javrik.toml` holds six carrier runs of
about 40 minutes and three sens runs of about 85 minutes, so on 8 cores it
takes about 90 minutes. The sens bench is listed first because benches start
in the order of the configuration, so its three runs start together and the
wake runs fill the other cores. The carrier's cost was cut where it did not
cost accuracy. Only the nodes that a figure needs are saved, and the wake
decks set trtol back to 7 (ngspice lowers it to 1 for any XSPICE device),
which halved their time steps on the carrier. A first configuration with a
50 ps fixed step took 21 CPU minutes for the front end alone.

## Set-up and commands

The project needs these tools on the machine, which it does not install:
`signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is
signed off, and SIGNOFF OPEN means that every failure is on the list in
`signoff/pending`), ngspice 45 with d_cosim and Icarus's ivlng shim, Icarus
Verilog 13 and the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`. Python 3 with
numpy and pytest runs the measurement scripts and their tests.

| Command | What it does |
|---|---|
| `make wake` | builds the logic and runs the whole circuit in transistors waking on the code at -30 dBm at the typical corner |
| `make test` | builds the logic and runs the tests of the project's own measurement code (the command CI calls) |
| `make signoff` | runs `signoff run signoff/javrik.toml` whole, every bench at every corner |
| `bash .ci/run` | what CI runs on a clean clone: installs what it uses, `make test`, every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the sources

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `javrik_afe.sp`, which joins them with estimated wire loads |
| `rtl/` | the correlator and sequencer, `javrik_logic.sv` |
| `benches/` | the ngspice decks of the specification's rows, their shared parts and the measurement scripts |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | tests of the measurement scripts, and the planted faults |
| `doc/` | design notes and the design review table |
