`timescale 1ns / 1ps

module javrik_afe_model #(
    parameter string PARAMS = "",
    parameter int    SEED   = 1
) (
    input  real  RFIN,   // available power at the pin in W
    // current in A that the pin sinks from its reference, 100e-9 when driven; below half of
    // that (an undriven real port reads 0.0) the comparator takes no decisions and D stays 0
    input  real  IBIAS,
    input  logic CLK,
    input  logic PD,
    input  logic PRE_G,
    input  logic PRE_A,
    output logic D,
    input  real  VDDA,
    input  real  VSS
);

  localparam int MAX_DRAINS = 64;
  localparam int MAX_POINTS = 256;
  localparam int ANGLES = 64;
  localparam int BISECTIONS = 40;
  localparam real R_SOURCE = 50.0;
  localparam real PI = 3.14159265358979;

  localparam real IBIAS_NOMINAL = 100.0e-9;
  localparam int  PARAMETERS = 11;

  // every figure comes from the file named by PARAMS or +model_params, which must set them all
  real r_l, vbed, n_vt, gain, tau_e, tau_a, tau_pre, vth, offset, sigma, delay;
  real ve_floor = 0.05;
  real step = 20.0e-9;

  // M_ED's drain current against its gate voltage, one slice for each drain voltage
  real table_vd [MAX_DRAINS];
  real table_vg [MAX_DRAINS][MAX_POINTS];
  real table_id [MAX_DRAINS][MAX_POINTS];
  int  points [MAX_DRAINS];
  int  drains = 0;

  real ve_silence, swing, ve, vbase;
  real cached_power = -1.0, cached_swing = 0.0;
  int  seed = SEED;

  function automatic real slice_current(input int d, input real vg);
    int low, high, middle;
    real share;
    low = 0;
    high = points[d] - 1;
    if (vg <= table_vg[d][low]) return table_id[d][low] * $exp((vg - table_vg[d][low]) / n_vt);

    // above the table the last segment is continued in current, not in its logarithm
    if (vg >= table_vg[d][high])
      return table_id[d][high] + (vg - table_vg[d][high]) *
             (table_id[d][high] - table_id[d][high-1]) / (table_vg[d][high] - table_vg[d][high-1]);

    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (vg < table_vg[d][middle]) high = middle;
      else low = middle;
    end
    share = (vg - table_vg[d][low]) / (table_vg[d][high] - table_vg[d][low]);
    return $exp((1.0 - share) * $ln(table_id[d][low]) + share * $ln(table_id[d][high]));
  endfunction

  // output characteristic, linear in the drain voltage between slices and down to zero
  function automatic real drain_current(input real vg, input real vd);
    int d;
    real share;
    if (vd <= 0.0) return 0.0;
    if (vd <= table_vd[0]) return slice_current(0, vg) * vd / table_vd[0];
    for (d = 1; d < drains; d++)
      if (vd <= table_vd[d]) begin
        share = (vd - table_vd[d-1]) / (table_vd[d] - table_vd[d-1]);
        return (1.0 - share) * slice_current(d - 1, vg) + share * slice_current(d, vg);
      end
    return slice_current(drains - 1, vg);
  endfunction

  // mean drain current over one carrier cycle at the gate
  function automatic real cycle_current(input real amplitude, input real vd);
    real sum;
    int k;
    sum = 0.0;
    for (k = 0; k < ANGLES; k++)
      sum += drain_current(vbed + amplitude * $cos(2.0 * PI * (k + 0.5) / ANGLES), vd);
    return sum / ANGLES;
  endfunction

  // VE where R_L's load line meets the cycle's mean output characteristic
  function automatic real load_line(input real amplitude);
    real low, high, level;
    low = 0.0;
    high = VDDA - VSS;
    repeat (BISECTIONS) begin
      level = 0.5 * (low + high);
      if (VDDA - VSS - r_l * cycle_current(amplitude, level) > level) low = level;
      else high = level;
    end
    return VSS + 0.5 * (low + high);
  endfunction

  // fall of VE for an available power at RFIN, with V_g = A sqrt(2 R_s P)
  function automatic real envelope(input real power);
    if (power <= 0.0) return 0.0;
    if (power != cached_power) begin
      cached_power = power;
      cached_swing = ve_silence - load_line(gain * $sqrt(2.0 * R_SOURCE * power));
    end
    return cached_swing;
  endfunction

  task automatic read_params(input string path);
    int fd, found, given;
    string name;
    real value, current;
    given = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters %s cannot be read", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s", name);
      if (found != 1) break;
      if (name.substr(0, 0) == "#") begin
        void'($fgets(name, fd));
      end else if (name == "drain") begin
        found = $fscanf(fd, "%f\n", value);
        if (found != 1 || drains == MAX_DRAINS) $fatal(1, "bad drain line in %s", path);
        if (drains > 0 && (points[drains-1] < 2 || value <= table_vd[drains-1]))
          $fatal(1, "drain %g in %s: slices need two points and rising drain voltages", value, path);
        table_vd[drains] = value;
        points[drains] = 0;
        drains++;
      end else if (name == "id") begin
        found = $fscanf(fd, "%f %f\n", value, current);
        if (found != 2) $fatal(1, "bad id line in %s", path);

        // a table without drain lines is the saturated device, flat above ve_floor
        if (drains == 0) begin
          table_vd[0] = -1.0;
          points[0] = 0;
          drains = 1;
        end
        if (points[drains-1] == MAX_POINTS || current <= 0.0 ||
            (points[drains-1] > 0 && value <= table_vg[drains-1][points[drains-1]-1]))
          $fatal(1, "id %g %g in %s: currents must be positive at rising gate voltages", value, current, path);
        table_vg[drains-1][points[drains-1]] = value;
        table_id[drains-1][points[drains-1]] = current;
        points[drains-1]++;
      end else begin
        found = $fscanf(fd, "%f\n", value);
        if (found != 1) $fatal(1, "bad line %s in %s", name, path);

        // Icarus compares a string case item by width and never matches, so the names go through ==
        if (name == "r_l") begin r_l = value; given |= 1 << 0; end
        else if (name == "vbed") begin vbed = value; given |= 1 << 1; end
        else if (name == "n_vt") begin n_vt = value; given |= 1 << 2; end
        else if (name == "gain") begin gain = value; given |= 1 << 3; end
        else if (name == "tau_e") begin tau_e = value; given |= 1 << 4; end
        else if (name == "tau_a") begin tau_a = value; given |= 1 << 5; end
        else if (name == "tau_pre") begin tau_pre = value; given |= 1 << 6; end
        else if (name == "vth") begin vth = value; given |= 1 << 7; end
        else if (name == "offset") begin offset = value; given |= 1 << 8; end
        else if (name == "sigma") begin sigma = value; given |= 1 << 9; end
        else if (name == "delay") begin delay = value; given |= 1 << 10; end
        else $fatal(1, "unknown parameter %s in %s", name, path);
      end
    end
    $fclose(fd);
    if (given != (1 << PARAMETERS) - 1)
      $fatal(1, "%s misses parameters (mask %b, in the order r_l first)", path, given);
    if (drains == 0) $fatal(1, "%s holds no drain current table", path);
    if (delay <= 0.0 || delay >= 1.0e-6) $fatal(1, "comparator delay %g s in %s", delay, path);
    if (drains > 0 && points[drains-1] < 2) $fatal(1, "the last slice in %s has under two points", path);
    if (drains > 0 && table_vd[0] < 0.0) table_vd[0] = ve_floor;
  endtask

  function automatic void settle_levels();
    cached_power = -1.0;
    ve_silence = load_line(0.0);
    swing = PRE_G ? 0.0 : envelope(RFIN);
  endfunction

  initial begin
    string path;
    path = PARAMS;
    void'($value$plusargs("model_params=%s", path));
    if (path == "") $fatal(1, "javrik_afe_model needs a parameter file (PARAMS or +model_params)");
    read_params(path);
    #0;
    settle_levels();
    ve = VSS;
    vbase = VSS;
    D = 1'b0;
  end

  always @(VDDA or VSS) settle_levels();

  always @(RFIN or PRE_G) swing = PRE_G ? 0.0 : envelope(RFIN);

  // VE with tau_E (tau_pre while the averager is tied to it), VBASE with tau_A
  always #(step * 1e9) begin
    real target, tau;
    target = PD ? VSS : ve_silence - swing;
    tau = PRE_A ? tau_pre : tau_e;
    ve += (target - ve) * (1.0 - $exp(-step / tau));
    if (PRE_A || PD) vbase = ve;
    else vbase += (ve - vbase) * (1.0 - $exp(-step / tau_a));
  end

  // decision on the rising clock edge, held through the low phase
  // D is unknown from the edge until the comparator's delay has passed, so a flop that
  // samples it on that edge reads X instead of a value that depends on event order.
  int  generation = 0;
  bit  deciding = 1'b0;
  logic decision;

  always @(posedge PD) begin
    generation++;
    D = 1'b0;
  end

  always @(posedge CLK)
    if (deciding) $fatal(1, "CLK rose again within the comparator delay of %g s", delay);
    else if (!PD && IBIAS > 0.5 * IBIAS_NOMINAL) begin
      int taken;
      taken = ++generation;
      decision = (vbase - ve - vth - offset + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
      deciding = 1'b1;
      D = 1'bx;
      #(delay * 1e9);
      deciding = 1'b0;
      if (taken == generation) D = decision;
    end

endmodule
