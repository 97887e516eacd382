* analog power-down current, from VDDA and into IBIAS
.include benches/javrik_bench.inc
.include analog/javrik_afe.sp

VDDA VDDA 0 {vdd}
XREF IREF bench_reference
VIB IREF IBIAS 0
VCLK CLKS 0 pulse(0 {vdd} 0 20n 20n 1.23u 2.5u)
RCLK CLKS CLK 1k
VPD PDS 0 {vdd}
RPD PDS PD 1k
VPG PGS 0 {vdd}
RPG PGS PRE_G 1k
VPA PAS 0 {vdd}
RPA PAS PRE_A 1k
XMATCH 0 RFIN bench_match

XAFE RFIN IBIAS CLK PD PRE_G PRE_A D VDDA 0 javrik_afe

.control
save vdda#branch vib#branch v(d) v(ibias)
tran 2n 20u
meas tran isupply avg vdda#branch from=10u to=20u
meas tran ireference avg vib#branch from=10u to=20u
meas tran vibias avg v(ibias) from=10u to=20u
let ivdda = -isupply*1e9
let iibias = ireference*1e9
let ivdd = ivdda + iibias
echo "ivdda_na = $&ivdda"
echo "iibias_na = $&iibias"
echo "vibias_v = $&vibias"
echo "ivdd_na = $&ivdd"
.endc
.end
