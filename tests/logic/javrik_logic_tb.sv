`timescale 1ns / 1ps

module javrik_logic_tb;

  localparam logic [13:0] WAKE_CODE = 14'b10111000110101;
  localparam logic [13:0] FLIPPED_CODE = WAKE_CODE ^ 14'd8;
  localparam logic [13:0] ALL_ONES = '1;
  localparam real HALF_PERIOD = 1250.0;
  localparam real PERIOD = 2500.0;
  localparam real BIT_TIME = 5000.0;
  localparam real BIT_LEAD = 300.0;
  localparam real CODE_DELAY = 20000.0;
  localparam real STRONG_DBM = -30.0;

  // The logic's clock lags the comparator's by its clock tree, well inside the comparator
  // delay, so a flop that samples D on the rising edge reads the model's unknown value.
  localparam real CLOCK_TREE = 1.0;

  // about the BER 1e-3 point of the fitted tt model
  localparam real NEAR_DBM = -47.5;

  logic clock_free = 1'b0;
  logic clock_on = 1'b1;
  logic pd = 1'b0;
  logic slow = 1'b0;
  logic [13:0] pins = WAKE_CODE;
  real rfin = 0.0;
  real ibias = 100.0e-9;
  real vdda = 1.2;
  real vss = 0.0;

  wire clk = clock_free & clock_on;
  wire logic_clk;
  assign #(CLOCK_TREE) logic_clk = clk;
  wire d_typical, d_slow, pre_g, pre_a, irq;
  wire d = slow ? d_slow : d_typical;

  javrik_afe_model #(.PARAMS("model/javrik_afe_model_tt.txt"), .SEED(17)) afe (
      .RFIN(rfin), .IBIAS(ibias), .CLK(clk), .PD(pd), .PRE_G(pre_g), .PRE_A(pre_a),
      .D(d_typical), .VDDA(vdda), .VSS(vss));

  // Slower envelope (tau_E 0.5 us, set at 0.5 ns) so that the early sample of a
  // zero after a one reads one and only the late phase carries the code.
  javrik_afe_model #(.PARAMS("model/javrik_afe_model_tt.txt"), .SEED(29)) slow_afe (
      .RFIN(rfin), .IBIAS(ibias), .CLK(clk), .PD(pd), .PRE_G(pre_g), .PRE_A(pre_a),
      .D(d_slow), .VDDA(vdda), .VSS(vss));

  javrik_logic dut (
      .CLK(logic_clk), .PD(pd), .CODE(pins), .D(d), .PRE_G(pre_g), .PRE_A(pre_a), .IRQ(irq));

  // 400 kHz, rising edges at 1.25 us + 2.5 us k
  always #(HALF_PERIOD) clock_free = ~clock_free;

  // monitors
  int checks = 0;
  int failures = 0;
  real pd_fall = 0.0;
  int falls_since_release = 0;
  int pre_g_edge = -1;
  int pre_a_edge = -1;
  int irq_drops = 0;
  int releases = 0;
  int warmup_errors = 0;
  int falls_in_power_down = 0;
  int stopped_falls = 0;
  int early_errors = 0;
  int late_errors = 0;
  real one_margin = 0.0;
  real decision_margin;
  logic irq_before_last;

  always @(negedge clk) if (!pd) falls_since_release++;
  always @(negedge pre_g) if (!pd) pre_g_edge = falls_since_release;
  always @(negedge pre_a)
    if (!pd) begin
      pre_a_edge = falls_since_release;
      releases++;
      if (pre_g_edge != 5 || pre_a_edge != 6) warmup_errors++;
    end
  always @(negedge irq) if (!pd) irq_drops++;
  always @(negedge clk) if (pd) falls_in_power_down++;

  // noise-free margin of each decision of the typical model
  always @(posedge clk) decision_margin = afe.vbase - afe.ve - afe.vth - afe.offset;

  function automatic real next_fall(input real at);
    return PERIOD * $ceil(at / PERIOD);
  endfunction

  function automatic real next_rise(input real at);
    return HALF_PERIOD + PERIOD * $ceil((at - HALF_PERIOD) / PERIOD);
  endfunction

  function automatic real watts(input real dbm);
    return 1.0e-3 * 10.0 ** (dbm / 10.0);
  endfunction

  function automatic string phase_name(input bit odd);
    if (odd) return "odd";
    return "even";
  endfunction

  task automatic wait_until(input real at);
    if (at < $realtime) $fatal(1, "bench schedule runs backwards at %0.3f us", $realtime / 1000.0);
    #(at - $realtime);
  endtask

  task automatic check(input string name, input string expects, input bit passed,
                       input string seen);
    checks++;
    if (passed) begin
      $display("pass %s: %s", name, expects);
    end else begin
      failures++;
      $display("MISS %s: %s, but %s", name, expects, seen);
    end
  endtask

  // power-down and release
  task automatic release_pd();
    pd = 1'b0;
    pd_fall = $realtime;
    falls_since_release = 0;
    pre_g_edge = -1;
    pre_a_edge = -1;
  endtask

  task automatic power_down(input logic [13:0] value);
    wait_until(next_fall($realtime) + 600.0);
    rfin = 0.0;
    pins = value;
    pd = 1'b1;
    #(10000.0);
  endtask

  task automatic power_up(input bit before_edge);
    real edge_at;
    edge_at = next_fall($realtime + 400.0);
    wait_until(before_edge ? edge_at - 300.0 : edge_at + 100.0);
    release_pd();
  endtask

  // PRE_A falls on the sixth falling edge after PD falls, and samples count
  // from the rising edge after it, so odd puts the code one clock later.
  task automatic wait_for_bits(input bit odd);
    real first;
    first = next_fall(pd_fall) + 5.0 * PERIOD + HALF_PERIOD;
    while (first - BIT_LEAD < pd_fall + CODE_DELAY) first += 2.0 * PERIOD;
    if (odd) first += PERIOD;
    wait_until(first - BIT_LEAD);
  endtask

  // bits, CODE[13] first, each decision read 0.2 us after its rising edge
  task automatic send(input logic [13:0] word, input real dbm);
    for (int i = 13; i >= 0; i--) begin
      rfin = word[i] ? watts(dbm) : 0.0;
      if (i == 0) irq_before_last = irq;
      #(BIT_LEAD + 200.0);
      if (d !== word[i]) early_errors++;
      #(PERIOD);
      if (d !== word[i]) late_errors++;
      if (word[i] && decision_margin < one_margin) one_margin = decision_margin;
      #(BIT_TIME - BIT_LEAD - 200.0 - PERIOD);
    end
    rfin = 0.0;
  endtask

  // IRQ is registered 1.55 us after the last bit, so it is read one bit later
  task automatic expect_irq(input string name, input string expects, input bit wanted);
    #(BIT_TIME);
    if (wanted)
      check(name, expects, irq_before_last === 1'b0 && irq === 1'b1,
            $sformatf("IRQ was %b before the last bit and %b after it", irq_before_last, irq));
    else
      check(name, expects, irq === 1'b0, $sformatf("IRQ was %b after the bits", irq));
  endtask

  task automatic code_case(input string name, input string expects, input logic [13:0] value,
                           input logic [13:0] word, input bit odd, input real dbm,
                           input bit wanted);
    power_down(value);
    power_up(1'b0);
    wait_for_bits(odd);
    send(word, dbm);
    expect_irq(name, expects, wanted);
  endtask

  task automatic silence_case(input string name, input string expects, input logic [13:0] value);
    power_down(value);
    power_up(1'b0);
    #(300000.0);
    check(name, expects, irq === 1'b0, $sformatf("IRQ was %b after 300 us of silence", irq));
  endtask

  // a short PD pulse after a wake on one code, with the pins moved to another
  task automatic pulse_case(input string name, input real rise_at, input real width,
                            input logic [13:0] value);
    logic irq_set;
    pins = value;
    wait_until(rise_at);
    irq_set = irq;
    pd = 1'b1;
    #(width);
    release_pd();
    #(1.0);
    check({name, "_clears_irq"}, "IRQ set by the old code is cleared by the pulse",
          irq_set === 1'b1 && irq === 1'b0,
          $sformatf("IRQ was %b before the pulse and %b after it", irq_set, irq));
    wait_for_bits(1'b0);
    send(value, STRONG_DBM);
    expect_irq({name, "_loads_code"}, "IRQ on the code set on the pins before the pulse", 1'b1);
  endtask

  // the pins move from the code to the flipped code a number of periods after PD's first falling edge
  task automatic code_change_case(input string name, input string expects, input real periods,
                                  input logic [13:0] word, input bit wanted);
    power_down(WAKE_CODE);
    power_up(1'b0);
    wait_until(next_fall(pd_fall) + periods * PERIOD + 100.0);
    pins = FLIPPED_CODE;
    wait_for_bits(1'b0);
    send(word, STRONG_DBM);
    expect_irq(name, expects, wanted);
  endtask

  task automatic clock_stopped_case(input logic [13:0] value);
    int falls_before;
    pins = value;
    wait_until(next_fall($realtime) + 600.0);
    falls_before = falls_in_power_down;
    rfin = 0.0;
    pd = 1'b1;
    #(100.0);
    clock_on = 1'b0;
    #(20000.0);
    wait_until(next_fall($realtime) + 200.0);
    clock_on = 1'b1;
    #(300.0);
    release_pd();
    stopped_falls += falls_in_power_down - falls_before;
  endtask

  initial begin
    #(50.0e6);
    $fatal(1, "logic bench still running after 50 ms of simulated time");
  end

  initial begin
    logic irq_before_pd;

    #(0.5);
    slow_afe.tau_e = 0.5e-6;
    #(0.5);
    pd = 1'b1;
    #(10.0);
    check("power_down_outputs", "PRE_G and PRE_A high and IRQ low in power-down",
          pre_g === 1'b1 && pre_a === 1'b1 && irq === 1'b0,
          $sformatf("PRE_G, PRE_A and IRQ were %b %b %b", pre_g, pre_a, irq));

    // code at both sample phases
    code_case("code_even", "IRQ on the code", WAKE_CODE, WAKE_CODE, 1'b0, STRONG_DBM, 1'b1);
    code_case("code_odd", "IRQ on the code", WAKE_CODE, WAKE_CODE, 1'b1, STRONG_DBM, 1'b1);

    slow = 1'b1;
    early_errors = 0;
    late_errors = 0;
    code_case("code_even_late_phase_only", "IRQ on the code", WAKE_CODE, WAKE_CODE, 1'b0,
              STRONG_DBM, 1'b1);
    code_case("code_odd_late_phase_only", "IRQ on the code", WAKE_CODE, WAKE_CODE, 1'b1,
              STRONG_DBM, 1'b1);
    check("slow_envelope_early_phase", "the slower envelope misreads early decisions only",
          early_errors > 0 && late_errors == 0,
          $sformatf("%0d early and %0d late decisions differed from the bits", early_errors,
                    late_errors));
    slow = 1'b0;

    // every single-bit flip
    for (int bit_index = 13; bit_index >= 0; bit_index--)
      for (int odd = 0; odd < 2; odd++)
        code_case($sformatf("flip_bit_%0d_%s", bit_index, phase_name(odd[0])),
                  "no IRQ on the code with one bit inverted", WAKE_CODE,
                  WAKE_CODE ^ (14'd1 << bit_index), odd[0], STRONG_DBM, 1'b0);

    // silence, zero and all-ones codes
    silence_case("silence", "no IRQ without input", WAKE_CODE);
    silence_case("zero_code_silence", "a zero code never wakes", '0);
    code_case("zero_code_sent_code", "a zero code never wakes", '0, WAKE_CODE, 1'b0, STRONG_DBM,
              1'b0);
    code_case("zero_code_carrier_70us", "a zero code never wakes", '0, ALL_ONES, 1'b0,
              STRONG_DBM, 1'b0);
    code_case("all_ones_carrier_70us", "an all-ones code wakes on a carrier held for 70 us",
              ALL_ONES, ALL_ONES, 1'b0, STRONG_DBM, 1'b1);
    code_case("all_ones_sent_code", "no IRQ on bits other than the code on the pins", ALL_ONES,
              WAKE_CODE, 1'b0, STRONG_DBM, 1'b0);

    // CODE changed while listening, from just after the seventh falling edge
    code_change_case("code_changed_sent_old", "IRQ on the code loaded before the change", 6.0, WAKE_CODE,
                     1'b1);
    code_change_case("code_changed_sent_new", "no IRQ on the code set after the seventh edge", 6.0,
                     FLIPPED_CODE, 1'b0);

    // CODE changed between the fifth falling edge (PRE_G falls) and the sixth (PRE_A falls)
    code_change_case("code_changed_before_sixth_edge", "IRQ on the code set before PRE_A falls", 4.0,
                     FLIPPED_CODE, 1'b1);

    // pins pass through the pattern that the register holds
    power_down(WAKE_CODE);
    power_up(1'b0);
    wait_for_bits(1'b0);
    send(FLIPPED_CODE, STRONG_DBM);
    pins = FLIPPED_CODE;
    #(10000.0);
    pins = WAKE_CODE;
    check("pins_pass_register_pattern", "no IRQ while the pins pass the received pattern",
          irq === 1'b0, $sformatf("IRQ was %b", irq));

    // CODE loaded with CLK stopped in power-down
    code_case("clock_stopped_setup", "IRQ on the code", WAKE_CODE, WAKE_CODE, 1'b0, STRONG_DBM,
              1'b1);
    clock_stopped_case(FLIPPED_CODE);
    wait_for_bits(1'b0);
    send(FLIPPED_CODE, STRONG_DBM);
    expect_irq("clock_stopped_new_code", "IRQ on the code set before PD rose", 1'b1);
    clock_stopped_case(WAKE_CODE);
    wait_for_bits(1'b0);
    send(FLIPPED_CODE, STRONG_DBM);
    expect_irq("clock_stopped_old_code", "no IRQ on the code replaced in power-down", 1'b0);
    send(WAKE_CODE, STRONG_DBM);
    expect_irq("clock_stopped_code_after_old", "IRQ on the code set before PD rose", 1'b1);
    check("clock_stopped_no_edge", "no falling CLK edge while PD was high in those cases",
          stopped_falls == 0, $sformatf("%0d falling edges came with PD high", stopped_falls));

    // PD pulses shorter than a clock period
    pulse_case("pulse_1us_clock_high", next_rise($realtime) + 100.0, 1000.0, FLIPPED_CODE);
    pulse_case("pulse_2us_over_falling_edge", next_fall($realtime + 1000.0) - 1000.0, 2000.0,
               WAKE_CODE);
    pulse_case("pulse_10ns_clock_low", next_fall($realtime) + 600.0, 10.0, FLIPPED_CODE);

    // PD pulse while the register still holds the code, one clock after IRQ
    power_down(WAKE_CODE);
    power_up(1'b0);
    wait_for_bits(1'b0);
    send(WAKE_CODE, STRONG_DBM);
    wait_until(next_rise($realtime + 2000.0) + 100.0);
    irq_before_pd = irq;
    pd = 1'b1;
    #(1000.0);
    release_pd();
    #(100000.0);
    check("pulse_after_code", "no IRQ after PD until the code is sent again",
          irq_before_pd === 1'b1 && irq === 1'b0,
          $sformatf("IRQ was %b before the pulse and %b 100 us after", irq_before_pd, irq));

    // PD released at both clock phases
    for (int before_edge = 0; before_edge < 2; before_edge++) begin
      string name;
      name = before_edge ? "release_before_falling_edge" : "release_after_falling_edge";
      power_down(WAKE_CODE);
      power_up(before_edge[0]);
      wait_for_bits(1'b0);
      check({name, "_warmup"}, "PRE_G falls on the fifth and PRE_A on the sixth falling edge",
            pre_g_edge == 5 && pre_a_edge == 6,
            $sformatf("PRE_G fell on edge %0d and PRE_A on edge %0d", pre_g_edge, pre_a_edge));
      send(WAKE_CODE, STRONG_DBM);
      expect_irq({name, "_code"}, "IRQ on the code", 1'b1);
    end

    // IRQ held until PD
    code_case("irq_held_setup", "IRQ on the code", WAKE_CODE, WAKE_CODE, 1'b0, STRONG_DBM, 1'b1);
    send(FLIPPED_CODE, STRONG_DBM);
    #(100000.0);
    send(ALL_ONES, STRONG_DBM);
    #(BIT_TIME);
    check("irq_held_through_traffic", "IRQ held through other bits, silence and a carrier",
          irq === 1'b1 && irq_drops == 0, $sformatf("IRQ was %b", irq));
    wait_until(next_rise($realtime) + 300.0);
    irq_before_pd = irq;
    pd = 1'b1;
    #(10.0);
    check("irq_cleared_by_pd", "IRQ cleared by PD before the next clock edge",
          irq_before_pd === 1'b1 && irq === 1'b0,
          $sformatf("IRQ was %b before PD and %b 10 ns after", irq_before_pd, irq));

    // seeded noise near the sensitivity
    early_errors = 0;
    late_errors = 0;
    one_margin = 1.0;
    for (int repeat_index = 0; repeat_index < 3; repeat_index++)
      for (int odd = 0; odd < 2; odd++)
        code_case($sformatf("near_code_%s_%0d", phase_name(odd[0]), repeat_index),
                  "IRQ on the code at the sensitivity", WAKE_CODE, WAKE_CODE, odd[0], NEAR_DBM,
                  1'b1);
    check("near_sensitivity_margin", "the code's late ones lie 2 to 4 sigma above V_TH",
          one_margin > 2.0 * afe.sigma && one_margin < 4.0 * afe.sigma,
          $sformatf("the smallest lay %0.2f sigma above", one_margin / afe.sigma));
    $display("smallest late one margin of the code near the sensitivity: %0.2f sigma",
             one_margin / afe.sigma);

    for (int bit_index = 13; bit_index >= 0; bit_index--)
      code_case($sformatf("near_flip_bit_%0d", bit_index),
                "no IRQ on the code with one bit inverted at the sensitivity", WAKE_CODE,
                WAKE_CODE ^ (14'd1 << bit_index), bit_index % 2, NEAR_DBM, 1'b0);
    $display("noise near the sensitivity: %0d early and %0d late decisions misread", early_errors,
             late_errors);

    check("warmup_every_release", "PRE_G falls on the fifth and PRE_A on the sixth falling edge",
          warmup_errors == 0 && releases > 0,
          $sformatf("%0d of %0d releases differed", warmup_errors, releases));
    check("irq_falls_only_on_pd", "IRQ cleared only by PD", irq_drops == 0,
          $sformatf("IRQ fell %0d times with PD low", irq_drops));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
