* javrik_preamp
.subckt javrik_preamp VE VBASE VBT PD OUTP OUTN VDDA VSS

* unequal pair, trip point at VBASE - VE = V_TH
* Drawn as 1 um unit fingers, common-centroid, so that both sides see the
* same narrow-width effect and the ratio alone sets V_TH.
XM1 OUTP VE TAIL VSS sg13_lv_nmos w=13u l=2u ng=13  ; 26 um2, the wider side, 13:9 gives V_TH 11.7 mV at tt
XM2 OUTN VBASE TAIL VSS sg13_lv_nmos w=9u l=2u ng=9 ; 18 um2

* mirror load, diode on the VBASE side
XM3 OUTN OUTN TOP VDDA sg13_lv_pmos w=12u l=2u ng=4 ; 24 um2, wide for a low V_SG, M2 keeps 0.13 V at fast_hot
XM4 OUTP OUTN TOP VDDA sg13_lv_pmos w=12u l=2u ng=4

* power-down header, the tail alone leaks tens of nA at fast_hot
XMH TOP PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u

* tail, three times the bias replica
XMT1 TAIL VBT TM VSS sg13_lv_nmos w=15u l=1u ng=15   ; 0.3 uA
XMT2 TM VBT VSS VSS sg13_lv_nmos w=15u l=1u ng=15

* local tail clamp
XMC VBT PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends javrik_preamp
