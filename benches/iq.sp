* active analog current after wake-up, no input
.include benches/javrik_bench.inc
.include analog/javrik_afe.sp

VDDA VDDA 0 {vdd}
XREF IBIAS bench_reference
VCLK CLKS 0 pulse(0 {vdd} 0 20n 20n 1.23u 2.5u)
RCLK CLKS CLK 1k
VPD PDS 0 pwl(0 {vdd} 11.35u {vdd} 11.37u 0)
RPD PDS PD 1k
VPG PGS 0 pwl(0 {vdd} 23.75u {vdd} 23.77u 0)
RPG PGS PRE_G 1k
VPA PAS 0 pwl(0 {vdd} 26.25u {vdd} 26.27u 0)
RPA PAS PRE_A 1k
XMATCH 0 RFIN bench_match

XAFE RFIN IBIAS CLK PD PRE_G PRE_A D VDDA 0 javrik_afe

.control
save vdda#branch v(d)
tran 2n 40u
meas tran iavg avg vdda#branch from=30u to=40u
let ivdd = -iavg*1e6
echo "ivdd_ua = $&ivdd"
.endc
.end
