* silence operating point of bias, detector, averager and preamp: VE's floor and the tail's headroom
.include benches/javrik_bench.inc
.include analog/javrik_afe.sp

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
XMATCH 0 RFIN bench_match
XFRONT RFIN IBIAS 0 0 0 OUTP OUTN VDDA 0 javrik_front

.control
op
let ve = v(xfront.ve)
let tail_mv = v(xfront.xpre.tail)*1000
echo "ve_silence_v = $&ve"
echo "tail_mv = $&tail_mv"
.endc
.end
