* sens: front end at the silence operating point and through the code

* Trapezoidal integration, because gear damps the tuned match. At trtol 7 it
* reads a 5 us one about 2.4 percent low, on the pessimistic side here.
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

* code 10111000110101 keyed on the carrier through the match
VENV ENV 0 pwl(0u 0 32.2u 0 32.25u 1 37.2u 1 37.25u 0 42.2u 0 42.25u 1 57.2u 1 57.25u 0 72.2u 0 72.25u 1 82.2u 1 82.25u 0 87.2u 0 87.25u 1 92.2u 1 92.25u 0 97.2u 0 97.25u 1 102.2u 1 102.25u 0)
BSRC CARRIER 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))*keyed} * v(ENV) * sin(2*3.14159265*915e6*time)
VIN CARRIER SOURCE dc 0 ac 1
XMATCH SOURCE RFIN bench_match

XFRONT RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA 0 javrik_front

* preamp copy for the dc trip and its noise, VE held at the silence level
XREFT IBIAST bench_reference
XBIAST IBIAST 0 VBEDT VBTT VDDA 0 javrik_bias
VVE VET 0 {ve_level}
VDIFF VBASET VET dc {vdiff} ac 1
XPRET VET VBASET VBTT 0 OUTPT OUTNT VDDA 0 javrik_preamp
CWVBTT VBTT 0 10f
CWOUTPT OUTPT 0 5f
CWOUTNT OUTNT 0 5f

.csparam run_power={pdbm}

.control
echo "power_dbm $&run_power" > sens_op.txt

* silence operating point and noise
op
let vg_drop = abs(v(xfront.xdet.vg) - v(xfront.vbed))
let ve_silence = v(xfront.ve)
set ve_silence = "$&ve_silence"
echo "vg_drop_v $&vg_drop" >> sens_op.txt
echo "ve_silence_v $&ve_silence" >> sens_op.txt
noise v(xfront.vbase, xfront.ve) vin dec 20 1 10g
echo "front_noise_v $&onoise_total" >> sens_op.txt

* dc trip of the copy
alterparam ve_level = $ve_silence
reset
dc vdiff -50m 100m 0.1m
let split = v(outpt) - v(outnt)
meas dc vth when split=0
echo "vth_dc_v $&vth" >> sens_op.txt
set vth = "$&vth"

* preamp noise at its trip point
alterparam vdiff = $vth
reset
ac lin 1 1 1
let gain = mag(v(outpt) - v(outnt))
echo "preamp_gain $&gain" >> sens_op.txt
noise v(outpt, outnt) vdiff dec 20 1 10g
echo "preamp_noise_v $&onoise_total" >> sens_op.txt

* the wake-up sequence and the code, without and with the carrier
* Each sample is the mean over 40 carrier periods around it, because VE
* carries some carrier ripple that the preamp does not pass, and because the
* zeros run at steps of up to 10 ns. The envelope is keyed in both runs, so
* that each sample says which bit it belongs to.
alterparam awake = 0
foreach keyed 0 1
  alterparam keyed = $keyed
  reset
  save v(xfront.vbase) v(xfront.ve) v(env)
  tran 10n 100.1u 34u
  let dv = v(xfront.vbase) - v(xfront.ve)
  let bit = 0
  while bit < 14
    let sample = 35u + 5u*bit
    let start = sample - 20/915e6
    let stop = sample + 20/915e6
    meas tran keyed_bit find v(env) at=$&sample
    meas tran level avg dv from=$&start to=$&stop
    echo "$keyed $&bit $&keyed_bit $&level" >> sens_tran.txt
    let bit = bit + 1
  end
end
.endc
