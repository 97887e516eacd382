* wake-up time, a -36 dBm one from PRE_A's fall at both phases of PD against CLK
.param code=11829 pdbm=-36
.csparam vdd_level={vdd}

* carrier through the match, as in the wake decks
.option method=trap chgtol=1e-15

* supplies and clock
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCLK CLKS 0 pulse(0 {vdd} 0 20n 20n 1.23u 2.5u)
RCLK CLKS CLK 1k

* PD just before the falling edge at 11.25 us, PRE_A falls at 23.75 us
XREFB IBIASB bench_reference
VPDB PDBS 0 pwl(0 {vdd} 11.1u {vdd} 11.12u 0)
RPDB PDBS PDB 1k
VENVB ENVB 0 pwl(0 0 23.75u 0 23.8u 1 28.75u 1 28.8u 0)
BSRCB SOURCEB 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))} * v(ENVB) * sin(2*3.14159265*915e6*time)
XMATCHB SOURCEB RFINB bench_match
XAFEB RFINB IBIASB CLK PDB PRE_GB PRE_AB DB VDDA 0 javrik_afe

* PD just after it, PRE_A falls at 26.25 us
XREFA IBIASA bench_reference
VPDA PDAS 0 pwl(0 {vdd} 11.35u {vdd} 11.37u 0)
RPDA PDAS PDA 1k
VENVA ENVA 0 pwl(0 0 26.25u 0 26.3u 1 31.25u 1 31.3u 0)
BSRCA SOURCEA 0 V = {2*sqrt(100*pwr(10,(pdbm-30)/10))} * v(ENVA) * sin(2*3.14159265*915e6*time)
XMATCHA SOURCEA RFINA bench_match
XAFEA RFINA IBIASA CLK PDA PRE_GA PRE_AA DA VDDA 0 javrik_afe

XLOGIC CLK PDB DB PRE_GB PRE_AB PDA DA PRE_GA PRE_AA VDDD 0 javrik_logic_pair_cosim code={code}

.control
save v(db) v(da) v(clk) v(pdb) v(pda) v(pre_ab) v(pre_aa) v(envb) v(enva)
* The bridges make ngspice cut trtol to 1, which the wake decks undo.
set xtrtol=7

* The later copy's zero is decided at 35 us, half a bit after its one ends, and read at 36.25 us.
tran 10n 37u
let level = vdd_level + 0*v(clk)
wrdata wakeup_one.txt v(db) v(da) v(clk) v(pdb) v(pda) v(pre_ab) v(pre_aa) v(envb) v(enva) level
.endc
