* model: tau_E, tau_pre and tau_A from a small current step drawn from VE

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VPD PD 0 0
VPG PRE_G 0 0
VPA PRE_A 0 {vdd*precharge}
VIN RFIN 0 0
XFRONT RFIN IBIAS PD PRE_G PRE_A OUTP OUTN VDDA 0 javrik_front

* 20 nA lowers VE by about 3 mV, small against the envelope
ISTEP xfront.ve 0 pwl(0 0 {onset} 0 {onset+1n} 20n)

.csparam onset={onset}

.control
save v(xfront.ve) v(xfront.vbase)

* each time is that of 63 percent of the step, a lost crossing stays negative
tran 1n 4u
let crossing = -1
meas tran before find v(xfront.ve) at=$&onset
meas tran after find v(xfront.ve) at=4u
let target = before + 0.632*(after - before)
meas tran crossing when v(xfront.ve)=$&target fall=1
let tau = crossing - onset
echo "tau_e_s $&tau" > model_steps.txt

* precharge, VE tied to both ends of R_A and its junctions
alterparam precharge = 1
reset
tran 5n 16u
let crossing = -1
meas tran before find v(xfront.ve) at=$&onset
meas tran after find v(xfront.ve) at=16u
let target = before + 0.632*(after - before)
meas tran crossing when v(xfront.ve)=$&target fall=1
let tau = crossing - onset
echo "tau_pre_s $&tau" >> model_steps.txt

* averager, PRE_A open
alterparam precharge = 0
reset
tran 0.5u 600u
let crossing = -1
meas tran base_before find v(xfront.vbase) at=$&onset
meas tran before find v(xfront.ve) at=$&onset
meas tran after find v(xfront.ve) at=600u
let target = base_before + 0.632*(after - before)
meas tran crossing when v(xfront.vbase)=$&target fall=1
let tau = crossing - onset
echo "tau_a_s $&tau" >> model_steps.txt
.endc
