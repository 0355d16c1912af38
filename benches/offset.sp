Escalo input offset and zero-input ripple
.include ip/escalo.spice

* One transient steps the DC input from zero to +0.5 mV, because d_cosim cannot load the sequencer
* a second time in one ngspice run. The zero step lasts 3.1 ms, which holds the power-up, the reset
* and SETTLE, and the +0.5 mV step 1 ms.

* 10 us supply ramp from zero, so no node starts where a floating operating point left it
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* differential DC input through 10 kOhm per side
vmid mid 0 {vdd/2}
vstep step 0 pwl(0 0 3.1m 0 3.101m 0.5m)
einp inps mid step 0 0.5
einn inns mid step 0 -0.5
rinp inps inp 10k
rinn inns inn 10k

vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
* SETTLE held from 0.5 ms to 2.2 ms, after the reset, as the datasheet's power-up asks
* The servo's own offset is passed to the summing nodes as the power-on clear ends, where it reads
* at the input as 0.3 of the integrator's offset until the servo's loop takes it up; in normal mode
* that takes tens of seconds, and in FAST a millisecond or two.
vsettle settle 0 pwl(0 0 0.5m 0 0.505m {vdd} 2.2m {vdd} 2.205m 0)

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(outp) v(outn)

* step control
* KLU, and a charge floor of 0.1 fC in the step control, because the driver cells' femtofarad nodes
* otherwise reject about one step in five at every clock edge. At tt neither moves a figure by a
* tenth of its margin (doc/runtime.md).
.options klu chgtol=1e-13

.control
set num_threads=1

* d_cosim loads the sequencer from the working folder
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
tran 1u 4.1m uic
write offset.raw v(outp) v(outn)
.endc
.end
