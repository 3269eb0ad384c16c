// almslice real-number model

`timescale 1ns / 1ps

module almslice_model #(
    parameter real fclk      = 10e3,
    parameter real gm0       = 2.8e-6,
    parameter real gm1       = 2.8e-6,
    parameter real gm2       = 2.8e-6,
    parameter real gm3       = 2.8e-6,
    parameter real gm4       = 2.8e-6,
    parameter real gm5       = 2.8e-6,
    parameter real gm6       = 2.8e-6,
    parameter real gm7       = 2.8e-6,
    parameter real cm        = 40e-12,
    parameter real cin       = 20e-12,
    parameter real cfb       = 0.2e-12,
    parameter real cp        = 2.0e-12,
    parameter real co1       = 0.7e-12,
    parameter real ro1       = 1e9,
    parameter real gm_stage2 = 0.84e-6,
    parameter real i2        = 100e-9,
    parameter real vos_stage2 = 0.0,
    parameter real cl        = 4.5e-12,
    parameter real floor     = 0.0,
    parameter real vin       = 0.0,
    parameter real hyst      = 3.6e-3,
    parameter real fine_step = 0.5e-6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       restart,  // a rising edge balances every node
    input  logic       fine,     // sample the half periods from here on for the ripple meter
    input  realtime    meter_start,
    input  real        vos0, vos1, vos2, vos3, vos4, vos5, vos6, vos7,
    output real        out,      // OUTP - OUTN
    output logic [7:0] en,
    output logic [7:0] flp,
    output logic       cal,
    output logic       done,
    output logic       cmp
);

  localparam int N = 5;  // vg, x, vd, offset current, stage-2 offset
  localparam real Half = 0.5 / fclk;
  localparam real Ctot = cin + cp + cfb;
  localparam real Cout = cl + cm + cfb;

  real gm [8];
  real vos [8];

  // state: vg = vgp - vgn, x = stage-2 input difference, vd = OUTP - OUTN
  real vg, x, vd;
  int  phase;           // chopper sign, +1 while CLK is high
  realtime last;        // time the state refers to
  real group_current;
  real gm_total;
  real gm_cached;
  real offset_current;

  // propagators: index 0/1 for phase +1/-1, 2/3 the same over one fine step
  real phi [4][N][N];
  real jump [2][3][3];
  real jump_in [2][3];

  // scratch for the matrix exponential
  real generator [N][N];
  real power [N][N];
  real sum [N][N];
  real product [N][N];
  real matrix3 [3][3];
  real inverse3 [3][3];

  // controller, unchanged
  almslice_cal controller (
      .clk(clk), .rst_n(rst_n), .mode(mode), .cmp(cmp),
      .en(en), .flp(flp), .cal(cal), .done(done)
  );

  // comparator in calibration
  almslice_comparator #(
      .CO1(co1), .RO1(ro1), .GM2(gm_stage2), .I2(i2), .VOS2(vos_stage2), .CL(cl), .HYST(hyst)
  ) comparator (
      .clk(clk), .cal(cal), .group_current(group_current), .cmp(cmp)
  );

  // slice list
  always @* begin
    vos[0] = vos0; vos[1] = vos1; vos[2] = vos2; vos[3] = vos3;
    vos[4] = vos4; vos[5] = vos5; vos[6] = vos6; vos[7] = vos7;
  end

  initial begin
    gm[0] = gm0; gm[1] = gm1; gm[2] = gm2; gm[3] = gm3;
    gm[4] = gm4; gm[5] = gm5; gm[6] = gm6; gm[7] = gm7;
    gm_cached = -1.0;
    balance();
    build_jumps();
  end

  // group current: slices as gm_k (vg + vos_k), FLP inverting the offset
  always @* begin
    group_current = 0.0;
    gm_total = 0.0;
    for (int k = 0; k < 8; k++) begin
      if (en[k]) begin
        group_current += gm[k] * (flp[k] ? -vos[k] : vos[k]);
        gm_total += gm[k];
      end
    end
  end

  task balance();
    vg = 0.0;
    x = 0.0;
    vd = 0.0;
    phase = clk ? 1 : -1;
    last = $realtime;
    out = 0.0;
  endtask

  // Matrices of one half period. Between chopper edges the circuit is
  // linear with constant inputs, so M dz/dt = A z + B u, with
  //   vg:  Ctot dvg + s cfb dvd                         = 0
  //   x:   (co1 + cm) dx + cm dvd                       = s (Gm vg + Ios) - 2 x / ro1
  //   vd:  s cfb dvg + cm dx + (cl + cm + cfb) dvd      = gm_stage2 (x - vos_stage2)
  // where s is the chopper sign. The offset current and vos_stage2 ride along as
  // constant states, so one exponential serves every draw.
  task build_propagators(input real gm_sum);
    real a [3][5];
    int sign;
    for (int index = 0; index < 4; index++) begin
      sign = (index % 2 == 0) ? 1 : -1;

      // mass and stiffness
      matrix3[0][0] = Ctot;        matrix3[0][1] = 0.0;       matrix3[0][2] = sign * cfb;
      matrix3[1][0] = 0.0;         matrix3[1][1] = co1 + cm;  matrix3[1][2] = cm;
      matrix3[2][0] = sign * cfb;  matrix3[2][1] = cm;        matrix3[2][2] = Cout;
      for (int r = 0; r < 3; r++) for (int c = 0; c < 5; c++) a[r][c] = 0.0;
      a[1][0] = sign * gm_sum;
      a[1][1] = -2.0 / ro1;
      a[1][3] = sign;
      a[2][1] = gm_stage2;
      a[2][4] = -gm_stage2;

      // generator of the step
      invert3();
      for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) generator[r][c] = 0.0;
      for (int r = 0; r < 3; r++)
        for (int c = 0; c < N; c++) begin
          generator[r][c] = 0.0;
          for (int k = 0; k < 3; k++) generator[r][c] += inverse3[r][k] * a[k][c];
          generator[r][c] *= (index < 2) ? Half : fine_step;
        end
      exponential();
      for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) phi[index][r][c] = sum[r][c];
    end
    gm_cached = gm_sum;
  endtask

  // Chopper edge: charge is kept on vg, on the stage-2 input and on the
  // outputs while every chopper swaps its pair. co1 sits on the slice side
  // of the output chopper, so its charge changes sign.
  task build_jumps();
    real earlier [3][3];
    int sign;
    for (int index = 0; index < 2; index++) begin
      sign = (index == 0) ? 1 : -1;
      matrix3[0][0] = Ctot;         matrix3[0][1] = 0.0;       matrix3[0][2] = -sign * cfb;
      matrix3[1][0] = 0.0;          matrix3[1][1] = co1 + cm;  matrix3[1][2] = cm;
      matrix3[2][0] = -sign * cfb;  matrix3[2][1] = cm;        matrix3[2][2] = Cout;
      earlier[0][0] = Ctot;        earlier[0][1] = 0.0;      earlier[0][2] = sign * cfb;
      earlier[1][0] = 0.0;         earlier[1][1] = cm - co1; earlier[1][2] = cm;
      earlier[2][0] = sign * cfb;  earlier[2][1] = cm;       earlier[2][2] = Cout;
      invert3();
      for (int r = 0; r < 3; r++) begin
        jump_in[index][r] = inverse3[r][0] * (-2.0 * sign * cin);
        for (int c = 0; c < 3; c++) begin
          jump[index][r][c] = 0.0;
          for (int k = 0; k < 3; k++) jump[index][r][c] += inverse3[r][k] * earlier[k][c];
        end
      end
    end
  endtask

  // inverse of matrix3 into inverse3
  task invert3();
    real det;
    det = matrix3[0][0] * (matrix3[1][1] * matrix3[2][2] - matrix3[1][2] * matrix3[2][1])
        - matrix3[0][1] * (matrix3[1][0] * matrix3[2][2] - matrix3[1][2] * matrix3[2][0])
        + matrix3[0][2] * (matrix3[1][0] * matrix3[2][1] - matrix3[1][1] * matrix3[2][0]);
    if (det == 0.0) $fatal(1, "singular capacitance matrix");
    inverse3[0][0] = (matrix3[1][1] * matrix3[2][2] - matrix3[1][2] * matrix3[2][1]) / det;
    inverse3[0][1] = (matrix3[0][2] * matrix3[2][1] - matrix3[0][1] * matrix3[2][2]) / det;
    inverse3[0][2] = (matrix3[0][1] * matrix3[1][2] - matrix3[0][2] * matrix3[1][1]) / det;
    inverse3[1][0] = (matrix3[1][2] * matrix3[2][0] - matrix3[1][0] * matrix3[2][2]) / det;
    inverse3[1][1] = (matrix3[0][0] * matrix3[2][2] - matrix3[0][2] * matrix3[2][0]) / det;
    inverse3[1][2] = (matrix3[0][2] * matrix3[1][0] - matrix3[0][0] * matrix3[1][2]) / det;
    inverse3[2][0] = (matrix3[1][0] * matrix3[2][1] - matrix3[1][1] * matrix3[2][0]) / det;
    inverse3[2][1] = (matrix3[0][1] * matrix3[2][0] - matrix3[0][0] * matrix3[2][1]) / det;
    inverse3[2][2] = (matrix3[0][0] * matrix3[1][1] - matrix3[0][1] * matrix3[1][0]) / det;
  endtask

  // exp(generator) into sum, by scaling, Taylor series and squaring
  task exponential();
    real norm, row;
    int squarings;
    norm = 0.0;
    for (int r = 0; r < N; r++) begin
      row = 0.0;
      for (int c = 0; c < N; c++) row += (generator[r][c] < 0.0) ? -generator[r][c] : generator[r][c];
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    for (int r = 0; r < N; r++)
      for (int c = 0; c < N; c++) generator[r][c] /= (2.0 ** squarings);
    for (int r = 0; r < N; r++)
      for (int c = 0; c < N; c++) begin
        sum[r][c] = (r == c) ? 1.0 : 0.0;
        power[r][c] = sum[r][c];
      end
    for (int term = 1; term <= 14; term++) begin
      multiply_power();
      for (int r = 0; r < N; r++)
        for (int c = 0; c < N; c++) begin
          power[r][c] = product[r][c] / term;
          sum[r][c] += power[r][c];
        end
    end
    repeat (squarings) begin
      for (int r = 0; r < N; r++)
        for (int c = 0; c < N; c++) begin
          product[r][c] = 0.0;
          for (int k = 0; k < N; k++) product[r][c] += sum[r][k] * sum[k][c];
        end
      for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) sum[r][c] = product[r][c];
    end
  endtask

  task multiply_power();
    for (int r = 0; r < N; r++)
      for (int c = 0; c < N; c++) begin
        product[r][c] = 0.0;
        for (int k = 0; k < N; k++) product[r][c] += power[r][k] * generator[k][c];
      end
  endtask

  // advance the state by one half period or one fine step
  task advance(input int index);
    real state [N];
    real next [3];
    if (gm_total != gm_cached) build_propagators(gm_total);
    state[0] = vg; state[1] = x; state[2] = vd;
    state[3] = group_current;
    state[4] = vos_stage2;
    for (int r = 0; r < 3; r++) begin
      next[r] = 0.0;
      for (int c = 0; c < N; c++) next[r] += phi[index][r][c] * state[c];
    end
    vg = next[0]; x = next[1]; vd = next[2];
  endtask

  // ripple meter: extremes of each of three whole periods from meter_start
  real span_low [3];
  real span_high [3];
  int  span_count [3];

  always @(posedge fine) begin
    for (int p = 0; p < 3; p++) begin
      span_low[p] = 1e9;
      span_high[p] = -1e9;
      span_count[p] = 0;
    end
  end

  task record(input realtime moment, input real value);
    real position;
    position = (moment - meter_start) * 1e-9 / (2.0 * Half);
    for (int p = 0; p < 3; p++) begin
      if (position > p - 1e-6 && position < p + 1.0 + 1e-6) begin
        if (value < span_low[p]) span_low[p] = value;
        if (value > span_high[p]) span_high[p] = value;
        span_count[p]++;
      end
    end
  endtask

  task publish();
    out = vd + phase * 0.5 * floor;
  endtask

  // restart from a balanced state
  always @(posedge restart) balance();

  // calibration parks the loop, and the release leaves it balanced
  always @(negedge cal) balance();

  // Chopper edges. In calibration the choppers hold, the Miller capacitors
  // are parked and the comparator decides; the loop state is not used.
  always @(clk) begin
    if (!cal) begin
      realtime elapsed;
      int index;
      elapsed = ($realtime - last) * 1e-9;
      index = (phase > 0) ? 0 : 1;
      if (elapsed > 0.5 * fine_step) begin
        if (elapsed > Half * 0.999 && elapsed < Half * 1.001) advance(index);
        else if (elapsed > fine_step * 0.999 && elapsed < fine_step * 1.001) advance(index + 2);
        else $fatal(1, "chopper edge %0.3f us later the last step, not a half period", elapsed * 1e6);
      end
      publish();
      if (fine) record($realtime, out);

      // swap the choppers
      begin
        real next [3];
        int j;
        j = (phase > 0) ? 0 : 1;
        for (int r = 0; r < 3; r++)
          next[r] = jump[j][r][0] * vg + jump[j][r][1] * x + jump[j][r][2] * vd + jump_in[j][r] * vin;
        vg = next[0]; x = next[1]; vd = next[2];
      end
      phase = -phase;
      last = $realtime;

      // samples through this half period for the ripple meter
      if (fine) begin
        real keep [3];
        int steps;
        keep[0] = vg; keep[1] = x; keep[2] = vd;
        steps = $rtoi(Half / fine_step + 0.5);
        for (int k = 1; k < steps; k++) begin
          advance(((phase > 0) ? 0 : 1) + 2);
          record(last + k * fine_step * 1e9, vd + phase * 0.5 * floor);
        end
        vg = keep[0]; x = keep[1]; vd = keep[2];
      end
    end else begin
      phase = clk ? 1 : -1;
      last = $realtime;
    end
  end

endmodule
