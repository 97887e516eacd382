`timescale 1ns / 1ps

module model_burst;

  real power = 0.0;
  real vdda = 0.0;
  real vss = 0.0;
  real power_dbm, burst_on, burst_off, quiet, loaded;
  logic clock = 1'b0;
  logic low = 1'b0;
  logic decision;

  javrik_afe_model model (
      .RFIN(power), .IBIAS(100.0e-9), .CLK(clock), .PD(low), .PRE_G(low), .PRE_A(low),
      .D(decision), .VDDA(vdda), .VSS(vss)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", vdda) || !$value$plusargs("power_dbm=%f", power_dbm) ||
        !$value$plusargs("burst_on_ns=%f", burst_on) || !$value$plusargs("burst_off_ns=%f", burst_off))
      $fatal(1, "model_burst needs +vdd, +power_dbm, +burst_on_ns and +burst_off_ns");

    #(burst_on);
    quiet = model.ve;
    power = 1.0e-3 * 10.0 ** (power_dbm / 10.0);

    #(burst_off - burst_on);
    loaded = model.ve;
    $display("ve_quiet_v %.6e", quiet);
    $display("ve_loaded_v %.6e", loaded);
    $finish;
  end

endmodule
