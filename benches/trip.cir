* The latch nodes hold a few fC, far below the default chgtol, so their time steps had no
* truncation control and the SR latch could flip between two time points.
.option chgtol=1e-17

* ramp of VBASE - VE from -8 to 24 mV, 0.5 mV per clock cycle
* The preamp settles within a cycle. A ramp of 0.1 mV per cycle gives the same trip point
* within 0.1 mV.
.param start=-8m slope=200 duration=160u
.param tau={33meg*3.1p}
.csparam duration={duration}

* supply, reference, controls
VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VPD PDS 0 0
RPD PDS PD 1k
VCK CKS 0 pulse(0 {vdd} 1u 20n 20n 1.23u 2.5u)
RCK CKS CLK 1k

* VE behind the detector load at its silence level
VVE VES 0 {level}
RVE VES VE 180k
CVE VE 0 0.5p

* VBASE behind the averager, 33 Mohm and 3 pF
* The source leads by slope * tau (3 pF and the pair's gate) from the first step, so that
* VBASE itself ramps linearly from t = 0.
VVB VBS 0 pwl(0 {level+start} 10n {level+start+slope*tau} {duration} {level+start+slope*(tau+duration)})
RVB VBS VBASE 33meg
CVB VBASE 0 3p

XBIAS IBIAS PD VBED VBT VDDA 0 javrik_bias
XPRE VE VBASE VBT PD OUTP OUTN VDDA 0 javrik_preamp
XCMP OUTP OUTN CLK PD D VDDA 0 javrik_comparator

* wire loads
* The load on CLK also keeps the 1 kohm gate node from stalling the time step at edges.
CWVBT VBT 0 10f
CWVE VE 0 15f
CWVBASE VBASE 0 10f
CWOUTP OUTP 0 5f
CWOUTN OUTN 0 5f
CWD D 0 5f
CWCLK CLK 0 5f


* latch starts at D = 0
.ic v(d)=0

.control
save v(d) v(ve) v(vbase) v(vdda) v(clk)
tran 100n $&duration
let difference = v(vbase)-v(ve)
let level = v(vdda)
wrdata trip_wave.txt difference v(d) v(clk) level
.endc
