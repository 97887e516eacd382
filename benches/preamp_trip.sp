* preamp trip point from a dc sweep of VBASE - VE at the silence level of VE
.include benches/javrik_bench.inc

.param level={vdd-0.27}

* supply, reference, power-down held low
VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VPD PDS 0 0
RPD PDS PD 1k

* VE behind the detector load, VBASE behind the averager
VVE VES 0 {level}
RVE VES VE 180k
VDIFF VBS VBM 0
VVB VBM 0 {level}
RVB VBS VBASE 33meg

* tail bias, the bias mirror's stacked replica at the bench reference
* The replica is copied here from the bias block, so that the row is judged on the drawn
* preamp alone.
XRB1 IBIAS IBIAS RBM 0 sg13_lv_nmos w=5u l=1u ng=5
XRB2 RBM IBIAS 0 0 sg13_lv_nmos w=5u l=1u ng=5
XRBS IBIAS VDDA VBT 0 sg13_lv_nmos w=0.3u l=0.5u

XPRE VE VBASE VBT PD OUTP OUTN VDDA 0 javrik_preamp

* comparator input pair in reset, drains precharged and tail off
XCIP VDDA OUTP CTAIL 0 sg13_lv_nmos w=0.3u l=0.5u
XCIN VDDA OUTN CTAIL 0 sg13_lv_nmos w=0.3u l=0.5u
XCT CTAIL 0 0 0 sg13_lv_nmos w=0.3u l=0.5u

.control
set num_threads=1
dc vdiff -4m 30m 0.1m
let difference = v(outp) - v(outn)
let input_mv = (v(vbase) - v(ve)) * 1000

* a failed measure leaves this value, which lies outside every limit
let trip_mv = 999
meas dc trip_mv find input_mv when difference=0
print trip_mv
.endc
.end
