almslice psrr: supply rejection at 200 Hz after power-up calibration
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/spice/almslice_core.spice
.include $ROOT/spice/almslice.spice
.include $ROOT/bench/lib/measure_psrr.inc
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
* Integrate with gear and bound the step at 1 us (the .tran line), as mc_cal
* does: trapezoidal runs stopped with a timestep too small in the clock's
* release chain after CAL falls on both samples of a run at ss_cold.
.option method=gear reltol=1e-4

* Take gmin at 1e-14, as the other transients do, because with the default
* the operating point of the extracted array failed every gmin and source step.
.option gmin=1e-14

* DONE comes 16 clock periods after the first rising CLK edge past RST_N
* (CAL rises on the third edge and lasts 14 periods), so the windows are
* placed from that count. The supply window starts tsettle after DONE, plus
* 2 us for the logic delay, and the gain window follows it.
.param wide=1
.param fclk=10k fsup=200 vtone=20m vsig=2m
.param trst=120u tsettle=1m
.param tdone={ceil(trst * fclk) / fclk + 16 / fclk}
.param ts0={tsettle + tdone + 2u} tg0={ts0 + 1 / fsup} tstop={tg0 + 1 / fsup + 2u}

* supply with one period of the tone, fed through 1 mOhm as in tran
VSUP vsup 0 {vdd}
VTON vton vsup SIN(0 {vtone} {fsup} {ts0})
VTOFF vtoff vton SIN(0 {-vtone} {fsup} {ts0 + 1 / fsup})
RSUP vtoff vdd 1m
IBIAS ibias 0 100n

.include $ROOT/bench/lib/logic_inputs.inc

* differential input from the gain window on, through 1 kOhm a side
VINP sinp 0 SIN({vdd / 2} {vsig / 2} {fsup} {tg0})
VINN sinn 0 SIN({vdd / 2} {-vsig / 2} {fsup} {tg0})
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier and loads
xdut vdd 0 inp inn outp outn ibias clk rst_n mode done almslice
CLP outp 0 4.5p
CLN outn 0 4.5p

* run to the end of the gain window
.tran 1u {tstop} 0 1u

.control
set num_threads=1

* Restore the transient tolerance, because a d_cosim instance lowers trtol to 1.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(vdd) v(done) v(xdut.cal) v(xdut.xcore.xamp.vcmo)
save v(pos) v(poc) v(pvs) v(pvc) v(pis) v(pic)
save v(xdut.xcore.xamp.o1p) v(xdut.xcore.xamp.o1n) v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn)
run
rusage time
rusage traniter
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(outp) v(outn) v(xdut.xcore.xamp.vcmo) v(xdut.cal) v(done) v(vdd)
wrdata internal.txt v(xdut.xcore.xamp.o1p) v(xdut.xcore.xamp.o1n) v(xdut.xcore.xamp.vgp) v(xdut.xcore.xamp.vgn)

* Quit here, because batch mode would run the .tran line a second time.
quit
.endc
.end
