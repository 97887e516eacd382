* javrik_logic in Icarus through d_cosim, outputs buffered by sg13g2_buf_1
* The code parameter is the wake-up code as an integer (CODE[13] is its MSB).
* Only one instance can be placed per ngspice run, because libvvp keeps its
* simulation in global state and a second instance crashes ngspice.
.subckt javrik_logic_cosim CLK PD D PRE_G PRE_A IRQ VDDD VSS code=0

* code straps
Vcode13 code13 VSS {1.2*(floor(code/8192)-2*floor(code/16384))}
Vcode12 code12 VSS {1.2*(floor(code/4096)-2*floor(code/8192))}
Vcode11 code11 VSS {1.2*(floor(code/2048)-2*floor(code/4096))}
Vcode10 code10 VSS {1.2*(floor(code/1024)-2*floor(code/2048))}
Vcode9 code9 VSS {1.2*(floor(code/512)-2*floor(code/1024))}
Vcode8 code8 VSS {1.2*(floor(code/256)-2*floor(code/512))}
Vcode7 code7 VSS {1.2*(floor(code/128)-2*floor(code/256))}
Vcode6 code6 VSS {1.2*(floor(code/64)-2*floor(code/128))}
Vcode5 code5 VSS {1.2*(floor(code/32)-2*floor(code/64))}
Vcode4 code4 VSS {1.2*(floor(code/16)-2*floor(code/32))}
Vcode3 code3 VSS {1.2*(floor(code/8)-2*floor(code/16))}
Vcode2 code2 VSS {1.2*(floor(code/4)-2*floor(code/8))}
Vcode1 code1 VSS {1.2*(floor(code/2)-2*floor(code/4))}
Vcode0 code0 VSS {1.2*(floor(code/1)-2*floor(code/2))}

* input bridges
* A single threshold at half supply is used. An adc_bridge gives x between
* in_low and in_high, and Verilog takes 1 -> x -> 0 as two falling edges.
.model javrik_adc adc_bridge(in_low=0.6 in_high=0.6)
Ain [CLK PD boot D code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [clk_d pd_pin boot_d d_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ javrik_adc

* startup edge on PD
* The first input values reach Icarus before any process waits on them, so
* PD is held low for the first few ns to give the asynchronous reset an edge.
Vboot boot VSS PWL(0 0 10n 1.2)
.model javrik_and d_and
Aboot [pd_pin boot_d] pd_d javrik_and

* logic
* The deck itself holds the javrik_logic_vvp model card, because $ROOT is
* replaced in the deck and not in its includes.
Alogic [clk_d pd_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d d_d]
+ [pre_g_d pre_a_d irq_d] javrik_logic_vvp

* output bridges and buffers
.model javrik_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6)
Aout [pre_g_d pre_a_d irq_d] [pre_g_in pre_a_in irq_in] javrik_dac
Xpre_g PRE_G pre_g_in VDDD VSS sg13g2_buf_1
Xpre_a PRE_A pre_a_in VDDD VSS sg13g2_buf_1
Xirq IRQ irq_in VDDD VSS sg13g2_buf_1

.ends javrik_logic_cosim
