* zero after one, shared by the isi decks, which set pdbm
.param awake=1 ve_level=0.9 vdiff=0
.include benches/javrik_bench.inc
.include analog/javrik_afe.sp
.option method=trap trtol=7

* supply and reference
VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference

* wake-up sequence of the wake benches, held at its end state while awake=1
VPD PDS 0 pwl(0 {vdd*(1-awake)} 11.35u {vdd*(1-awake)} 11.37u 0)
RPD PDS PD 1k
VPG PGS 0 pwl(0 {vdd*(1-awake)} 23.75u {vdd*(1-awake)} 23.77u 0)
RPG PGS PRE_G 1k
VPA PAS 0 pwl(0 {vdd*(1-awake)} 26.25u {vdd*(1-awake)} 26.27u 0)
RPA PAS PRE_A 1k

* bit 0 of the code is a one, bit 1 a zero
VENV ENV 0 pwl(0u 0 32.2u 0 32.25u 1 37.2u 1 37.25u 0)
BSRC SOURCE 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))} * v(ENV) * sin(2*3.14159265*915e6*time)
XMATCH SOURCE RFIN bench_match

XFRONT RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA 0 javrik_front

* preamp copy for the trip point, VE held at the silence level
XREFT IBIAST bench_reference
XBIAST IBIAST 0 VBEDT VBTT VDDA 0 javrik_bias
VVE VET 0 {ve_level}
VDIFF VBASET VET dc {vdiff}
XPRET VET VBASET VBTT 0 OUTPT OUTNT VDDA 0 javrik_preamp
CWVBTT VBTT 0 10f
CWOUTPT OUTPT 0 5f
CWOUTNT OUTNT 0 5f

.control
* 12 digits, so that the carrier's time points stay distinct in the files
set wr_singlescale
set numdgt=12

* trip point at the silence level of VE, awake with PRE_A open
op
let ve_silence = v(xfront.ve)
set ve_silence = "$&ve_silence"
alterparam ve_level = $ve_silence
reset
dc vdiff -50m 100m 0.1m
let split = v(outpt) - v(outnt)
wrdata isi_trip.txt split

* one then zero
alterparam awake = 0
reset
save v(xfront.vbase) v(xfront.ve) v(xfront.xdet.vg) v(xfront.vbed) v(rfin)
tran 10n 40.1u
let dv = v(xfront.vbase) - v(xfront.ve)
wrdata isi_tran.txt dv v(xfront.xdet.vg) v(xfront.vbed) v(rfin)
.endc
