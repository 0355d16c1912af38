Escalo power-up through reset with the tone running
.include ip/escalo.spice

* 10 us supply ramp, reset released 50 us later
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 1 mV peak at 100 Hz through 10 kOhm per side, electrodes held at the nominal mid-supply
vinp inps 0 dc {vdd/2} sin({vdd/2} 0.5m 100)
vinn inns 0 dc {vdd/2} sin({vdd/2} -0.5m 100)
rinp inps inp 10k
rinn inns inn 10k

* 160 kHz clock with 5 ns edges, held low until the supply is up
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
vsettle settle 0 0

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
tran 1u 12m uic
write powerup.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
