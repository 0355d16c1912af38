Escalo power-up through reset with the tone running, then an electrode offset taken up by the servo
.include ip/escalo.spice

* electrode offset of the servo segment, stepped in at toffset
.param offset=0.3 toffset=6.5m tsettle=3m

* 10 us supply ramp, reset released 50 us later
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 1 mV peak at 100 Hz through 10 kOhm per side, electrodes at mid-supply, offset stepped in 1 us
* The tone pauses while SETTLE is held and restarts at zero phase as it falls, because FAST takes up
* any signal below a few hundred Hz and would keep the tone's value at its release as an offset.
vmid mid 0 {vdd/2}
btone tone 0 v = 0.5m*(time < toffset ? sin(2*pi*100*time) : time < toffset + tsettle ? 0 : sin(2*pi*100*(time - toffset - tsettle))) + 0.5*{offset}*min(max((time - toffset)/1u, 0), 1)
einp inps mid tone 0 1
einn inns mid tone 0 -1
rinp inps inp 10k
rinn inns inn 10k

* 160 kHz clock with 5 ns edges, held low until the supply is up
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})

* SETTLE held for tsettle from the offset step
vsettle settle 0 pwl(0 0 {toffset} 0 {toffset + 5n} {vdd} {toffset + tsettle} {vdd} {toffset + tsettle + 5n} 0)

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

* servo preset
* A whole acquisition of the offset takes tens of milliseconds, which this bench cannot afford, so a
* bench switch sets the servo outputs for 20 us to the level that cancels the offset with the nominal
* capacitors (C_in / C_s = 10 / 3 around vcm) and joins the integrator's inputs at the channel
* outputs' mean. SETTLE then takes up what the parasitics and mismatch leave.
vpreset preset 0 pwl(0 0 {toffset} 0 {toffset + 5n} 1 {toffset + 20u} 1 {toffset + 20.005u} 0)
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e18
bpresetp presetp 0 v = v(xdut.vcm) - {offset}*5/3
bpresetn presetn 0 v = v(xdut.vcm) + {offset}*5/3
bpresetx presetx 0 v = (v(outp) + v(outn))/2
spresetp xdut.vsp presetp preset 0 preset_switch
spresetn xdut.vsn presetn preset 0 preset_switch
spresetxp xdut.xservo.xp presetx preset 0 preset_switch
spresetxn xdut.xservo.xn presetx preset 0 preset_switch

.save v(inps) v(inns) v(outp) v(outn) v(xdut.vsp) v(xdut.vsn)

* step control
* KLU, and a charge floor of 0.1 fC in the step control, because the driver cells' femtofarad nodes
* otherwise reject about one step in five at every clock edge. At tt neither moves a figure by a
* tenth of its margin (doc/runtime.md).
.options klu chgtol=1e-13

.control
set num_threads=1

* d_cosim loads the sequencer from the working folder
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
tran 1u 14.5m uic
write powerup.raw v(inps) v(inns) v(outp) v(outn) v(xdut.vsp) v(xdut.vsn)
.endc
.end
