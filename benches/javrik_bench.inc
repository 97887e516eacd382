* javrik bench parts

* 100 nA reference on its own supply at the corner's level, kit pmos output stage
.subckt bench_reference IBIAS
VREF VREF 0 {vdd}
IREF DIODE 0 100n
XMPD DIODE DIODE VREF VREF sg13_lv_pmos w=2u l=2u
XMPO IBIAS DIODE VREF VREF sg13_lv_pmos w=2u l=2u
CDIODE DIODE VREF 1p
.ends bench_reference

* L-section match, inductor tuned once at tt and Q of 17
.subckt bench_match SOURCE RFIN
.param lmatch=142n
RS SOURCE S1 50
RLOSS S1 S2 {2*3.14159265*915e6*lmatch/17}
LM S2 RFIN {lmatch}
* The kit's 2 kV diodes hold about 55 fF of the 150 fF pad estimate (33 fF
* diodevss_2kv at 0 V, 22 fF diodevdd_2kv at 1.2 V reverse), and Cc's bottom
* plate 5.7 fF after extraction, so CPAD carries the remaining 89 fF.
VESD VESD 0 {vdd}
XESDVDD VESD RFIN 0 diodevdd_2kv
XESDVSS VESD RFIN 0 diodevss_2kv
CPAD RFIN 0 89f
.ends bench_match
