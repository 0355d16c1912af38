Escalo acquisition of a 300 mV electrode offset in FAST
.include ip/escalo.spice

* The offset steps in at 2 ms with SETTLE held from the same edge; the servo starts where the
* power-on clear left it, at vcm, with no preset.
.param offset=0.3 toffset=2m

vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 1 mV peak at 100 Hz through 10 kOhm per side, the offset stepped in over 1 us
vmid mid 0 {vdd/2}
btone tone 0 v = 0.5m*sin(2*pi*100*time) + 0.5*{offset}*min(max((time - toffset)/1u, 0), 1)
einp inps mid tone 0 1
einn inns mid tone 0 -1
rinp inps inp 10k
rinn inns inn 10k

vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
vsettle settle 0 pwl(0 0 {toffset} 0 {toffset + 5n} {vdd})

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(inp) v(inn) v(outp) v(outn) v(xdut.vsp) v(xdut.vsn)
.options klu chgtol=1e-13

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
tran 1u 80m uic
write acquire.raw v(inp) v(inn) v(outp) v(outn) v(xdut.vsp) v(xdut.vsn)
.endc
.end
