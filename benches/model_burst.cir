* model: VE through one 915 MHz burst at the compared power, front end awake

* Trapezoidal integration, because gear damps the tuned match and reads the envelope low.
.option method=trap trtol=7

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VPD PD 0 0
VPG PRE_G 0 0
VPA PRE_A 0 0

VENV ENV 0 pwl(0 0 {burst_on} 0 {burst_on+50n} 1 {burst_off} 1 {burst_off+50n} 0)
BSRC SOURCE 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))} * v(ENV) * sin(2*3.14159265*915e6*time)
XMATCH SOURCE RFIN bench_match
XFRONT RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA 0 javrik_front

.csparam burst_on={burst_on}
.csparam burst_off={burst_off}

.control
save v(xfront.ve)
tran 10n $&burst_off

* each level is the mean over 40 carrier periods, so that the ripple on VE drops out
let quiet = -1
let loaded = -1
let quiet_start = burst_on - 40/915e6
let loaded_start = burst_off - 40/915e6
meas tran quiet avg v(xfront.ve) from=$&quiet_start to=$&burst_on
meas tran loaded avg v(xfront.ve) from=$&loaded_start to=$&burst_off
echo "ve_quiet_v $&quiet" > model_burst.txt
echo "ve_loaded_v $&loaded" >> model_burst.txt
.endc
