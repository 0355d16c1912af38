Escalo start-up from a 10 us supply ramp
.include ip/escalo.spice

vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* inputs at rest
vinp inps 0 {vdd/2}
vinn inns 0 {vdd/2}
rinp inps inp 10k
rinn inns inn 10k

vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
vsettle settle 0 0

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(xdut.onp) v(xdut.onn) v(xdut.snp) v(xdut.snn) v(xdut.vbn) v(xdut.vcm) i(vdd)

* step control
* KLU, and a charge floor of 0.1 fC in the step control, because the driver cells' femtofarad nodes
* otherwise reject about one step in five at every clock edge. At tt neither moves a figure by a
* tenth of its margin (doc/runtime.md).
.options klu chgtol=1e-13

.control
set num_threads=1

* d_cosim loads the sequencer from the working folder
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
* Twice the 1000 us limit: on the 3 ms records of a sign-off run of commit 90d3ac8, each node's
* settling read the same from the first 1.6 ms, against its last chop period there.
tran 1u 2m uic
write startup.raw v(xdut.onp) v(xdut.onn) v(xdut.snp) v(xdut.snn) v(xdut.vbn) v(xdut.vcm) i(vdd)
.endc
.end
