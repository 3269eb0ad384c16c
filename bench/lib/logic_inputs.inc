* logic inputs through 1 kOhm with 10 ns edges
* CLK from the listed PWL, first rising edge at 0; the deck defines trst and wide.
.param tclk0=0
.include $ROOT/bench/lib/clock_pwl.inc
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 {trst} 0 {trst + 10n} {vdd})
RRST rsts rst_n 1k
VMODE modes 0 {wide * vdd}
RMODE modes mode 1k
