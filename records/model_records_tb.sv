`timescale 1ns / 1ps

module model_records_tb;

  localparam logic [13:0] WAKE_CODE = 14'b10111000110101;
  localparam real HALF_PERIOD = 1250.0;
  localparam real PERIOD = 2500.0;
  localparam real BIT_TIME = 5000.0;
  localparam int BITS = 14;
  localparam real POWER_DOWN = 2500.0;
  localparam real READ_AFTER_RISE = 200.0;

  // PD falls 0.11 us after a falling edge and the code starts 20.84 us later,
  // 0.3 us ahead of a rising edge, as in the wake benches
  localparam real RELEASE_AFTER_FALL = 110.0;
  localparam real CODE_DELAY = 20840.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [13:0] pins = WAKE_CODE;
  logic [13:0] sent = WAKE_CODE;
  real rfin = 0.0;
  real ibias = 100.0e-9;
  real vdda = 1.2;
  real vss = 0.0;
  wire d, pre_g, pre_a, irq;

  javrik_afe_model afe (
      .RFIN(rfin), .IBIAS(ibias), .CLK(clk), .PD(pd), .PRE_G(pre_g), .PRE_A(pre_a),
      .D(d), .VDDA(vdda), .VSS(vss));

  javrik_logic dut (
      .CLK(clk), .PD(pd), .CODE(pins), .D(d), .PRE_G(pre_g), .PRE_A(pre_a), .IRQ(irq));

  // 400 kHz, rising edges at 1.25 us + 2.5 us k
  always #(HALF_PERIOD) clk = ~clk;

  int trials = 0;
  int trial = 0;
  real power_dbm = -30.0;
  real shift = 0.0;
  real code_start = -1.0e12;
  int irq_count = 0;
  int margin_changes = 0;
  int decisions [2];
  int errors [2];
  real offsets [2];
  real margins [2][BITS];

  // Each decision is read 0.2 us after its rising edge and filed by the bit
  // that holds the edge and by its half of that bit. The noise-free margin is
  // taken at the edge, where the model takes its decision.
  always @(posedge clk) begin
    real into_code, into_bit, margin;
    int bit_index, half;
    margin = afe.vbase - afe.ve - afe.vth - afe.offset;
    into_code = $realtime - code_start;
    #(READ_AFTER_RISE);
    if (trial >= 0 && into_code >= 0.0 && into_code < BITS * BIT_TIME) begin
      bit_index = BITS - 1 - int'($floor(into_code / BIT_TIME));
      into_bit = into_code - (BITS - 1 - bit_index) * BIT_TIME;
      half = into_bit < PERIOD ? 0 : 1;
      decisions[half]++;
      if (d !== sent[bit_index]) errors[half]++;

      // the analog state never depends on the noise, so every trial repeats the first one's margins
      if (trial == 0) begin
        margins[half][bit_index] = margin;
        offsets[half] = into_bit;
      end else if (margin - margins[half][bit_index] > 1.0e-9 ||
                   margins[half][bit_index] - margin > 1.0e-9) begin
        margin_changes++;
      end
    end
  end

  function automatic real watts(input real dbm);
    return 1.0e-3 * 10.0 ** (dbm / 10.0);
  endfunction

  function automatic real next_fall(input real at);
    return PERIOD * $ceil(at / PERIOD);
  endfunction

  task automatic wait_until(input real at);
    if (at < $realtime) $fatal(1, "schedule runs backwards at %0.3f us", $realtime / 1000.0);
    #(at - $realtime);
  endtask

  task automatic run_trial();
    real release_at;
    pd = 1'b1;
    rfin = 0.0;
    #(POWER_DOWN);
    release_at = next_fall($realtime) + RELEASE_AFTER_FALL;
    wait_until(release_at);
    pd = 1'b0;

    code_start = release_at + CODE_DELAY + shift;
    wait_until(code_start);
    for (int i = BITS - 1; i >= 0; i--) begin
      rfin = sent[i] ? watts(power_dbm) : 0.0;
      #(BIT_TIME);
    end
    rfin = 0.0;

    // IRQ is registered within 3.75 us after the last decision of the code
    #(BIT_TIME);
    if (irq !== 1'b0 && irq !== 1'b1) $fatal(1, "IRQ is %b at the end of trial %0d", irq, trial);
    if (trial >= 0 && irq === 1'b1) irq_count++;
  endtask

  initial begin
    int seed_value, value;
    real offset_mv;
    if (!$value$plusargs("trials=%d", trials) || !$value$plusargs("seed=%d", seed_value) ||
        !$value$plusargs("vdd=%f", vdda))
      $fatal(1, "the records bench needs +trials, +seed and +vdd");
    void'($value$plusargs("power_dbm=%f", power_dbm));
    void'($value$plusargs("shift_ns=%f", shift));
    if ($value$plusargs("sent=%d", value)) sent = value[13:0];
    if ($value$plusargs("code=%d", value)) pins = value[13:0];
    if (trials < 1) $fatal(1, "trials must be 1 or more");
    if (shift < 0.0 || shift > PERIOD) $fatal(1, "shift %0.1f ns lies outside one clock period", shift);

    // the model seeds its generator and reads its offset at time zero, so the bench replaces both before the first edge
    #(1.0);
    afe.seed = seed_value;
    if ($value$plusargs("offset_mv=%f", offset_mv)) afe.offset = offset_mv * 1.0e-3;

    // The first trial starts from the model's reset state and is not counted. Every
    // later one starts from the end of a trial, so all counted trials are alike.
    for (trial = -1; trial < trials; trial++) run_trial();

    $display("trials = %0d", trials);
    $display("irq = %0d", irq_count);
    $display("margin_changes = %0d", margin_changes);
    $display("sigma_v = %.6e", afe.sigma);
    $display("vth_v = %.6e", afe.vth);
    for (int half = 0; half < 2; half++) begin
      $display("decisions_%0d = %0d", half, decisions[half]);
      $display("errors_%0d = %0d", half, errors[half]);
      $display("offset_%0d_ns = %0.1f", half, offsets[half]);
      for (int i = BITS - 1; i >= 0; i--)
        $display("margin %0d %0d %b %.6e", half, i, sent[i], margins[half][i]);
    end
    $finish;
  end

endmodule
