* javrik_logic in Icarus through d_cosim, outputs buffered by sg13g2_buf_1
* The code parameter is the wake-up code as an integer (CODE[13] is its MSB).
* Only one d_cosim instance can be placed per ngspice run, because libvvp keeps
* its simulation in global state and a second instance crashes ngspice. A deck
* that needs two copies of the logic uses javrik_logic_pair, one module that
* holds both.

* bridges at half the corner's supply
* A single threshold is used. An adc_bridge gives x between in_low and
* in_high, and Verilog takes 1 -> x -> 0 as two falling edges.
.model javrik_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model javrik_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})
.model javrik_and d_and

.subckt javrik_code_straps code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 VSS code=0
Vcode13 code13 VSS {vdd*(floor(code/8192)-2*floor(code/16384))}
Vcode12 code12 VSS {vdd*(floor(code/4096)-2*floor(code/8192))}
Vcode11 code11 VSS {vdd*(floor(code/2048)-2*floor(code/4096))}
Vcode10 code10 VSS {vdd*(floor(code/1024)-2*floor(code/2048))}
Vcode9 code9 VSS {vdd*(floor(code/512)-2*floor(code/1024))}
Vcode8 code8 VSS {vdd*(floor(code/256)-2*floor(code/512))}
Vcode7 code7 VSS {vdd*(floor(code/128)-2*floor(code/256))}
Vcode6 code6 VSS {vdd*(floor(code/64)-2*floor(code/128))}
Vcode5 code5 VSS {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4 code4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3 code3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 code2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
.ends javrik_code_straps

* startup edge on PD
* The first input values reach Icarus before any process waits on them, so
* PD is held low to the logic for the first 10 ns to give the asynchronous
* reset an edge.
.subckt javrik_pd_boot PD pd_d VSS
Vboot boot VSS PWL(0 0 10n {vdd})
Ain [PD boot] [pd_pin boot_d] javrik_adc
Aboot [pd_pin boot_d] pd_d javrik_and
.ends javrik_pd_boot

* The deck itself holds the javrik_logic_vvp model card, because $ROOT is
* replaced in the deck and not in its includes.
.subckt javrik_logic_cosim CLK PD D PRE_G PRE_A IRQ VDDD VSS code=0
XCODE code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 VSS javrik_code_straps code={code}
XBOOT PD pd_d VSS javrik_pd_boot
Ain [CLK D code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [clk_d d_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ javrik_adc
Alogic [clk_d pd_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d d_d]
+ [pre_g_d pre_a_d irq_d] javrik_logic_vvp
Aout [pre_g_d pre_a_d irq_d] [pre_g_in pre_a_in irq_in] javrik_dac
Xpre_g PRE_G pre_g_in VDDD VSS sg13g2_buf_1
Xpre_a PRE_A pre_a_in VDDD VSS sg13g2_buf_1
Xirq IRQ irq_in VDDD VSS sg13g2_buf_1
.ends javrik_logic_cosim

* two copies of the logic on one clock and code, each with its own PD and D
.subckt javrik_logic_pair_cosim CLK PD_A D_A PRE_G_A PRE_A_A PD_B D_B PRE_G_B PRE_A_B VDDD VSS code=0
XCODE code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 VSS javrik_code_straps code={code}
XBOOTA PD_A pd_a_d VSS javrik_pd_boot
XBOOTB PD_B pd_b_d VSS javrik_pd_boot
Ain [CLK D_A D_B code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [clk_d d_a_d d_b_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ javrik_adc
Alogic [clk_d pd_a_d pd_b_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d d_a_d d_b_d]
+ [pre_g_a_d pre_a_a_d irq_a_d pre_g_b_d pre_a_b_d irq_b_d] javrik_logic_vvp
Aout [pre_g_a_d pre_a_a_d pre_g_b_d pre_a_b_d] [pre_g_a_in pre_a_a_in pre_g_b_in pre_a_b_in] javrik_dac
Xpre_g_a PRE_G_A pre_g_a_in VDDD VSS sg13g2_buf_1
Xpre_a_a PRE_A_A pre_a_a_in VDDD VSS sg13g2_buf_1
Xpre_g_b PRE_G_B pre_g_b_in VDDD VSS sg13g2_buf_1
Xpre_a_b PRE_A_B pre_a_b_in VDDD VSS sg13g2_buf_1
.ends javrik_logic_pair_cosim
