* wake-up time, 200 us of silence after PD falls just before and just after a falling CLK edge
.param code=11829
.csparam vdd_level={vdd}

* The SR latch nodes hold a few fC, below the default chgtol, and the step
* collapsed at a clock edge without truncation control on them.
.option chgtol=1e-15

* supplies and clock
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCLK CLKS 0 pulse(0 {vdd} 0 20n 20n 1.23u 2.5u)
RCLK CLKS CLK 1k

* PD just before the falling edge at 11.25 us, the shorter precharge
XREFB IBIASB bench_reference
VPDB PDBS 0 pwl(0 {vdd} 11.1u {vdd} 11.12u 0)
RPDB PDBS PDB 1k
XMATCHB 0 RFINB bench_match
XAFEB RFINB IBIASB CLK PDB PRE_GB PRE_AB DB VDDA 0 javrik_afe

* PD just after it, the longer precharge
XREFA IBIASA bench_reference
VPDA PDAS 0 pwl(0 {vdd} 11.35u {vdd} 11.37u 0)
RPDA PDAS PDA 1k
XMATCHA 0 RFINA bench_match
XAFEA RFINA IBIASA CLK PDA PRE_GA PRE_AA DA VDDA 0 javrik_afe

XLOGIC CLK PDB DB PRE_GB PRE_AB PDA DA PRE_GA PRE_AA VDDD 0 javrik_logic_pair_cosim code={code}

* silence operating point, awake with PRE_A open
* A static copy of the front end is solved by the initial operating point and
* stays there, so its VBASE - VE is the .op value.
XREFOP IBIASOP bench_reference
XMATCHOP 0 RFINOP bench_match
XOP RFINOP IBIASOP 0 0 0 OUTPOP OUTNOP VDDA 0 javrik_front

.control
save v(xafeb.xfront.vbase) v(xafeb.xfront.ve) v(xafea.xfront.vbase) v(xafea.xfront.ve) v(xop.vbase) v(xop.ve)
+ v(db) v(da) v(clk) v(pdb) v(pda) v(pre_ab) v(pre_aa)
tran 10n 212u
let dv_before = v(xafeb.xfront.vbase) - v(xafeb.xfront.ve)
let dv_after = v(xafea.xfront.vbase) - v(xafea.xfront.ve)
let dv_op = v(xop.vbase) - v(xop.ve)
let level = vdd_level + 0*dv_op
wrdata wakeup.txt dv_before dv_after dv_op v(db) v(da) v(clk) v(pdb) v(pda) v(pre_ab) v(pre_aa) level
.endc
