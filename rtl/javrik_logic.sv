`timescale 1ns / 1ns

module javrik_logic (
    input  logic        CLK,
    input  logic        PD,
    input  logic [13:0] CODE,
    input  logic        D,
    output logic        PRE_G,
    output logic        PRE_A,
    output logic        IRQ
);

  logic [1:0]  sync;
  logic [3:0]  warmup;
  logic [13:0] code;
  logic [27:0] samples;
  logic [4:0]  taken;
  logic [13:0] even, odd;
  logic        ready, listening, full, match;

  // power-down release
  always_ff @(negedge CLK or posedge PD)
    if (PD) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // warm-up count, one flop per step so each enable is glitch free
  always_ff @(negedge CLK or posedge PD)
    if (PD)         warmup <= 4'b1111;
    else if (ready) warmup <= {warmup[2:0], 1'b0};

  assign PRE_G = warmup[2];
  assign PRE_A = warmup[3];
  assign listening = ~warmup[3];

  // code capture
  // CODE loads on every falling edge of the warm-up, up to and including the
  // one on which PRE_A falls, so a clock stopped in power-down or a PD pulse
  // between two edges still loads it. PD sets the enable asynchronously, but
  // the pins are static then, so a metastable enable loads the same value.
  always_ff @(negedge CLK)
    if (PRE_A) code <= CODE;

  // sampling at two per bit
  always_ff @(negedge CLK or posedge PD)
    if (PD) begin
      samples <= '0;
      taken   <= '0;
    end else if (listening) begin
      samples <= {samples[26:0], D};
      if (!full) taken <= taken + 5'd1;
    end

  assign full = (taken == 5'd28);

  // correlator, oldest sample against CODE[13]
  always_comb
    for (int i = 0; i < 14; i++) begin
      even[i] = samples[2*i];
      odd[i]  = samples[2*i+1];
    end

  // a code of all ones matches any carrier held for 28 samples (70 us)
  assign match = (code != '0) && (even == code || odd == code);

  // wake-up flag
  always_ff @(negedge CLK or posedge PD)
    if (PD)                 IRQ <= 1'b0;
    else if (full && match) IRQ <= 1'b1;

endmodule
