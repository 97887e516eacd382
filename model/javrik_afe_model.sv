`timescale 1ns / 1ps

module javrik_afe_model #(
    parameter string PARAMS = "",
    parameter int    SEED   = 1
) (
    input  real  RFIN,
    input  real  IBIAS,
    input  logic CLK,
    input  logic PD,
    input  logic PRE_G,
    input  logic PRE_A,
    output logic D,
    input  real  VDDA,
    input  real  VSS
);

  localparam int MAX_POINTS = 256;
  localparam int ANGLES = 64;
  localparam real R_SOURCE = 50.0;
  localparam real PI = 3.14159265358979;

  // parameters at tt, replaced from the file named by PARAMS or +model_params
  real r_l = 180.0e3;
  real i_ed = 1.5e-6;
  real vbed = 0.35;
  real n_vt = 0.0336;
  real gain = 10.0;
  real tau_e = 0.09e-6;
  real tau_a = 116.0e-6;
  real tau_pre = 0.8e-6;
  real vth = 12.0e-3;
  real offset = 0.0;
  real sigma = 0.4e-3;
  real ve_floor = 0.05;
  real step = 20.0e-9;

  // M_ED's drain current against its gate voltage
  real table_vg [MAX_POINTS];
  real table_id [MAX_POINTS];
  int  points = 0;

  real ve_silence, swing, ve, vbase;
  int  seed = SEED;

  function automatic real drain_current(input real vg);
    int k;
    real f;
    if (points < 2) return i_ed * $exp((vg - vbed) / n_vt);
    if (vg <= table_vg[0]) return table_id[0] * $exp((vg - table_vg[0]) / n_vt);
    for (k = 1; k < points; k++)
      if (vg <= table_vg[k]) begin
        f = (vg - table_vg[k-1]) / (table_vg[k] - table_vg[k-1]);
        return $exp((1.0 - f) * $ln(table_id[k-1]) + f * $ln(table_id[k]));
      end
    return table_id[points-1];
  endfunction

  // envelope: mean drain current over one carrier cycle on R_L
  function automatic real envelope(input real power);
    real vg, sum;
    int k;
    if (power <= 0.0) return 0.0;
    vg = gain * $sqrt(2.0 * R_SOURCE * power);
    sum = 0.0;
    for (k = 0; k < ANGLES; k++) sum += drain_current(vbed + vg * $cos(2.0 * PI * (k + 0.5) / ANGLES));
    envelope = r_l * (sum / ANGLES - drain_current(vbed));
    if (envelope > ve_silence - ve_floor) envelope = ve_silence - ve_floor;
  endfunction

  task automatic read_params(input string path);
    int fd, found;
    string name;
    real a, b;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters %s cannot be read", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s", name);
      if (found != 1) break;
      if (name == "id") begin
        found = $fscanf(fd, "%f %f\n", a, b);
        if (found != 2 || points == MAX_POINTS) $fatal(1, "bad id line in %s", path);
        table_vg[points] = a;
        table_id[points] = b;
        points++;
      end else begin
        found = $fscanf(fd, "%f\n", a);
        if (found != 1) $fatal(1, "bad line %s in %s", name, path);
        if (name == "r_l") r_l = a;
        else if (name == "i_ed") i_ed = a;
        else if (name == "vbed") vbed = a;
        else if (name == "n_vt") n_vt = a;
        else if (name == "gain") gain = a;
        else if (name == "tau_e") tau_e = a;
        else if (name == "tau_a") tau_a = a;
        else if (name == "tau_pre") tau_pre = a;
        else if (name == "vth") vth = a;
        else if (name == "offset") offset = a;
        else if (name == "sigma") sigma = a;
        else if (name == "ve_floor") ve_floor = a;
        else $fatal(1, "unknown parameter %s in %s", name, path);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string path;
    path = PARAMS;
    void'($value$plusargs("model_params=%s", path));
    if (path != "") read_params(path);
    if (points > 0) i_ed = drain_current(vbed);
    #0;
    ve_silence = VDDA - i_ed * r_l;
    ve = 0.0;
    vbase = 0.0;
    D = 1'b0;
  end

  always @(RFIN or PRE_G) swing = PRE_G ? 0.0 : envelope(RFIN);

  // VE with tau_E (tau_pre while the averager is tied to it), VBASE with tau_A
  always #(step * 1e9) begin
    real target, tau;
    ve_silence = VDDA - i_ed * r_l;
    target = PD ? VSS : ve_silence - swing;
    tau = PRE_A ? tau_pre : tau_e;
    ve += (target - ve) * (1.0 - $exp(-step / tau));
    if (PRE_A || PD) vbase = ve;
    else vbase += (ve - vbase) * (1.0 - $exp(-step / tau_a));
  end

  // decision on the rising clock edge, held through the low phase
  always @(posedge CLK or posedge PD)
    if (PD) D <= 1'b0;
    else D <= (vbase - ve - vth - offset + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;

endmodule
