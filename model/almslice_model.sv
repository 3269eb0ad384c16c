// almslice real-number model

`timescale 1ns / 1ps

module almslice_model #(
    parameter real fclk       = 10e3,
    parameter real gm0        = 2.8e-6,
    parameter real gm1        = 2.8e-6,
    parameter real gm2        = 2.8e-6,
    parameter real gm3        = 2.8e-6,
    parameter real gm4        = 2.8e-6,
    parameter real gm5        = 2.8e-6,
    parameter real gm6        = 2.8e-6,
    parameter real gm7        = 2.8e-6,
    parameter real cm         = 40e-12,
    parameter real cin        = 20e-12,
    parameter real cfb        = 0.2e-12,
    parameter real cp         = 2.0e-12,
    parameter real co1        = 0.7e-12,
    parameter real ro1        = 1e9,
    parameter real gm_stage2  = 0.84e-6,
    parameter real i2         = 100e-9,
    parameter real vos_stage2 = 0.0,
    parameter real cl         = 4.5e-12,
    parameter real floor      = 0.0,
    parameter real vos_chop   = 0.0,
    parameter real vin        = 0.0,
    parameter real hyst       = 3.6e-3,
    parameter real fine_step  = 1e-6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       restart,      // a rising edge balances every node
    input  logic       fine,         // a rising edge arms the ripple meter
    input  realtime    meter_start,  // start of the three-period window
    input  real        vos0, vos1, vos2, vos3, vos4, vos5, vos6, vos7,
    output real        out,          // OUTP - OUTN
    output logic       measured,     // the armed window is complete
    output logic [7:0] en,
    output logic [7:0] flp,
    output logic       cal,
    output logic       done,
    output logic       cmp
);

  localparam real Half = 0.5 / fclk;
  localparam real Ctot = cin + cp + cfb;
  localparam real Cout = cl + cm + cfb;
  localparam int  Steps = $rtoi(Half / fine_step + 0.5);
  localparam int  PerPeriod = 2 * Steps;

  real gm [8];
  real vos [8];

  // state: u = s (vgp - vgn), x = stage-2 input difference, vd = OUTP - OUTN
  real u, x, vd;
  int  phase;           // chopper sign s, +1 while CLK is high
  realtime last;        // time the state refers to
  real group_current;   // calibration, slices alone
  real loop_current;    // chopping, with the array's own offset
  real gm_total;
  real gm_cached;

  // Propagators of phase +1, columns u, x, vd, s times the offset current,
  // vos_stage2. Phase -1 is the same system in u, so one set serves both.
  real half [3][5];
  real step [3][5];
  real swap [3][4];     // chopper edge, columns u, x, vd, vin

  // scratch for the matrix exponential
  localparam int N = 5;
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
    measured = 1'b0;
    if (Steps < 1 || Steps * fine_step > Half * 1.000001 || Steps * fine_step < Half * 0.999999)
      $fatal(1, "fine_step %0g s does not divide the half period %0g s", fine_step, Half);
    balance();
    build_swap();
  end

  // Slice currents: gm_k (vg + vos_k) with FLP inverting the offset. The
  // array adds vos_chop to every slice while the choppers run, and FLP
  // inverts it as well. The comparator sees the slice offsets alone.
  always @* begin
    group_current = 0.0;
    loop_current = 0.0;
    gm_total = 0.0;
    for (int k = 0; k < 8; k++) begin
      if (en[k]) begin
        group_current += gm[k] * (flp[k] ? -vos[k] : vos[k]);
        loop_current += gm[k] * (flp[k] ? -(vos[k] + vos_chop) : vos[k] + vos_chop);
        gm_total += gm[k];
      end
    end
  end

  task balance();
    u = 0.0;
    x = 0.0;
    vd = 0.0;
    phase = clk ? 1 : -1;
    last = $realtime;
    out = 0.0;
  endtask

  // Matrices of one half period. Between chopper edges the circuit is
  // linear with constant inputs, so M dz/dt = A z + B w, with
  //   vg:  Ctot dvg + s cfb dvd                         = 0
  //   x:   (co1 + cm) dx + cm dvd                       = s (Gm vg + Ios) - 2 x / ro1
  //   vd:  s cfb dvg + cm dx + (cl + cm + cfb) dvd      = gm_stage2 (x - vos_stage2)
  // where s is the chopper sign. With u = s vg these are the equations of
  // phase +1 driven by s Ios. The inputs ride along as constant states, so
  // one exponential serves every draw.
  task build_propagators(input real gm_sum);
    real a [3][5];
    matrix3[0][0] = Ctot;  matrix3[0][1] = 0.0;       matrix3[0][2] = cfb;
    matrix3[1][0] = 0.0;   matrix3[1][1] = co1 + cm;  matrix3[1][2] = cm;
    matrix3[2][0] = cfb;   matrix3[2][1] = cm;        matrix3[2][2] = Cout;
    for (int r = 0; r < 3; r++) for (int c = 0; c < 5; c++) a[r][c] = 0.0;
    a[1][0] = gm_sum;
    a[1][1] = -2.0 / ro1;
    a[1][3] = 1.0;
    a[2][1] = gm_stage2;
    a[2][4] = -gm_stage2;
    invert3();

    // exponentials over a half period and over a sampling step
    for (int pass = 0; pass < 2; pass++) begin
      for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) generator[r][c] = 0.0;
      for (int r = 0; r < 3; r++)
        for (int c = 0; c < N; c++) begin
          for (int k = 0; k < 3; k++) generator[r][c] += inverse3[r][k] * a[k][c];
          generator[r][c] *= (pass == 0) ? Half : fine_step;
        end
      exponential();
      for (int r = 0; r < 3; r++)
        for (int c = 0; c < N; c++) begin
          if (pass == 0) half[r][c] = sum[r][c];
          else           step[r][c] = sum[r][c];
        end
    end
    gm_cached = gm_sum;
  endtask

  // Chopper edge: charge is kept on vg, on the stage-2 input and on the
  // outputs while every chopper swaps its pair. co1 sits on the slice side
  // of the output chopper, so its charge changes sign. In u the edge is the
  // same from either phase.
  task build_swap();
    real earlier [3][3];
    matrix3[0][0] = Ctot;  matrix3[0][1] = 0.0;       matrix3[0][2] = cfb;
    matrix3[1][0] = 0.0;   matrix3[1][1] = co1 + cm;  matrix3[1][2] = cm;
    matrix3[2][0] = cfb;   matrix3[2][1] = cm;        matrix3[2][2] = Cout;
    earlier[0][0] = -Ctot; earlier[0][1] = 0.0;       earlier[0][2] = -cfb;
    earlier[1][0] = 0.0;   earlier[1][1] = cm - co1;  earlier[1][2] = cm;
    earlier[2][0] = cfb;   earlier[2][1] = cm;        earlier[2][2] = Cout;
    invert3();
    for (int r = 0; r < 3; r++) begin
      swap[r][3] = inverse3[r][0] * 2.0 * cin;
      for (int c = 0; c < 3; c++) begin
        swap[r][c] = 0.0;
        for (int k = 0; k < 3; k++) swap[r][c] += inverse3[r][k] * earlier[k][c];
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

  // one half period in closed form
  task advance_half();
    real drive, next_u, next_x;
    drive = phase * loop_current;
    next_u = half[0][0] * u + half[0][1] * x + half[0][2] * vd + half[0][3] * drive + half[0][4] * vos_stage2;
    next_x = half[1][0] * u + half[1][1] * x + half[1][2] * vd + half[1][3] * drive + half[1][4] * vos_stage2;
    vd     = half[2][0] * u + half[2][1] * x + half[2][2] * vd + half[2][3] * drive + half[2][4] * vos_stage2;
    u = next_u;
    x = next_x;
  endtask

  // ripple meter: extremes of each of the three periods of the window
  real span_low [3];
  real span_high [3];
  int  span_count [3];

  always @(posedge fine) begin
    measured = 1'b0;
    for (int p = 0; p < 3; p++) begin
      span_low[p] = 1e9;
      span_high[p] = -1e9;
      span_count[p] = 0;
    end
  end

  // merge the extremes of one period's samples into the meter
  task record(input int period, input real low, input real high, input int count);
    if (period < 3 && count > 0) begin
      if (low < span_low[period]) span_low[period] = low;
      if (high > span_high[period]) span_high[period] = high;
      span_count[period] += count;
    end
  endtask

  // The half period just ended in sampling steps. Sample n of the window
  // falls in period n / PerPeriod, and a sample on a period boundary counts
  // in both periods, as in the transistor benches. A half period holds at
  // most one boundary, so the extremes are kept for the period before it
  // and the one after it.
  task sample_half(input int first);
    real drive, floor_term, next_u, next_x, value;
    real low_first, high_first, low_second, high_second;
    int count_first, count_second, period, boundary, n;
    drive = phase * loop_current;
    floor_term = phase * 0.5 * floor;
    period = (first + 1 < 0) ? 0 : (first + 1) / PerPeriod;
    boundary = (period + 1) * PerPeriod;
    low_first = 1e9; high_first = -1e9; count_first = 0;
    low_second = 1e9; high_second = -1e9; count_second = 0;
    for (int k = 1; k <= Steps; k++) begin
      next_u = step[0][0] * u + step[0][1] * x + step[0][2] * vd + step[0][3] * drive + step[0][4] * vos_stage2;
      next_x = step[1][0] * u + step[1][1] * x + step[1][2] * vd + step[1][3] * drive + step[1][4] * vos_stage2;
      vd     = step[2][0] * u + step[2][1] * x + step[2][2] * vd + step[2][3] * drive + step[2][4] * vos_stage2;
      u = next_u;
      x = next_x;
      n = first + k;
      if (n >= 0 && n <= 3 * PerPeriod) begin
        value = vd + floor_term;
        if (n <= boundary) begin
          if (value < low_first) low_first = value;
          if (value > high_first) high_first = value;
          count_first++;
        end
        if (n >= boundary) begin
          if (value < low_second) low_second = value;
          if (value > high_second) high_second = value;
          count_second++;
        end
      end
    end
    record(period, low_first, high_first, count_first);
    record(period + 1, low_second, high_second, count_second);
    if (first + Steps >= 3 * PerPeriod) measured = 1'b1;
  endtask

  // restart from a balanced state
  always @(posedge restart) balance();

  // calibration parks the loop, and the release leaves it balanced
  always @(negedge cal) balance();

  // Chopper edges. In calibration the choppers hold, the Miller capacitors
  // are parked and the comparator decides; the loop state is not used.
  always @(clk) begin
    if (!cal) begin
      real elapsed, position, next_u, next_x;
      int first;
      logic sampled;
      elapsed = ($realtime - last) * 1e-9;
      if (elapsed > 0.5 * fine_step) begin
        if (elapsed < Half * 0.999 || elapsed > Half * 1.001)
          $fatal(1, "chopper edge %0.3f us after the last one, not a half period", elapsed * 1e6);
        if (gm_total != gm_cached) build_propagators(gm_total);

        // sample the half period if it overlaps an armed window
        sampled = 1'b0;
        if (fine && !measured) begin
          position = (last - meter_start) * 1e-9 / fine_step;
          first = $rtoi(position + ((position < 0.0) ? -0.5 : 0.5));
          if (position - first > 1e-3 || first - position > 1e-3)
            $fatal(1, "window start %0.4f us off the sampling grid of the chopper edges", (position - first) * fine_step * 1e6);
          if (first + Steps >= 0 && first < 3 * PerPeriod) begin
            sample_half(first);
            sampled = 1'b1;
          end
        end
        if (!sampled) advance_half();
      end

      // swap the choppers
      next_u = swap[0][0] * u + swap[0][1] * x + swap[0][2] * vd + swap[0][3] * vin;
      next_x = swap[1][0] * u + swap[1][1] * x + swap[1][2] * vd + swap[1][3] * vin;
      vd     = swap[2][0] * u + swap[2][1] * x + swap[2][2] * vd + swap[2][3] * vin;
      u = next_u;
      x = next_x;
      phase = clk ? 1 : -1;
      last = $realtime;
      out = vd + phase * 0.5 * floor;
    end else begin
      phase = clk ? 1 : -1;
      last = $realtime;
    end
  end

endmodule
