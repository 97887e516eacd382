* javrik_bias
.subckt javrik_bias IBIAS PD VBED VBT VDDA VSS

* pd inverter
XMPI PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u   ; l 0.5 um keeps the off leakage low at fast_hot
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* blocking device
* In power-down IBIAS rises to the reference's compliance, up to 1.32 V, and
* this is the only device that sees it. The minimum device leaks least here
* (0.5 nA at fast_hot against 5.5 nA at 0.5 um and 2.3 nA at 5 um), because
* the lv nmos threshold falls with channel length.
XMBK IBIAS PDB NB VSS sg13_lv_nmos w=0.15u l=0.13u

* reference replica of M_ED, 10 um2 against mismatch at slow_cold
XMR1 NB NB NR VSS sg13_lv_nmos w=5u l=1u ng=5   ; five 1/1 um fingers, the detector's finger
XMR2 NR NB VSS VSS sg13_lv_nmos w=5u l=1u ng=5  ; stacked pair gives a 1:16 ratio to M_ED

* output switches and pd clamps
XMSB NB PDB VBED VSS sg13_lv_nmos w=0.3u l=0.5u    ; passes VBED, strongly on near 0.2 V
XMCB VBED PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMST NB PDB VBT VSS sg13_lv_nmos w=0.3u l=0.5u
XMCT VBT PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends javrik_bias
