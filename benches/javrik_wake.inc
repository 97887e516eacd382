* whole circuit around the code, shared by the wake decks
.csparam vdd_level={vdd}
.csparam sent_code={sent}

* Trapezoidal integration, because gear damps the tuned match and reads the
* envelope low, the unsafe side for wake_flipped.
* The SR latch nodes hold a few fC, below the default chgtol, and with trtol at
* 7 their steps lost truncation control and stalled at slow_cold. 1e-15 was the
* largest value that ran there, and costs the carrier 24 percent more points.
.option method=trap chgtol=1e-15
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

* keyed carrier through the match
BSRC SOURCE 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))} * v(ENV) * sin(2*3.14159265*915e6*time)
XMATCH SOURCE RFIN bench_match

* macro and logic
XAFE RFIN IBIAS CLK PD PRE_G PRE_A D VDDA 0 javrik_afe
XLOGIC CLK PD D PRE_G PRE_A IRQ VDDD 0 javrik_logic_cosim code={code}

.control
save v(irq) v(pre_a) v(d) v(clk) v(env)
* The bridges make ngspice cut trtol to 1, which halves the time step on the
* carrier. The default of 7 gave late-sample envelopes within 0.2 mV of fixed
* 50 ps steps.
set xtrtol=7

* The last bit's late decision is sampled at 101.25 us and IRQ is registered
* on the next falling edge, at 103.75 us, so the run ends at 105 us.
tran 10n 105u
let half = vdd_level/2
meas tran pre_a_fall when v(pre_a)=$&half fall=1
meas tran irq_peak max v(irq) from=30u to=105u
let pre_a_fall_us = pre_a_fall*1e6
let irq = irq_peak gt vdd_level/2
echo "pre_a_fall_us = $&pre_a_fall_us"
echo "irq = $&irq"

* decisions for the post script, resampled at 10 ns because the carrier's
* points would make the file hundreds of megabytes
set carrier_plot = $curplot
linearize v(d) v(clk) v(pre_a) v(env)
let sent = sent_code + 0*v(d)
let level = vdd_level + 0*v(d)
wrdata wake.txt v(d) v(clk) v(pre_a) v(env) sent level
setplot $carrier_plot
.endc
