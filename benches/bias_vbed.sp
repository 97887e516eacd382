* bias: VBED and VBT at the silence operating point, 100 nA into IBIAS from the bench reference
* vbed_shift_mv is VBED less the schematic's figure at the corner, vbed_schematic_mv, which the
* configuration's corners give.
.include benches/javrik_bench.inc

* The figure comes from a transient, not from .op: PD falls at 1 us as after power-down, and
* VBED is averaged over the last 5 us of 30 us. A measure that fails stops the run, because
* the printed figures are computed from it. No measure is named after a node: ngspice then
* reads the node as the measure's scalar in later measures.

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
meas tran vbed_late avg v(vbed) from=25u to=30u
meas tran vbed_early avg v(vbed) from=15u to=20u
meas tran vbt_late avg v(vbt) from=25u to=30u
meas tran iref_late avg vib#branch from=25u to=30u
let vbed_mv = vbed_late*1000
let vbt_mv = vbt_late*1000
let drift_mv = (vbed_late - vbed_early)*1000
let iref_na = iref_late*1e9
let vbed_shift_mv = vbed_mv - vbed_schematic
echo "vbed_mv = $&vbed_mv"
echo "vbt_mv = $&vbt_mv"
echo "drift_mv = $&drift_mv"
echo "iref_na = $&iref_na"
echo "vbed_shift_mv = $&vbed_shift_mv"
.endc
.end
