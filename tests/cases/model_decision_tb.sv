`timescale 1ns / 1ps

module model_decision_tb;

  real power = 0.0;
  real ibias = 100.0e-9;
  real power_dbm;
  logic clock = 1'b0;
  logic low = 1'b0;
  logic decision;

  javrik_afe_model model (
      .RFIN(power), .IBIAS(ibias), .CLK(clock), .PD(low), .PRE_G(low), .PRE_A(low),
      .D(decision), .VDDA(1.2), .VSS(0.0)
  );

  // D just before, at and after each rising edge, with the carrier applied after settling
  initial begin
    if (!$value$plusargs("power_dbm=%f", power_dbm) || !$value$plusargs("ibias=%f", ibias))
      $fatal(1, "model_decision_tb needs +power_dbm and +ibias");
    #(5000.0);
    power = 1.0e-3 * 10.0 ** (power_dbm / 10.0);
    #(3000.0);
    repeat (3) begin
      clock = 1'b1;
      #(0.001);
      $display("at_edge %b", decision);
      #(model.delay * 1.0e9 - 0.002);
      $display("before_delay %b", decision);
      #(0.002);
      $display("after_delay %b", decision);
      #(1250.0);
      clock = 1'b0;
      #(1250.0);
    end
    $finish;
  end

endmodule
