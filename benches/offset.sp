* trip point of the preamp and comparator, slow ramp of VBASE - VE
* VE sits near its silence level, VDDA less the detector load's drop
.param level={vdd-0.27}
.include benches/javrik_bench.inc
.include benches/trip.cir
.end
