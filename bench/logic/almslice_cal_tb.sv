// almslice controller testbench
`timescale 1ns/1ps

module almslice_cal_tb #(
    parameter int  DRAWS = 2000,
    parameter int  SEED = 1,
    parameter real SIGMA = 1e-3,
    parameter real GM = 3e-6,
    parameter real GM_SPREAD = 0.1,
    parameter real FCLK = 10e3,
    parameter real MARGIN = 200e-6,
    parameter int  LONG_WATCH = 200
);

  localparam real PERIOD = 1e9 / FCLK;
  localparam int  CYCLES = 14;
  localparam int  MAX_LATENCY = 4;
  localparam int  REPORTED = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode = 1'b1;
  logic       cmp;
  logic       cmp_in;
  logic [7:0] en;
  logic [7:0] flp;
  logic       cal;
  logic       done;

  real offset [0:7];
  real gm [0:7];
  real group_current;

  int  failures = 0;
  int  checks = 0;
  int  decisions_checked = 0;
  int  calibrations = 0;
  int  restarts = 0;
  int  seed = SEED;

  // controller input from the comparator, or random bits after DONE
  logic scramble = 1'b0;
  logic scramble_bit = 1'b0;
  assign cmp_in = scramble ? scramble_bit : cmp;

  almslice_cal controller (
      .clk  (clk),
      .rst_n(rst_n),
      .mode (mode),
      .cmp  (cmp_in),
      .en   (en),
      .flp  (flp),
      .cal  (cal),
      .done (done)
  );

  almslice_comparator comparator (
      .clk          (clk),
      .cal          (cal),
      .group_current(group_current),
      .cmp          (cmp)
  );

  // find the comparator's edge on a second instance
  logic probe_cal = 1'b0;
  logic probe_cmp;
  real  probe_current = 0.0;
  real  edge_current = 0.0;

  almslice_comparator probe (
      .clk          (clk),
      .cal          (probe_cal),
      .group_current(probe_current),
      .cmp          (probe_cmp)
  );

  initial forever #(PERIOD / 2) clk = ~clk;

  // Operation table of the calibration, one entry per cycle:
  // {toggle the group's FLP bits, target positive, group}
  function automatic logic [9:0] operation(input int cycle);
    case (cycle)
      1:       return {1'b0, 1'b1, 8'b0000_0001};
      2:       return {1'b0, 1'b0, 8'b0000_0010};
      3:       return {1'b0, 1'b1, 8'b0000_0100};
      4:       return {1'b0, 1'b0, 8'b0000_1000};
      5:       return {1'b0, 1'b1, 8'b0001_0000};
      6:       return {1'b0, 1'b0, 8'b0010_0000};
      7:       return {1'b0, 1'b1, 8'b0100_0000};
      8:       return {1'b0, 1'b0, 8'b1000_0000};
      9:       return {1'b1, 1'b1, 8'b0000_0011};
      10:      return {1'b1, 1'b0, 8'b0000_1100};
      11:      return {1'b1, 1'b1, 8'b0011_0000};
      12:      return {1'b1, 1'b0, 8'b1100_0000};
      13:      return {1'b1, 1'b1, 8'b0000_1111};
      14:      return {1'b1, 1'b0, 8'b1111_0000};
      default: return 10'bx;
    endcase
  endfunction

  function automatic logic [7:0] mode_slices(input logic wide);
    return wide ? 8'b1111_1111 : 8'b0000_0011;
  endfunction

  // current of the slices that the controller enables, with their flips
  function automatic real current_of(input logic [7:0] group, input logic [7:0] flips);
    real sum = 0.0;
    for (int k = 0; k < 8; k++)
      if (group[k]) sum += (flips[k] ? -1.0 : 1.0) * gm[k] * offset[k];
    return sum;
  endfunction

  function automatic real gm_of(input logic [7:0] group);
    real sum = 0.0;
    for (int k = 0; k < 8; k++) if (group[k]) sum += gm[k];
    return sum;
  endfunction

  event draw_changed;
  always @(en, flp, draw_changed) group_current = current_of(en, flp);

  // decisions and currents as the controller samples them
  logic decision;
  real  decision_current;
  always @(posedge clk) begin
    decision <= cmp_in;
    decision_current <= group_current;
  end

  // random numbers
  function automatic real uniform();
    return (($random(seed) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  task automatic fail(input string message);
    if (failures < REPORTED) $display("FAIL at %0.1f us: %s", $realtime / 1e3, message);
    failures++;
  endtask

  // timing within a cycle: outputs are checked a quarter period after the
  // rising edge, inputs move between 60 and 90 % of the period
  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic late_in_cycle();
    #(PERIOD * (0.35 + 0.3 * uniform()));
  endtask

  task automatic check(input string where, input logic [7:0] want_en, input logic [7:0] want_flp,
                       input logic want_cal, input logic want_done);
    checks++;
    if (en !== want_en || flp !== want_flp || cal !== want_cal || done !== want_done)
      fail($sformatf("%s: EN %b FLP %b CAL %b DONE %b, expected EN %b FLP %b CAL %b DONE %b",
                     where, en, flp, cal, done, want_en, want_flp, want_cal, want_done));
  endtask

  task automatic check_idle(input string where);
    check(where, mode_slices(mode), 8'h00, 1'b0, 1'b0);
  endtask

  // output toggles after DONE, apart from EN on a MODE change
  logic watch = 1'b0;
  logic mode_moving = 1'b0;
  always @(flp, cal, done) if (watch) fail("FLP, CAL or DONE moved after DONE");
  always @(en) if (watch && !mode_moving) fail("EN moved after DONE without a MODE change");

  // length of every CAL pulse that reset does not cut short
  realtime cal_rise;
  real cal_length;
  always @(posedge cal) cal_rise = $realtime;
  always @(negedge cal) begin
    cal_length = ($realtime - cal_rise) / PERIOD;
    if (rst_n === 1'b1 && (cal_length > CYCLES + 1e-6 || cal_length < CYCLES - 1e-6))
      fail($sformatf("CAL high for %0.3f clock periods", cal_length));
  end

  // Every task below starts and ends at a check. Inputs move late in a
  // cycle, each time followed by the next check.

  // hold RST_N low for a number of cycles, with MODE set at the same time
  task automatic hold_reset(input int cycles, input logic wide);
    late_in_cycle();
    rst_n = 1'b0;
    mode = wide;
    for (int i = 0; i < cycles; i++) begin
      next_cycle();
      check_idle("reset");
    end
  endtask

  // Release reset and run one calibration, checking every cycle against
  // the Operation table. Reset is pulled again in cycle abort_at (0 while
  // CAL has not risen yet, -1 never), after which the task returns.
  task automatic calibrate(input int abort_at, input logic wander, output logic [7:0] want_flp,
                           output logic aborted);
    logic [9:0] entry;
    int latency = 0;
    want_flp = 8'h00;
    aborted = 1'b0;

    late_in_cycle();
    rst_n = 1'b1;

    // wait for CAL, the release of reset is synchronised to CLK
    next_cycle();
    while (cal !== 1'b1) begin
      check_idle("before CAL");
      latency++;
      if (latency > MAX_LATENCY) begin
        fail($sformatf("CAL not high %0d cycles after RST_N rose", latency));
        aborted = 1'b1;
        return;
      end
      if (abort_at == 0) begin
        late_in_cycle();
        rst_n = 1'b0;
        next_cycle();
        check_idle("reset before CAL");
        aborted = 1'b1;
        return;
      end
      next_cycle();
    end

    for (int cycle = 1; cycle <= CYCLES; cycle++) begin
      entry = operation(cycle);
      check($sformatf("cycle %0d", cycle), entry[7:0], want_flp, 1'b1, 1'b0);

      if (cycle == abort_at || abort_at == 0 && cycle == 1) begin
        late_in_cycle();
        rst_n = 1'b0;
        next_cycle();
        check_idle($sformatf("reset in cycle %0d", cycle));
        aborted = 1'b1;
        return;
      end
      if (wander) begin
        late_in_cycle();
        mode = ~mode;
      end

      next_cycle();

      // decision against the sign of the group's offset, away from the edge
      if (decision !== 1'b0 && decision !== 1'b1)
        fail($sformatf("cycle %0d: CMP is %b at the sampling edge", cycle, decision));
      else if ((decision_current - edge_current) > MARGIN * gm_of(entry[7:0]) ||
               (decision_current - edge_current) < -MARGIN * gm_of(entry[7:0])) begin
        decisions_checked++;
        if (decision !== (decision_current > edge_current))
          fail($sformatf("cycle %0d: CMP %b for a group current of %0.4g nA", cycle, decision,
                         decision_current * 1e9));
      end

      // apply the table
      if (decision !== entry[8]) begin
        if (entry[9]) want_flp = want_flp ^ entry[7:0];
        else want_flp = want_flp | entry[7:0];
      end
    end

    check("after cycle 14", mode_slices(mode), want_flp, 1'b0, 1'b1);
    calibrations++;
  endtask

  // Watch the outputs after DONE, with random CMP bits and MODE changes.
  task automatic after_done(input int cycles, input logic [7:0] want_flp);
    watch = 1'b1;
    scramble = 1'b1;
    for (int i = 0; i < cycles; i++) begin
      late_in_cycle();
      scramble_bit = uniform() < 0.5;
      if (uniform() < 0.3) begin
        mode_moving = 1'b1;
        mode = ~mode;
        #1;
        mode_moving = 1'b0;
      end
      next_cycle();
      check("after DONE", mode_slices(mode), want_flp, 1'b0, 1'b1);
    end
    watch = 1'b0;
    scramble = 1'b0;
  endtask

  // Draws: hand-picked cases first, each in both modes (every offset zero,
  // every slice at the comparator's edge, all positive, all negative, all on
  // their target, all against it), then random ones.
  localparam int HAND = 6;

  task automatic draw(input int index);
    int kind = index < 2 * HAND ? index / 2 : -1;
    real size;
    for (int k = 0; k < 8; k++) begin
      gm[k] = GM * (1.0 + GM_SPREAD * normal());
      if (gm[k] < 0.5 * GM) gm[k] = 0.5 * GM;
      size = normal();
      if (size < 0.0) size = -size;
      case (kind)
        0: offset[k] = 0.0;
        1: offset[k] = edge_current / gm[k];
        2: offset[k] = SIGMA * (0.05 + size);
        3: offset[k] = -SIGMA * (0.05 + size);
        4: offset[k] = (k % 2 == 0 ? 1.0 : -1.0) * SIGMA;
        5: offset[k] = (k % 2 == 0 ? -1.0 : 1.0) * SIGMA;
        default: offset[k] = SIGMA * normal();
      endcase
    end
    ->draw_changed;
  endtask

  // bisect the group current at which CMP turns high
  localparam real PROBE_RANGE = 10e-9;
  localparam int  PROBE_STEPS = 40;

  task automatic find_edge();
    real low = -PROBE_RANGE, high = PROBE_RANGE;
    // let the probe see one whole low half in calibration first
    probe_cal = 1'b1;
    next_cycle();
    for (int step = -2; step < PROBE_STEPS; step++) begin
      probe_current = step == -2 ? low : step == -1 ? high : (low + high) / 2;
      next_cycle();
      if (probe_cmp !== 1'b0 && probe_cmp !== 1'b1)
        fail($sformatf("probe CMP is %b at %0.4g nA", probe_cmp, probe_current * 1e9));
      else if (step == -2 && probe_cmp !== 1'b0)
        fail($sformatf("CMP high at %0.4g nA", low * 1e9));
      else if (step == -1 && probe_cmp !== 1'b1)
        fail($sformatf("CMP low at %0.4g nA", high * 1e9));
      else if (step >= 0 && probe_cmp === 1'b1) high = probe_current;
      else if (step >= 0) low = probe_current;
    end
    edge_current = (low + high) / 2;
    probe_cal = 1'b0;
    $display("logic: comparator edge at %0.4g pA", edge_current * 1e12);
  endtask

  initial begin
    int total;
    logic [7:0] want_flp;
    logic aborted;
    logic random_draw;
    logic wide;
    int abort_at;

    total = 2 * HAND + DRAWS;
    $display("logic: %0d draws from seed %0d, %0d hand-picked cases", DRAWS, SEED, 2 * HAND);
    find_edge();

    for (int index = 0; index < total; index++) begin
      random_draw = index >= 2 * HAND;
      abort_at = -1;
      draw(index);
      if (random_draw && index % 3 == 0) abort_at = $unsigned($random(seed)) % (CYCLES + 1);
      wide = random_draw ? uniform() < 0.5 : index % 2;

      // Each draw starts from reset, which must clear FLP from the last
      // draw's DONE state.
      hold_reset(1 + $unsigned($random(seed)) % 3, wide);

      if (abort_at >= 0) begin
        calibrate(abort_at, 1'b0, want_flp, aborted);
        if (!aborted) fail($sformatf("calibration ran past cycle %0d", abort_at));
        restarts++;
        hold_reset(1 + $unsigned($random(seed)) % 2, wide);
      end

      calibrate(-1, random_draw && index % 4 == 1, want_flp, aborted);
      if (!aborted) after_done(random_draw && index % 50 == 7 ? LONG_WATCH : 3, want_flp);

      if ((index + 1) % (total / 10) == 0)
        $display("logic: draw %0d of %0d, %0d checks, %0d failures", index + 1, total, checks,
                 failures);
    end

    if (calibrations != total) fail($sformatf("%0d calibrations ended of %0d", calibrations, total));
    $display("logic: %0d calibrations, %0d restarts, %0d checks, %0d decisions checked",
             calibrations, restarts, checks, decisions_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
