* passive gain from the matched source voltage to the detector gate
.include benches/javrik_bench.inc

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VPD PDS 0 0
RPD PDS PD 1k
VPG PGS 0 0
RPG PGS PRE_G 1k

XBIAS IBIAS PD VBED VBT VDDA 0 javrik_bias
XDET RFIN VBED PRE_G PD VE VDDA 0 javrik_detector
CWVBED VBED 0 10f
CWVE VE 0 15f

VSRC SOURCE 0 dc 0 ac 1
XMATCH SOURCE RFIN bench_match

.control
op
ac lin 1 915meg 915meg
let gain = db(mag(v(xdet.vg))/0.5)
echo "passive_gain_db = $&gain"
.endc
.end
