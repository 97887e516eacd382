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

* M_ED at its own operating point, VG at VBED and the drain behind R_L, for the current out of its gate
VIGATE VBED VGATE 0
XMEDREF VEREF VGATE 0 0 sg13_lv_nmos w=20u l=1u ng=20
XRLREF VDDA VEREF 0 rhigh w=0.5u l=55.5u

.control
op
let gate_pa = -i(vigate)*1e12
let drain_v = v(veref)
echo "gate_current_pa = $&gate_pa"
echo "gate_drain_v = $&drain_v"
let offset_mv = (v(vg) - v(vbed))*1000
let ve = v(ve)
echo "vg_offset_mv = $&offset_mv"
echo "ve_v = $&ve"
.endc
.end
