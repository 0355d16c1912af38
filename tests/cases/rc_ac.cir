RC low-pass in AC
* corner at 1 kHz
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155n

.control
set num_threads=1
ac dec 10 10 100k
set filetype=binary
write rc_ac_binary.raw v(in) v(out)
set filetype=ascii
write rc_ac_ascii.raw v(in) v(out)
.endc
.end
