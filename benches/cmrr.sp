Escalo common-mode rejection at 50 Hz
.include ip/escalo.spice

* 10 us supply ramp from zero, so no node starts where a floating operating point left it
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 100 mV 50 Hz common mode and 1 mV 150 Hz differential, 10 kOhm per side
vcm cms 0 dc {vdd/2} sin({vdd/2} 0.1 50)
* The differential tone starts as SETTLE falls, because FAST takes up any signal below a few
* hundred Hz and would leave the tone's value at its release as an offset.
vinp inps cms dc 0 sin(0 0.5m 150 2m)
vinn inns cms dc 0 sin(0 -0.5m 150 2m)
rinp inps inp 10k
rinn inns inn 10k

vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
* SETTLE held from 0.5 ms to 2 ms, after the reset, as the datasheet's power-up asks, so the servo
* takes up its own offset, which a mismatch sample passes to the input as the power-on clear ends
vsettle settle 0 pwl(0 0 0.5m 0 0.505m {vdd} 2m {vdd} 2.005m 0)

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(inp) v(inn) v(outp) v(outn)

* step control
* KLU, and a charge floor of 0.1 fC in the step control, because the driver cells' femtofarad nodes
* otherwise reject about one step in five at every clock edge. At tt neither moves a figure by a
* tenth of its margin (doc/runtime.md).
.options klu chgtol=1e-13

.control
set num_threads=1

* d_cosim loads the sequencer from the working folder
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
tran 1u 12.5m uic
write cmrr.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
