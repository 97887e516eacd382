`timescale 1ns / 1ps

module javrik_logic_reset_tb;

  localparam logic [13:0] WAKE_CODE = 14'b10111000110101;
  localparam real HALF_PERIOD = 1250.0;
  localparam real PERIOD = 2500.0;
  localparam real BIT_TIME = 5000.0;

  // every input unknown until power-up
  logic clk;
  logic pd;
  logic [13:0] pins;
  logic latch_on = 1'b0;
  logic clock_run = 1'b0;
  real rfin = 0.0;
  real ibias = 100.0e-9;
  real vdda = 1.2;
  real vss = 0.0;

  wire d_latch, pre_g, pre_a, irq;
  wire d = latch_on ? d_latch : 1'bx;

  javrik_afe_model #(.PARAMS("model/javrik_afe_model_tt.txt"), .SEED(41)) afe (
      .RFIN(rfin), .IBIAS(ibias), .CLK(clk), .PD(pd), .PRE_G(pre_g), .PRE_A(pre_a),
      .D(d_latch), .VDDA(vdda), .VSS(vss));

  javrik_logic dut (
      .CLK(clk), .PD(pd), .CODE(pins), .D(d), .PRE_G(pre_g), .PRE_A(pre_a), .IRQ(irq));

  // clock from the first falling edge at 5 us, or floating while stopped
  always begin
    #(HALF_PERIOD);
    if (!clock_run) clk = 1'bz;
    else clk = ($realtime / PERIOD) == $floor($realtime / PERIOD) ? 1'b0 : 1'b1;
  end

  // outputs sampled every 50 ns and on every change once PD has risen
  logic armed = 1'b0;
  int samples = 0;
  int unknowns = 0;

  // $isunknown of a concatenation reads 1 for known bits in Icarus 13, so the
  // outputs are copied into one vector first
  task automatic sample();
    logic [2:0] outputs;
    outputs = {pre_g, pre_a, irq};
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output at %0.3f us: PRE_G %b PRE_A %b IRQ %b", $realtime / 1000.0,
                 pre_g, pre_a, irq);
    end
  endtask

  always @(pre_g or pre_a or irq) if (armed) sample();
  always #(50.0) if (armed) sample();

  function automatic real next_fall(input real at);
    return PERIOD * $ceil(at / PERIOD);
  endfunction

  task automatic wait_until(input real at);
    if (at < $realtime) $fatal(1, "bench schedule runs backwards at %0.3f us", $realtime / 1000.0);
    #(at - $realtime);
  endtask

  // CODE[13] first, bit edges 0.3 us ahead of a rising edge
  task automatic send(input logic [13:0] word);
    wait_until(next_fall($realtime) + 5.0 * PERIOD + HALF_PERIOD - 300.0);
    for (int i = 13; i >= 0; i--) begin
      rfin = word[i] ? 1.0e-6 : 0.0;
      #(BIT_TIME);
    end
    rfin = 0.0;
    #(BIT_TIME);
  endtask

  initial begin
    #(50.0e6);
    $fatal(1, "reset test still running after 50 ms of simulated time");
  end

  initial begin
    logic woken;

    // power-up, PD from unknown to high with the clock floating
    #(200.0);
    pins = WAKE_CODE;
    pd = 1'b1;
    latch_on = 1'b1;
    #(1.0);
    armed = 1'b1;
    #(4000.0);
    clock_run = 1'b1;

    // wake on the code, then float the pins while listening
    wait_until(next_fall($realtime + 10000.0) + 100.0);
    pd = 1'b0;
    wait_until(next_fall($realtime) + 7.0 * PERIOD + 100.0);
    pins = 'x;
    send(WAKE_CODE);
    woken = irq;

    // PD with IRQ set, clock floating in power-down
    pins = WAKE_CODE;
    wait_until(next_fall($realtime) + 600.0);
    pd = 1'b1;
    #(100.0);
    clock_run = 1'b0;
    #(20000.0);
    clock_run = 1'b1;
    wait_until(next_fall($realtime + 2000.0) + 100.0);
    pd = 1'b0;
    wait_until(next_fall($realtime) + 10.0 * PERIOD);

    // PD pulses of 10 ns and 1 us while listening
    wait_until(next_fall($realtime) + 600.0);
    pd = 1'b1;
    #(10.0);
    pd = 1'b0;
    wait_until(next_fall($realtime) + 8.0 * PERIOD + HALF_PERIOD + 100.0);
    pd = 1'b1;
    #(1000.0);
    pd = 1'b0;
    send(WAKE_CODE);
    woken = woken & irq;
    #(20000.0);

    if (samples < 1000) $fatal(1, "only %0d output samples were taken", samples);
    if (woken !== 1'b1) $display("the code did not wake the logic in the reset test");
    $display("output samples after PD: %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
