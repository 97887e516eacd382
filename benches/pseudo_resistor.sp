* gate bias through a pseudo-resistor against M_ED's gate leakage, the element the detector does not use
.include benches/javrik_bench.inc

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
XBIAS IBIAS 0 VBED VBT VDDA 0 javrik_bias

* two diode-connected pmos back to back, the usual pseudo-resistor
XPA VG VG MID MID sg13_lv_pmos w=0.15u l=10u
XPB VBED VBED MID MID sg13_lv_pmos w=0.15u l=10u

* the detector as drawn, less its 150 kohm bias element and PRE_G switch
XCC VG RFIN cap_cmim w=20u l=20u
XMED VE VG 0 0 sg13_lv_nmos w=20u l=1u ng=20
XRL VDDA VE 0 rhigh w=0.5u l=55.5u
CPAD RFIN 0 144f
RIN RFIN 0 50

.control
op
let offset_mv = (v(vg) - v(vbed))*1000
let ve = v(ve)
echo "vg_offset_mv = $&offset_mv"
echo "ve_v = $&ve"
.endc
.end
