* bias: VBED and VBT at the silence operating point, 100 nA into IBIAS from the bench reference
* vbed_shift_mv is VBED less the schematic's figure at the corner, vbed_schematic_mv, which the
* configuration's corners give.
.include benches/javrik_bench.inc

* The figure comes from a transient, not from .op: PD falls at 1 us as after power-down, and
* the post script averages VBED over the last 5 us of 30 us.

VDDA VDDA 0 {vdd}
XREF IREF bench_reference
VIB IREF IBIAS 0
VPD PDS 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
RPD PDS PD 1k

XBIAS IBIAS PD VBED VBT VDDA 0 javrik_bias

* wire loads of javrik_afe
CWVBED VBED 0 10f
CWVBT VBT 0 10f

.csparam vbed_schematic={vbed_schematic_mv}

.control
save v(vbed) v(vbt) vib#branch
tran 10n 30u 0 50n
let vbed_reference = vbed_schematic + 0*v(vbed)
wrdata bias.txt v(vbed) v(vbt) vib#branch vbed_reference
.endc
.end
