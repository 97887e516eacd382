* javrik_averager
.subckt javrik_averager VE PRE_A VBASE VDDA VSS

* pre_a inverter
XMPI PREB PRE_A VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XMNI PREB PRE_A VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* four sections of 8.25 Mohm, each with its own body capacitance
XRA1 VE J1 VSS rhigh w=0.5u l=2549u
XRA2 J1 J2 VSS rhigh w=0.5u l=2549u
XRA3 J2 J3 VSS rhigh w=0.5u l=2549u
XRA4 J3 VBASE VSS rhigh w=0.5u l=2549u
XCA VBASE VSS cap_cmim w=44.72u l=44.72u   ; 3 pF, tau_A 116 us with R_A

* precharge switches, pmos because VE lies 0.6 to 1.15 V
* Minimum size, because their channel charge lands on C_A and on the junctions
* of R_A when PRE_A opens.
XMP1 VE PREB J1 VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP2 VE PREB J2 VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP3 VE PREB J3 VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP4 VE PREB VBASE VDDA sg13_lv_pmos w=0.15u l=0.13u
.ends javrik_averager
