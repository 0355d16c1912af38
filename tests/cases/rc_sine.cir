RC low-pass with a 1 kHz sine
* corner at 1 kHz, so the output is 3.01 dB down and 45 degrees behind
vin in 0 sin(0 1 1k)
r1 in out 1k
c1 out 0 159.155n

.control
set num_threads=1

* write the operating point first
op
set filetype=binary
write rc_sine_binary.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_sine_ascii.raw v(in) v(out) i(vin)

* append the transient as the last plot
tran 2u 3m 0 2u
set appendwrite
set filetype=binary
write rc_sine_binary.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_sine_ascii.raw v(in) v(out) i(vin)
.endc
.end
