`timescale 1ns / 1ns

module javrik_logic_pair (
    input  logic        CLK,
    input  logic        PD_A,
    input  logic        PD_B,
    input  logic [13:0] CODE,
    input  logic        D_A,
    input  logic        D_B,
    output logic        PRE_G_A,
    output logic        PRE_A_A,
    output logic        IRQ_A,
    output logic        PRE_G_B,
    output logic        PRE_A_B,
    output logic        IRQ_B
);

  javrik_logic copy_a (.CLK, .PD(PD_A), .CODE, .D(D_A), .PRE_G(PRE_G_A), .PRE_A(PRE_A_A), .IRQ(IRQ_A));
  javrik_logic copy_b (.CLK, .PD(PD_B), .CODE, .D(D_B), .PRE_G(PRE_G_B), .PRE_A(PRE_A_B), .IRQ(IRQ_B));

endmodule
