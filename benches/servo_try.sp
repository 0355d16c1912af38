Escalo servo trial
.include ip/escalo.spice
.param offset=0.3 toffset=2m tsettle=3m
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n
vmid mid 0 {vdd/2}
btone tone 0 v = 0.5m*sin(2*pi*100*time) + 0.5*{offset}*min(max((time - toffset)/1u, 0), 1)
einp inps mid tone 0 1
einn inns mid tone 0 -1
rinp inps inp 10k
rinn inns inn 10k
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
vsettle settle 0 pwl(0 0 {toffset} 0 {toffset + 5n} {vdd} {toffset + tsettle} {vdd} {toffset + tsettle + 5n} 0)
xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p
vpreset preset 0 pwl(0 0 {toffset} 0 {toffset + 5n} 1 {toffset + 20u} 1 {toffset + 20.005u} 0)
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e18
bpresetp presetp 0 v = v(xdut.vcm) - {offset}*5/3
bpresetn presetn 0 v = v(xdut.vcm) + {offset}*5/3
bpresetx presetx 0 v = (v(outp) + v(outn))/2
spresetp xdut.vsp presetp preset 0 preset_switch
spresetn xdut.vsn presetn preset 0 preset_switch
spresetxp xdut.xservo.xp presetx preset 0 preset_switch
spresetxn xdut.xservo.xn presetx preset 0 preset_switch
.options klu chgtol=1e-13
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/seq_cosim.vvp" seq_cosim.vvp
tran 1u 3.5m uic
write servo_try.raw v(inp) v(inn) v(outp) v(outn) v(xdut.vsp) v(xdut.vsn) v(xdut.onp) v(xdut.onn) v(xdut.fastb) v(xdut.joinb) v(xdut.trka) v(xdut.trkb) v(xdut.xservo.gp) v(xdut.xservo.cswp) v(xdut.xservo.xp) v(xdut.xservo.xn) v(xdut.pull)
.endc
.end
