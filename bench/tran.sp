almslice tran: 2 mV at 100 Hz for 20 ms after power-up calibration
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/spice/almslice_core.spice
.include $ROOT/spice/almslice.spice
.include $ROOT/bench/lib/measure_gain.inc
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
.option method=trap reltol=1e-4 chgtol=1e-18 abstol=1e-15

* Trapezoidal integration with tight charge and current tolerances, because
* gear and the default tolerances stopped with a timestep too small at the
* chopper clock edges.

.param wide=1
.param fclk=10k fsig=100 vsig=2m
.param trst=120u tw0=10m tw1=20m tstop=20m

* supply and bias
* The supply is fed through 1 mOhm, not 10 Ohm, because ngspice stops with
* a timestep too small at the first clock edges when the supply node has 10 Ohm.
VSUP vsup 0 {vdd}
RSUP vsup vdd 1m
IBIAS ibias 0 100n

* logic inputs through 1 kOhm with 10 ns edges
VCLK clks 0 PULSE(0 {vdd} 0 10n 10n {0.5 / fclk - 10n} {1 / fclk})
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 {trst} 0 {trst + 10n} {vdd})
RRST rsts rst_n 1k
VMODE modes 0 {wide * vdd}
RMODE modes mode 1k

* differential input through 1 kOhm a side
VINP sinp 0 SIN({vdd / 2} {vsig / 2} {fsig})
VINN sinn 0 SIN({vdd / 2} {-vsig / 2} {fsig})
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier and loads
xdut vdd 0 inp inn outp outn ibias clk rst_n mode done almslice
CLP outp 0 4.5p
CLN outn 0 4.5p

* 20 ms run
.tran 1u {tstop} 0 10u

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(done) v(xdut.cal) i(vsup) v(gos) v(goc) v(gis) v(gic)
run
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(outp) v(outn) v(done)

* Quit here, because batch mode would run the .tran line a second time.
quit
.endc
.end
