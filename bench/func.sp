almslice func: one period of 2 mV at 100 Hz, 1 ms after calibration
.param wide=1
.param fclk=10k fsig=100 vsig=2m

* DONE rises 16 clock periods after the first clock edge past RST_N, at 1.8 ms
* and a few ns. The window opens 1.1 ms later, because the gain measures fail
* for a DONE less than 1 ms ahead of it, and spans one period of the input.
.param trst=120u tw0=2.9m tw1=12.9m tstop=12.9m
.include $ROOT/bench/lib/transient.inc
.end
