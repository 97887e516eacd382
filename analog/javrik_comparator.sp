* javrik_comparator
.subckt javrik_comparator INP INN CLK PD D VDDA VSS

* Nmos that are on in power-down (gate high, source at VSS) are the minimum 0.15/0.13 um
* device, whose gate leakage is 50 times lower than at 0.5 um length. Pmos that block a
* supply path in power-down are 1 um long, which halves their leakage.

* pd inverter
XMPI PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=1u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* clock gate, CLKG = CLK and not PD
* two nor gates, so that every path left in power-down is blocked by an off pmos
XMPA1 PA CLK VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMPA2 CLKB PD PA VDDA sg13_lv_pmos w=0.15u l=1u
XMNA1 CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMNA2 CLKB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPB1 PB CLKB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u  ; drives the tail and four precharge gates
XMPB2 CLKG PD PB VDDA sg13_lv_pmos w=0.3u l=1u
XMNB1 CLKG CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMNB2 CLKG PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* strongarm latch, SB falls when INP > INN
XMT1 TAIL CLKG TM VSS sg13_lv_nmos w=0.3u l=0.5u   ; stacked, and 0.3 um wide leaks less than 0.15 um
XMT2 TM CLKG VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMIP DP INP TAIL VSS sg13_lv_nmos w=0.3u l=0.5u    ; small for kickback into OUTP
XMIN DN INN TAIL VSS sg13_lv_nmos w=0.3u l=0.5u
XMNP SB RB DP VSS sg13_lv_nmos w=0.3u l=0.5u
XMNN RB SB DN VSS sg13_lv_nmos w=0.3u l=0.5u
XMPP SB RB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XMPN RB SB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u

* precharge
XMRS SB CLKG VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMRR RB CLKG VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMRP DP CLKG VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMRN DN CLKG VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u

* sr latch, D = nand(SB, QB)
* SB and RB drive the bottom nmos of each stack, so their load does not depend on the
* latch state. With them on top the latch remembers its last decision by over 10 mV
* of INP - INN.
XMPS1 D SB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMPS2 D QB VDDA VDDA sg13_lv_pmos w=0.15u l=1u
XMNS1 D QB NS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNS2 NS SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* QB = nand(RB, D, PDB), PD clears D
XMPR1 QB RB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMPR2 QB D VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMPR3 QB PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMNR1 QB D NR1 VSS sg13_lv_nmos w=0.3u l=0.5u     ; off in power-down, sized as the tail
XMNR2 NR1 PDB NR2 VSS sg13_lv_nmos w=0.3u l=0.5u
XMNR3 NR2 RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends javrik_comparator
