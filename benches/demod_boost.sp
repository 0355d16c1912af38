Escalo demodulator boost, schematic OTA and followers around it
.include ip/ota.spice
.include ip/buffer.spice

.param vdd=1.8
.param tclk=6.25u tedge=5n tchop={32*tclk}

* supply
vsupply vdd 0 {vdd}

* OTA driven open loop, which gives vcm and the follower bias
ibias ibias 0 100n
xota snp snn ovp ovn ovp ovn vcm0 vbn ibias vdd 0 ota
vodp snp vcm0 dc 0.1
vodn snn vcm0 dc -0.1

* tracked levels
* The control block sets vcm from the OTA's operating point. The levels swap at each
* chopper edge (c = 0 and 16), as the OTA output does for a DC input.
.param vcm=0.78 vswing=0.05
vstandp otap 0 pulse({vcm+vswing} {vcm-vswing} {16*tclk} {tedge} {tedge} {16*tclk-tedge} {tchop})
vstandn otan 0 pulse({vcm-vswing} {vcm+vswing} {16*tclk} {tedge} {tedge} {16*tclk-tedge} {tchop})
routp otap onp 1meg
routn otan onn 1meg

* demodulator and buffers
xdemod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd 0 demod
xbufp dp outp vbn vdd 0 buffer
xbufn dn outn vbn vdd 0 buffer
cloadp outp 0 10p
cloadn outn 0 10p

* phases of the 160 kHz clock, 32 clocks a chop period
vtrka trka 0 pulse(0 {vdd} {3*tclk} {tedge} {tedge} {12*tclk-tedge} {tchop})
vtrkab trkab 0 pulse({vdd} 0 {3*tclk} {tedge} {tedge} {12*tclk-tedge} {tchop})
vbsta bsta 0 pulse(0 {vdd} {16*tclk} {tedge} {tedge} {16*tclk-tedge} {tchop})
vrda rda 0 pulse(0 {vdd} {17*tclk} {tedge} {tedge} {14*tclk-tedge} {tchop})
vrdab rdab 0 pulse({vdd} 0 {17*tclk} {tedge} {tedge} {14*tclk-tedge} {tchop})
vtrkb trkb 0 pulse(0 {vdd} {19*tclk} {tedge} {tedge} {12*tclk-tedge} {tchop})
vtrkbb trkbb 0 pulse({vdd} 0 {19*tclk} {tedge} {tedge} {12*tclk-tedge} {tchop})
vbstb bstb 0 pulse({vdd} 0 {16*tclk} {tedge} {tedge} {16*tclk-tedge} {tchop})
vrdb rdb 0 pulse(0 {vdd} {33*tclk} {tedge} {tedge} {14*tclk-tedge} {tchop})
vrdbb rdbb 0 pulse({vdd} 0 {33*tclk} {tedge} {tedge} {14*tclk-tedge} {tchop})

.save v(onp) v(onn) v(dp) v(dn) v(vcm0) v(ovp) v(ovn)

.control
set num_threads=1
let failed = 0

* take vcm from the OTA
op
let level = v(vcm0)
if level < 0.4 or level > 1.2
  echo "boost: error, vcm $&level V out of range"
  quit 1
end
alterparam vcm = $&level
echo "boost: tracking level $&level V"

* track vcm +- 50 mV
* Bank A tracks at c = 14.5 and is read at c = 30.5 of the third chop period.
echo "boost: transient at vcm +- 50 mV"
reset
tran 1u 600u
let trackdiff = v(onp) - v(onn)
let readdiff = v(dp) - v(dn)
let tracked = -1
let held = -1
meas tran tracked find trackdiff at=490.625u
meas tran held find readdiff at=590.625u
if tracked <= 0 or held <= 0
  echo "boost: error, read or tracked level not measured"
  let failed = 1
else
  let boost = 20*log10(held/tracked)
  echo "boost_db = $&boost"
end

if failed = 1
  quit 1
end
.endc

.end
