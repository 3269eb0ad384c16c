// almslice model testbench

`timescale 1ns / 1ps

module almslice_model_tb #(
    parameter real fclk       = 10e3,
    parameter real gm0        = 2.8e-6,
    parameter real gm1        = 2.8e-6,
    parameter real gm2        = 2.8e-6,
    parameter real gm3        = 2.8e-6,
    parameter real gm4        = 2.8e-6,
    parameter real gm5        = 2.8e-6,
    parameter real gm6        = 2.8e-6,
    parameter real gm7        = 2.8e-6,
    parameter real vos0       = 0.0,
    parameter real vos1       = 0.0,
    parameter real vos2       = 0.0,
    parameter real vos3       = 0.0,
    parameter real vos4       = 0.0,
    parameter real vos5       = 0.0,
    parameter real vos6       = 0.0,
    parameter real vos7       = 0.0,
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
    parameter real vin        = 0.0,
    parameter real hyst       = 3.6e-3,
    parameter real vos_chop   = 0.0,
    parameter real fine_step  = 1e-6,
    parameter real sigma      = 0.0,
    parameter real tidle      = 0.0,
    parameter real trst       = 20e-6,
    parameter real tsettle    = 1e-3,
    parameter int  draws      = 0,
    parameter int  seed       = 1
);

  localparam real Period = 1.0 / fclk;
  localparam int  Stderr = 32'h8000_0002;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic mode = 1'b1;
  logic restart = 1'b0;
  logic fine = 1'b0;
  realtime meter_start = 0;
  real  vos [8];
  real  out;
  logic [7:0] en, flp;
  logic cal, done, cmp, measured;

  almslice_model #(
      .fclk(fclk), .gm0(gm0), .gm1(gm1), .gm2(gm2), .gm3(gm3), .gm4(gm4), .gm5(gm5), .gm6(gm6),
      .gm7(gm7), .cm(cm), .cin(cin), .cfb(cfb), .cp(cp), .co1(co1), .ro1(ro1),
      .gm_stage2(gm_stage2), .i2(i2), .vos_stage2(vos_stage2), .cl(cl), .floor(floor), .vos_chop(vos_chop), .vin(vin),
      .hyst(hyst), .fine_step(fine_step)
  ) dut (
      .clk(clk), .rst_n(rst_n), .mode(mode), .restart(restart), .fine(fine), .meter_start(meter_start),
      .measured(measured),
      .vos0(vos[0]), .vos1(vos[1]), .vos2(vos[2]), .vos3(vos[3]),
      .vos4(vos[4]), .vos5(vos[5]), .vos6(vos[6]), .vos7(vos[7]),
      .out(out), .en(en), .flp(flp), .cal(cal), .done(done), .cmp(cmp)
  );

  // clock, first rising edge at zero
  always #(0.5e9 * Period) clk = ~clk;

  // decisions, sampled where the controller samples them
  int  cycle;
  logic [13:0] decisions;
  always @(posedge clk) begin
    if (cal) begin
      if (cycle < 14) decisions[cycle] = cmp;
      cycle++;
    end
  end

  // mean peak-to-peak over three whole periods, sampled every fine step
  task automatic measure(input realtime start, output real ripple);
    int per_period;
    per_period = $rtoi(Period / fine_step + 0.5);
    if (start - 1e9 * Period < $realtime) $fatal(1, "window at %0.4f ms starts too early", start * 1e-6);
    #(start - 1e9 * Period - $realtime);
    meter_start = start;
    fine = 1'b1;
    fork
      @(posedge measured);
      #(1e9 * 5 * Period) $fatal(1, "the ripple window at %0.4f ms was not completed", start * 1e-6);
    join_any
    disable fork;
    fine = 1'b0;
    ripple = 0.0;
    for (int p = 0; p < 3; p++) begin
      if (dut.span_count[p] < per_period) $fatal(1, "only %0d samples in period %0d of the window", dut.span_count[p], p + 1);
      ripple += (dut.span_high[p] - dut.span_low[p]) / 3.0;
    end
  endtask

  // one amplifier from a balanced start: idle, calibration, settling
  task automatic run(output real ripple_uncal, output real ripple_cal);
    realtime origin, window, rise;
    int last_edge;

    // balanced start at a rising edge, reset held
    @(posedge clk);
    origin = $realtime;
    rst_n = 1'b0;
    restart = 1'b1;
    #1 restart = 1'b0;
    cycle = 0;
    decisions = '0;

    // uncalibrated window, the last three periods before RST_N rises
    ripple_uncal = 0.0;
    if (tidle > 0.0) begin
      last_edge = $rtoi($floor(trst * fclk + 1e-6));
      window = origin + 1e9 * (last_edge - 3) * Period;
      measure(window, ripple_uncal);
    end

    // calibration
    rise = origin + 1e9 * trst;
    if (rise < $realtime) $fatal(1, "RST_N rises at %0.4f ms, inside the idle window", trst * 1e3);
    #(rise - $realtime);
    rst_n = 1'b1;
    fork
      @(posedge done);
      #(1e9 * 20 * Period) $fatal(1, "DONE does not rise within 20 periods of RST_N");
    join_any
    disable fork;
    if (cycle != 14) $fatal(1, "calibration ran %0d cycles, not 14", cycle);

    // calibrated window
    window = $realtime + 1e9 * tsettle + 2e3;
    measure(window, ripple_cal);
  endtask

  initial begin
    real uncal, calibrated, sum_uncal, sum_cal;
    int draw_seed;
    draw_seed = seed;
    for (int k = 0; k < 8; k++) vos[k] = 0.0;

    if (draws == 0) begin
      vos[0] = vos0; vos[1] = vos1; vos[2] = vos2; vos[3] = vos3;
      vos[4] = vos4; vos[5] = vos5; vos[6] = vos6; vos[7] = vos7;
      run(uncal, calibrated);
      if (tidle > 0.0) $display("ripple_uncal_mv = %0.6g", 1e3 * uncal);
      $display("ripple_cal_mv = %0.6g", 1e3 * calibrated);
      for (int k = 0; k < 14; k++) $display("cmp_cycle_%0d = %0d", k + 1, decisions[k]);
      $display("flip_word = %0d", flp);
    end else begin
      if (tidle <= 0.0) $fatal(1, "draws need an idle window (tidle > 0)");
      sum_uncal = 0.0;
      sum_cal = 0.0;
      for (int d = 0; d < draws; d++) begin
        for (int k = 0; k < 8; k++) vos[k] = sigma * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
        run(uncal, calibrated);
        sum_uncal += uncal;
        sum_cal += calibrated;
        if ((d + 1) % ((draws + 9) / 10) == 0 || d + 1 == draws)
          $fdisplay(Stderr, "draw %0d of %0d", d + 1, draws);
      end
      $display("draws = %0d", draws);
      $display("ripple_uncal_mean_mv = %0.6g", 1e3 * sum_uncal / draws);
      $display("ripple_cal_mean_mv = %0.6g", 1e3 * sum_cal / draws);
      $display("ripple_ratio = %0.6g", sum_cal / sum_uncal);
    end
    $finish;
  end

endmodule
