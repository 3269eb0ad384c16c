// almslice comparator in calibration

`timescale 1ns / 1ps

module almslice_comparator #(
    parameter real CO1   = 0.5e-12,  // one o1 node to ground, F
    parameter real RO1   = 1.0e12,   // o1p to o1n with the group enabled, Ohm
    parameter real GM2   = 3.0e-6,   // one stage-2 input device, S
    parameter real I2    = 100e-9,   // one stage-2 side, A
    parameter real VOS2  = 0.0,      // stage-2 offset referred to o1, V
    parameter real CL    = 4.5e-12,  // one output with the readout, F
    parameter real HYST  = 3.6e-3,   // readout hysteresis, full width, V
    parameter real SWING = 1.1,      // largest |OUTP - OUTN|, V
    parameter real STEP  = 0.5e-6    // integration step, s
) (
    input  logic clk,
    input  logic cal,
    input  real  group_current,
    output logic cmp
);

  realtime rise;   // last rising clk edge
  realtime fall;   // last falling clk edge
  logic    decision;
  real     delay;  // from the falling edge to the readout's last change, s

  initial begin
    cmp = 1'b0;
    rise = 0;
    fall = 0;
  end

  function real output_slope(input real o1);
    real drive;
    drive = GM2 * (o1 - VOS2) / (2.0 * I2);
    if (drive > 20.0)       output_slope = 2.0 * I2 / CL;
    else if (drive < -20.0) output_slope = -2.0 * I2 / CL;
    else                    output_slope = 2.0 * I2 * ((1.0 - $exp(-2.0 * drive)) / (1.0 + $exp(-2.0 * drive))) / CL;
  endfunction

  // Integrate one low half from equalized nodes: the group current charges
  // o1 (o1p - o1n), stage 2 drives OUTP - OUTN, and the readout follows it
  // with hysteresis. The loop stops once o1 has passed VOS2 on its way to
  // its final value with the readout already on that side, because the
  // outputs can then only move further the same way.
  task decide(input real low, output logic result, output real changed);
    real o1, out, target, settle, slope, next_slope, dt;
    int steps;
    steps = $rtoi(low / STEP + 0.5);
    if (steps < 1) steps = 1;
    dt = low / steps;
    settle = $exp(-2.0 * dt / (CO1 * RO1));
    target = 0.5 * group_current * RO1;
    o1 = 0.0;
    out = 0.0;
    result = cmp;
    changed = 0.0;
    slope = output_slope(o1);
    for (int k = 1; k <= steps; k++) begin
      o1 = target + (o1 - target) * settle;
      next_slope = output_slope(o1);
      out = out + 0.5 * (slope + next_slope) * dt;
      slope = next_slope;
      if (out > SWING)  out = SWING;
      if (out < -SWING) out = -SWING;
      if (out > 0.5 * HYST && !result) begin
        result = 1'b1;
        changed = k * dt;
      end else if (out < -0.5 * HYST && result) begin
        result = 1'b0;
        changed = k * dt;
      end
      if (target > VOS2 && o1 > VOS2 && result) break;
      if (target < VOS2 && o1 < VOS2 && !result) break;
    end
  endtask

  always @(posedge clk) begin
    if (cal && fall > rise && (($realtime - fall) > 1.01 * (fall - rise) || ($realtime - fall) < 0.99 * (fall - rise)))
      $fatal(1, "comparator: the low half of CLK differs from the high half");
    rise = $realtime;
  end

  // Decide at the falling edge in zero time. The low half is taken equal
  // to the high half just ended, and CMP changes when the readout does,
  // 1 ns before the rising edge at the latest so that the controller
  // samples it. The group current is taken at the falling edge, because
  // the controller changes the group only at the rising edge.
  always @(negedge clk) begin
    fall = $realtime;
    if (cal) begin
      decide((fall - rise) * 1e-9, decision, delay);
      if (decision != cmp) begin
        if (delay * 1e9 > (fall - rise) - 1.0) delay = ((fall - rise) - 1.0) * 1e-9;
        cmp <= #(delay * 1e9) decision;
      end
    end
  end

endmodule
