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

.csparam stop={stop}

* VE's levels are averaged by model_fit.window_mean, which checks that each window lies in the run
.control
save v(xfront.ve)
tran 10n $&stop
wrdata model_burst.txt v(xfront.ve)
.endc
