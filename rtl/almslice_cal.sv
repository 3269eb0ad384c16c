// almslice calibration controller

module almslice_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       cmp,
    output logic [7:0] en,
    output logic [7:0] flp,
    output logic       cal,
    output logic       done
);

  localparam logic [3:0] LastStep = 4'd13;

  logic [1:0] reset_sync;
  logic       ready;
  logic [3:0] step;
  logic [7:0] group;
  logic [7:0] next_group;
  logic       target;
  logic [7:0] next_flp;

  // synchronise the release of reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ready = reset_sync[1];

  // group enabled in the step after this one
  always_comb begin
    next_group = 8'h00;
    if (step < 4'd7)        next_group = 8'h01 << (step + 4'd1);
    else if (step < 4'd11)  next_group = 8'h03 << (2 * (step - 4'd7));
    else if (step < 4'd13)  next_group = 8'h0F << (4 * (step - 4'd11));
  end

  // Even steps target a positive offset in all three phases (slice k,
  // pair j and quad q alike), so the target is the inverted step parity.
  assign target = ~step[0];

  // flip decision for the group measured in this step
  always_comb begin
    next_flp = flp;
    if (cmp != target) begin
      if (step < 4'd8) next_flp = flp | group;
      else             next_flp = flp ^ group;
    end
  end

  // sequence the 14 steps
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      cal   <= 1'b0;
      done  <= 1'b0;
      step  <= 4'd0;
      group <= 8'h00;
      flp   <= 8'h00;
    end else if (!cal && !done) begin
      cal   <= 1'b1;
      group <= 8'h01;
    end else if (cal) begin
      flp <= next_flp;
      if (step == LastStep) begin
        cal   <= 1'b0;
        done  <= 1'b1;
        group <= 8'h00;
      end else begin
        step  <= step + 4'd1;
        group <= next_group;
      end
    end
  end

  // enable the measured group, or the slices of the mode
  assign en = cal ? group : (mode ? 8'hFF : 8'h03);

endmodule
