* OPERATING WAVEFORM
* The active window of the 1 us quench period, read by every transient bench.
.param t_on_ns = 400 period_ns = 1000
