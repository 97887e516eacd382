* model: comparator delay from the rising CLK edge to D, alternating decisions at +-10 mV
* The latch nodes hold a few fC, far below the default chgtol, so their time steps had no
* truncation control and the SR latch could flip between two time points.
.option chgtol=1e-17

* inputs behind the preamp's OUTP source, 0.45 V below VDDA as in comparator_decide
.param cm={vdd-0.45} half=5m

VDDA VDDA 0 {vdd}
VPD PDS 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
RPD PDS PD 1k
VCK CKS 0 pulse(0 {vdd} 3.75u 20n 20n 1.23u 2.5u)
RCK CKS CLK 1k

* decisions in order 1 0 1 0 1 0, each level set 1 us ahead of its rising edge
VSIGN SIGN 0 pwl(0 1 5.25u 1 5.27u -1 7.75u -1 7.77u 1 10.25u 1 10.27u -1 12.75u -1 12.77u 1
+ 15.25u 1 15.27u -1)
BINP INPS 0 V = {cm} + {half}*v(SIGN)
BINN INNS 0 V = {cm} - {half}*v(SIGN)
RINP INPS INP 3.9meg
CINP INP 0 20f
RINN INNS INN 3.9meg
CINN INN 0 20f

XCMP INP INN CLK PD D VDDA 0 javrik_comparator

* wire loads, and the logic's flop on D
CWCLK CLK 0 5f
CWPD PD 0 5f
CWD D 0 10f

.control
save v(clk) v(d)
set wr_singlescale
tran 0.1n 19.5u
wrdata model_delay.txt v(clk) v(d)
.endc
