Divider swept downwards in DC
* halves its input, swept from 1 V down to -1 V
vin in 0 dc 0
r1 in out 1k
r2 out 0 1k

.control
set num_threads=1
dc vin 1 -1 -0.25
set filetype=binary
write divider_dc.raw v(in) v(out)
.endc
.end
