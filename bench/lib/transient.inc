* almslice transient after power-up calibration
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/spice/almslice_core.spice
.include $ROOT/spice/almslice.spice
.include $ROOT/bench/lib/measure_gain.inc
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
.option method=trap reltol=1e-4

* Take gmin at 1e-14, as op and ac do, because with the default the
* operating point of the extracted array at tt failed every gmin and source
* step, with every slice disabled before the controller's first step.
.option gmin=1e-14

* supply and bias
* The supply is fed through 1 mOhm, as in the startup testbench, which with
* 10 Ohm and 100 pF of decoupling stops with a timestep too small at ss_cold
* near the power-up release; the tran testbench ran 4 ms at tt with 10 Ohm.
VSUP vsup 0 {vdd}
RSUP vsup vdd 1m
IBIAS ibias 0 100n

.include $ROOT/bench/lib/logic_inputs.inc

* differential input through 1 kOhm a side
VINP sinp 0 SIN({vdd / 2} {vsig / 2} {fsig})
VINN sinn 0 SIN({vdd / 2} {-vsig / 2} {fsig})
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier and loads
xdut vdd 0 inp inn outp outn ibias clk rst_n mode done almslice
CLP outp 0 4.5p
CLN outn 0 4.5p

* run to the end of the gain window
.tran 1u {tstop} 0 10u

.control
set num_threads=1

* Restore the transient tolerance, because a d_cosim instance lowers trtol to 1.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(done) v(xdut.cal) v(xdut.xcore.xamp.vcmo) i(vsup)
save v(gos) v(goc) v(gis) v(gic) v(xdut.xcore.xamp.o1p) v(xdut.xcore.xamp.o1n)
save v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn)
run
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(outp) v(outn) v(xdut.xcore.xamp.vcmo) v(xdut.cal) v(done)
wrdata internal.txt v(xdut.xcore.xamp.o1p) v(xdut.xcore.xamp.o1n) v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn)

* Quit here, because batch mode would run the .tran line a second time.
quit
.endc
