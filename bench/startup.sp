almslice startup: supply ramp from zero, then calibration
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/spice/almslice_core.spice
.include $ROOT/spice/almslice.spice
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
.option method=trap reltol=1e-4

.param wide=1
* The run ends at 2 ms, during calibration and before CAL falls, because the
* transient with the transistor clock stops a few microseconds after CAL
* falls (design failures, Second-cut transient stops at clock edges). The
* calibration length is counted by the func testbench.
.param fclk=10k tramp=10u trst=400u tstop=2m

* supply ramp
* Every source starts at zero and the run starts from zero (uic), so no node
* holds a start value. The 10 us ramp is written in steps of 0.5 us, because
* each corner of the PWL restarts the time step, and a single straight ramp
* stopped with a timestep too small near 2 us.
VSUP vsup 0 PWL(0 0 1u 0 1.5u {0.05 * vdd} 2u {0.10 * vdd} 2.5u {0.15 * vdd} 3u {0.20 * vdd} 3.5u {0.25 * vdd} 4u {0.30 * vdd} 4.5u {0.35 * vdd} 5u {0.40 * vdd} 5.5u {0.45 * vdd} 6u {0.50 * vdd} 6.5u {0.55 * vdd} 7u {0.60 * vdd} 7.5u {0.65 * vdd} 8u {0.70 * vdd} 8.5u {0.75 * vdd} 9u {0.80 * vdd} 9.5u {0.85 * vdd} 10u {0.90 * vdd} 10.5u {0.95 * vdd} 11u {1.00 * vdd})
RSUP vsup vdd 1m
IBIAS ibias 0 PWL(0 0 1u 0 {1u + tramp} 100n)

* logic inputs through 1 kOhm with 10 ns edges, clock after the ramp
* CLK from the listed PWL, first rising edge at 20 us
.param tclk0=20u
.include $ROOT/bench/lib/clock_pwl.inc
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 {trst} 0 {trst + 10n} {vdd})
RRST rsts rst_n 1k
VMODE modes 0 PWL(0 0 1u 0 {1u + tramp} {wide * vdd})
RMODE modes mode 1k

* inputs at rest, at half the rising supply
VINP sinp 0 PWL(0 0 1u 0 {1u + tramp} {vdd / 2})
RINP sinp inp 1k
RINN sinp inn 1k

* amplifier and loads
xdut vdd 0 inp inn outp outn ibias clk rst_n mode done almslice
CLP outp 0 4.5p
CLN outn 0 4.5p

* start of calibration
.meas tran cal_start when v(xdut.cal)={vdd / 2} rise=1

.tran 1u {tstop} 0 2u uic

.control
set num_threads=1

* Restore the transient tolerance, because a d_cosim instance lowers trtol to 1.
set xtrtol=7
save v(vdd) v(rst_n) v(outp) v(outn) v(done) v(xdut.cal)
save v(xdut.xcore.xamp.o1p) v(xdut.xcore.xamp.o1n) v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn)
save v(xdut.xcore.xamp.vcmi) v(xdut.xcore.xamp.vcn) v(xdut.xcore.xamp.vcp) v(xdut.xcore.xamp.vb2)
save v(xdut.xcore.xamp.vcmo) v(xdut.xcore.xamp.vrb) v(xdut.xcore.xamp.vbn) v(xdut.xcore.xamp.vbp)
* CALV and the phase lines time the power-up release and the blanking
save v(xdut.xcore.xamp.calv) v(xdut.xcore.xamp.pi1) v(xdut.xcore.xamp.pi2) v(xdut.xcore.xamp.po1) v(xdut.xcore.xamp.po2)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(rst_n) v(outp) v(outn) v(xdut.xcore.xamp.o1p) v(xdut.xcore.xamp.o1n) v(xdut.xcore.xamp.vcmi) v(xdut.xcore.xamp.vcn) v(xdut.xcore.xamp.vcp) v(xdut.xcore.xamp.vb2) v(xdut.xcore.xamp.vcmo) v(xdut.xcore.xamp.vrb) v(xdut.xcore.xamp.vbn) v(xdut.xcore.xamp.vbp) v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn) v(xdut.xcore.xamp.calv) v(xdut.xcore.xamp.pi1) v(xdut.xcore.xamp.pi2) v(xdut.xcore.xamp.po1) v(xdut.xcore.xamp.po2)
wrdata outputs.txt v(outp) v(outn) v(xdut.xcore.xamp.vcmo) v(xdut.cal) v(done) v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn)

* Quit here, because batch mode would run the .tran line a second time.
quit
.endc
.end
