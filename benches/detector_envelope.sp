* detector envelope: fall of VE at the end of a 2 us burst at -40 dBm through the match
.param pdbm=-40 burst_on=0.3u burst_off=2.3u
.include benches/javrik_bench.inc

* Trapezoidal integration, because gear damps the tuned match and reads the envelope low.
.option method=trap trtol=1 chgtol=1e-15

* supply, power-down and PRE_G held low
VDDA VDDA 0 {vdd}
VPD PDS 0 0
RPD PDS PD 1k
VPG PGS 0 0
RPG PGS PRE_G 1k

* VBED from the bias replica at the bench reference
* The replica, its blocking device and its pass switch are copied from the bias block, so that
* this row is judged on the drawn detector alone.
XREF IBIAS bench_reference
XMBK IBIAS VDDA NB 0 sg13_lv_nmos w=0.15u l=0.13u
XMR1 NB NB NR 0 sg13_lv_nmos w=5u l=1u ng=5
XMR2 NR NB 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMSB NB VDDA VBED 0 sg13_lv_nmos w=0.3u l=0.5u
CWVBED VBED 0 10f

* carrier burst from the 50 ohm source through the match
VENV ENV 0 pwl(0 0 {burst_on} 0 {burst_on+50n} 1 {burst_off} 1 {burst_off+50n} 0)
BSRC SOURCE 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))} * v(ENV) * sin(2*3.14159265*915e6*time)
XMATCH SOURCE RFIN bench_match

XDET RFIN VBED PRE_G PD VE VDDA 0 javrik_detector
CWVE VE 0 15f

* averager stand-in, R_A in four sections and C_A, PRE_A switches open
XRA1 VE J1 0 rhigh w=0.5u l=2549u
XRA2 J1 J2 0 rhigh w=0.5u l=2549u
XRA3 J2 J3 0 rhigh w=0.5u l=2549u
XRA4 J3 VBASE 0 rhigh w=0.5u l=2549u
XCA VBASE 0 cap_cmim w=44.72u l=44.72u
XMP1 VE VDDA J1 VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP2 VE VDDA J2 VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP3 VE VDDA J3 VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP4 VE VDDA VBASE VDDA sg13_lv_pmos w=0.15u l=0.13u
CWVBASE VBASE 0 10f

* preamp input pair at its tail current, drains near their operating level
XLOADP OUTP VE TAIL 0 sg13_lv_nmos w=13u l=2u ng=13
XLOADN OUTN VBASE TAIL 0 sg13_lv_nmos w=9u l=2u ng=9
ITAIL TAIL 0 0.3u
VOUTP OUTP 0 {vdd-0.35}
VOUTN OUTN 0 {vdd-0.35}

.csparam burst_on={burst_on}
.csparam burst_off={burst_off}

.control
set num_threads=1
save v(ve)
tran 0.1n $&burst_off

* each level is the mean over ten carrier periods
* The sentinels give a negative fall when a measure is lost, so the row fails.
let quiet = -1
let loaded = 1
let quiet_start = burst_on - 10/915e6
let loaded_start = burst_off - 10/915e6
meas tran quiet avg v(ve) from=$&quiet_start to=$&burst_on
meas tran loaded avg v(ve) from=$&loaded_start to=$&burst_off
let fall_mv = (quiet - loaded)*1e3
echo "ve_quiet_v = $&quiet"
echo "fall_mv = $&fall_mv"
.endc
.end
