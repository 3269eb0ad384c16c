almslice tran: 2 mV at 100 Hz for 20 ms after power-up calibration
.param wide=1
.param fclk=10k fsig=100 vsig=2m
.param trst=120u tw0=10m tw1=20m tstop=20m
.include $ROOT/bench/lib/transient.inc
.end
