// almslice controller reset test
`timescale 1ns/1ps

module almslice_cal_reset_tb #(
    parameter int  TRIALS = 300,
    parameter int  SEED = 2,
    parameter real SIGMA = 1e-3,
    parameter real GM = 3e-6,
    parameter real FCLK = 10e3
);

  localparam real PERIOD = 1e9 / FCLK;
  localparam int  REPORTED = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       mode = 1'b1;
  logic       cmp;
  logic [7:0] en;
  logic [7:0] flp;
  logic       cal;
  logic       done;

  real offset [0:7];
  real group_current;

  int  unknowns = 0;
  int  checks = 0;
  int  seed = SEED;

  almslice_cal controller (
      .clk  (clk),
      .rst_n(rst_n),
      .mode (mode),
      .cmp  (cmp),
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

  initial forever #(PERIOD / 2) clk = ~clk;

  always @(en, flp) begin
    group_current = 0.0;
    for (int k = 0; k < 8; k++)
      if (en[k] === 1'b1) group_current += (flp[k] === 1'b1 ? -GM : GM) * offset[k];
  end

  function automatic real uniform();
    return (($random(seed) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
  endfunction

  // random bits with random unknowns among them
  function automatic logic [7:0] scrambled();
    logic [7:0] value = $random(seed);
    logic [7:0] unknown = $random(seed) & $random(seed);
    for (int k = 0; k < 8; k++) if (unknown[k]) value[k] = 1'bx;
    return value;
  endfunction

  // count each output that holds an x or z bit
  task automatic check(input string where);
    checks++;
    if ($isunknown(en) || $isunknown(flp) || $isunknown(cal) || $isunknown(done)) begin
      if (unknowns < REPORTED)
        $display("UNKNOWN at %0.1f us, %s: EN %b FLP %b CAL %b DONE %b", $realtime / 1e3, where, en,
                 flp, cal, done);
      unknowns += $isunknown(en) + $isunknown(flp) + $isunknown(cal) + $isunknown(done);
    end
  endtask

  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic late_in_cycle();
    #(PERIOD * (0.35 + 0.3 * uniform()));
  endtask

  // Put random states, some of them unknown, into every register of the
  // controller, as a supply glitch or an upset might leave them. Force
  // takes static variables only.
  logic [1:0] upset_sync;
  logic [3:0] upset_step;
  logic [7:0] upset_group, upset_flp, upset_state;
  logic       upset_cal, upset_done;

  task upset();
    upset_sync = scrambled();
    upset_step = scrambled();
    upset_group = scrambled();
    upset_flp = scrambled();
    upset_state = scrambled();
    upset_cal = upset_state[0];
    upset_done = upset_state[1];
    force controller.reset_sync = upset_sync;
    force controller.step = upset_step;
    force controller.group = upset_group;
    force controller.flp = upset_flp;
    force controller.cal = upset_cal;
    force controller.done = upset_done;
    #1;
    release controller.reset_sync;
    release controller.step;
    release controller.group;
    release controller.flp;
    release controller.cal;
    release controller.done;
  endtask

  // Hold reset, let one clock pass, then check every cycle through a
  // whole calibration and a few cycles after DONE.
  task automatic reset_and_run(input string name);
    late_in_cycle();
    rst_n = 1'b0;
    next_cycle();
    check({name, ", in reset"});
    late_in_cycle();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 20; cycle++) begin
      next_cycle();
      check({name, ", after reset"});
    end
    if (done !== 1'b1) $display("note: %s, DONE is %b 20 cycles after reset", name, done);
  endtask

  initial begin
    for (int k = 0; k < 8; k++) offset[k] = SIGMA * (2.0 * uniform() - 1.0);

    // power-up with every register unknown and RST_N low from the start
    rst_n = 1'b0;
    next_cycle();
    check("power-up, in reset");
    reset_and_run("power-up");

    // RST_N unknown at power-up, then low
    mode = 1'b0;
    rst_n = 1'bx;
    force controller.reset_sync = 2'bxx;
    force controller.flp = 8'hxx;
    #1;
    release controller.reset_sync;
    release controller.flp;
    next_cycle();
    reset_and_run("RST_N unknown at power-up");

    // random and unknown register states before reset
    for (int trial = 0; trial < TRIALS; trial++) begin
      late_in_cycle();
      mode = uniform() < 0.5;
      upset();
      for (int cycle = $unsigned($random(seed)) % 3; cycle > 0; cycle--) next_cycle();
      reset_and_run($sformatf("trial %0d", trial));
      if ((trial + 1) % (TRIALS / 10) == 0)
        $display("reset: trial %0d of %0d, %0d checks, %0d unknown outputs", trial + 1, TRIALS,
                 checks, unknowns);
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
