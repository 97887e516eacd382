* wake-up time, 200 us of silence after PD falls just after a falling CLK edge
.param code=11829
.csparam vdd_level={vdd}
.model javrik_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/javrik_logic.vvp"]
.include benches/javrik_bench.inc
.include benches/javrik_logic_cosim.inc
.include analog/javrik_afe.sp

* supplies and bench inputs
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
XREF IBIAS bench_reference
VCLK CLKS 0 pulse(0 {vdd} 0 20n 20n 1.23u 2.5u)
RCLK CLKS CLK 1k
VPD PDS 0 pwl(0 {vdd} 11.35u {vdd} 11.37u 0)
RPD PDS PD 1k
XMATCH 0 RFIN bench_match

* macro and logic
XAFE RFIN IBIAS CLK PD PRE_G PRE_A D VDDA 0 javrik_afe
XLOGIC CLK PD D PRE_G PRE_A IRQ VDDD 0 javrik_logic_cosim code={code}

* silence operating point, awake with PRE_A open
* A static copy of the front end is solved by the initial operating point and
* stays there, so its VBASE - VE is the .op value.
XREFOP IBIASOP bench_reference
XMATCHOP 0 RFINOP bench_match
XOP RFINOP IBIASOP 0 0 0 OUTPOP OUTNOP VDDA 0 javrik_front

.control
save v(xafe.xfront.vbase) v(xafe.xfront.ve) v(xop.vbase) v(xop.ve) v(d) v(clk) v(pd) v(pre_a)
tran 10n 212u
let dv = v(xafe.xfront.vbase) - v(xafe.xfront.ve)
let dvop = v(xop.vbase) - v(xop.ve)
let level = vdd_level + 0*dv
wrdata wakeup.txt dv dvop v(d) v(clk) v(pd) v(pre_a) level
.endc
.end
