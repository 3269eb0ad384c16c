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
    parameter real STEP  = 0.1e-6    // integration step, s
) (
    input  logic clk,
    input  logic cal,
    input  real  group_current,
    output logic cmp
);

  real o1;      // o1p - o1n
  real out;     // OUTP - OUTN
  real settle;  // decay of o1 over one step
  real target;
  real slope;
  real next_slope;

  initial begin
    cmp = 1'b0;
    o1  = 0.0;
    out = 0.0;
    settle = $exp(-2.0 * STEP / (CO1 * RO1));
  end

  function real output_slope(input real o1_now);
    real drive;
    drive = GM2 * (o1_now - VOS2) / (2.0 * I2);
    if (drive > 20.0)       output_slope = 2.0 * I2 / CL;
    else if (drive < -20.0) output_slope = -2.0 * I2 / CL;
    else                    output_slope = 2.0 * I2 * ((1.0 - $exp(-2.0 * drive)) / (1.0 + $exp(-2.0 * drive))) / CL;
  endfunction

  // equalize o1 and the outputs while CLK is high
  always @(posedge clk) begin
    o1  = 0.0;
    out = 0.0;
  end

  // integrate the low half and let the readout follow the outputs
  // The group current stays constant through the low half, because the
  // controller changes the group only at the rising edge.
  always @(negedge clk) begin
    if (cal) begin
      o1  = 0.0;
      out = 0.0;
      target = 0.5 * group_current * RO1;
      slope = output_slope(o1);
      while (!clk && cal) begin
        #(STEP * 1.0e9);
        if (clk) break;
        o1 = target + (o1 - target) * settle;
        next_slope = output_slope(o1);
        out = out + 0.5 * (slope + next_slope) * STEP;
        slope = next_slope;
        if (out > SWING)  out = SWING;
        if (out < -SWING) out = -SWING;
        if (out > 0.5 * HYST)       cmp = 1'b1;
        else if (out < -0.5 * HYST) cmp = 1'b0;
      end
    end
  end

endmodule
