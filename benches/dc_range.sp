Escalo linear range for a differential DC input
.include ip/escalo.spice

* Stairs of differential DC input, each held 1.2 ms because the output's follower pole settles
* in about 1 ms: 0.5 mV steps to 3.5 mV in the high range, then RANGE falls at 10.4 ms and 2 mV
* steps run to 14 mV in the low range. Each step ramps in 10 us.
.param trange=10.4m

* supply and bias current drawn out of IBIAS
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* differential DC around VDD/2 through 10 kOhm per side
vmid mid 0 {vdd/2}
vstairs stairs 0 pwl(0m 0m 2m 0m 2.01m 0.5m 3.2m 0.5m 3.21m 1m 4.4m 1m 4.41m 1.5m 5.6m 1.5m 5.61m 2m 6.8m 2m
+ 6.81m 2.5m 8m 2.5m 8.01m 3m 9.2m 3m 9.21m 3.5m 10.4m 3.5m 10.41m 0m 12m 0m 12.01m 2m 13.2m 2m
+ 13.21m 4m 14.4m 4m 14.41m 6m 15.6m 6m 15.61m 8m 16.8m 8m 16.81m 10m 18m 10m 18.01m 12m 19.2m 12m
+ 19.21m 14m)
einp inps mid stairs 0 0.5
einn inns mid stairs 0 -0.5
rinp inps inp 10k
rinn inns inn 10k

* 160 kHz clock with 5 ns edges, reset released after 60 us, low range from trange, SETTLE low
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd} {trange} {vdd} {trange + 5n} 0)
vsettle settle 0 0

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(inp) v(inn) v(outp) v(outn)
.options klu chgtol=1e-13

.control
set num_threads=1

* d_cosim loads the sequencer from the working folder
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
tran 1u 20.4m uic
write dc_range.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
