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

RESULTS_TABLE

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
