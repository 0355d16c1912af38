Escalo channel gain, flatness, SINAD, ripple and power
.include ip/escalo.spice

* One transient holds four segments, because d_cosim cannot load the sequencer a second time
* in one ngspice run: high range at 100 Hz and 150 Hz, then RANGE falls and the low range
* runs at 100 Hz and 150 Hz. Each tone starts at zero phase on its segment's edge.
.param t150hi=6m thi=10.3333m t150lo=16.8333m

* supply and bias current drawn out of IBIAS
* 10 us supply ramp from zero, so no node starts where a floating operating point left it
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 1 mV peak differential at VDD/2 through 10 kOhm per side
vmid mid 0 {vdd/2}
btone tone 0 v = 0.5m*(time < t150hi ? sin(2*pi*100*time) : time < thi ? sin(2*pi*150*(time - t150hi)) : time < t150lo ? sin(2*pi*100*(time - thi)) : sin(2*pi*150*(time - t150lo)))
einp inps mid tone 0 1
einn inns mid tone 0 -1
rinp inps inp 10k
rinn inns inn 10k

* 160 kHz clock with 5 ns edges, reset released after 60 us, low range from thi, SETTLE low
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd} {thi} {vdd} {thi + 5n} 0)
vsettle settle 0 0

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(inp) v(inn) v(outp) v(outn) i(vdd)

* step control
* KLU, and a charge floor of 0.1 fC in the step control, because the driver cells' femtofarad nodes
* otherwise reject about one step in five at every clock edge. At tt neither moves a figure by a
* tenth of its margin (doc/runtime.md).
.options klu chgtol=1e-13

.control
set num_threads=1

* d_cosim loads the sequencer from the working folder
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp

* Pause at every simulated millisecond to print the progress, then resume. Each pause adds a
* few timepoints, and on a 2 ms run the output moved by under 0.1 uV and the CPU time by under 1%.
let record = 21.1667m
let progress = 1m
stop when time > $&progress
tran 1u 21.1667m uic
while progress < record
  let shown = 1e3 * progress
  echo "channel: simulated $&shown of 21.2 ms"
  let progress = progress + 1m
  delete all
  stop when time > $&progress
  resume
end
write channel.raw v(inp) v(inn) v(outp) v(outn) i(vdd)
.endc
.end
