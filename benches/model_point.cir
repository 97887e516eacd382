* model: front end awake at the silence operating point, passive gain, noise and the preamp copy

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VPD PD 0 0
VPG PRE_G 0 0
VPA PRE_A 0 0

VIN SOURCE 0 dc 0 ac 1
XMATCH SOURCE RFIN bench_match
XFRONT RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA 0 javrik_front

* preamp copy for its noise at the trip point, VE held at the silence level
XREFT IBIAST bench_reference
XBIAST IBIAST 0 VBEDT VBTT VDDA 0 javrik_bias
VVE VET 0 {ve_level}
VDIFF VBASET VET dc {vdiff} ac 1
XPRET VET VBASET VBTT 0 OUTPT OUTNT VDDA 0 javrik_preamp
CWVBTT VBTT 0 10f
CWOUTPT OUTPT 0 5f
CWOUTNT OUTNT 0 5f

.control
op
let vbed = v(xfront.vbed)
let vg_drop = v(xfront.xdet.vg) - v(xfront.vbed)
let ve_silence = v(xfront.ve)
set ve_silence = "$&ve_silence"
echo "vbed_v $&vbed" > model_point.txt
echo "vg_drop_v $&vg_drop" >> model_point.txt
echo "ve_silence_v $&ve_silence" >> model_point.txt

* passive gain from the matched source voltage, half the source's 1 V
ac lin 1 915meg 915meg
let gain = mag(v(xfront.xdet.vg))/0.5
echo "gain $&gain" >> model_point.txt

noise v(xfront.vbase, xfront.ve) vin dec 20 1 10g
echo "front_noise_v $&onoise_total" >> model_point.txt

* dc trip of the copy, then its noise referred to its input there
alterparam ve_level = $ve_silence
reset
let vth = -1
dc vdiff -50m 100m 0.1m
let split = v(outpt) - v(outnt)
meas dc vth when split=0
set vth = "$&vth"
alterparam vdiff = $vth
reset
ac lin 1 1 1
let preamp_gain = mag(v(outpt) - v(outnt))
echo "preamp_gain $&preamp_gain" >> model_point.txt
noise v(outpt, outnt) vdiff dec 20 1 10g
echo "preamp_noise_v $&onoise_total" >> model_point.txt
.endc
