Escalo loop stability, gain and headroom

* supply and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n

* inputs at VDD/2 through the source impedance
vinp inps 0 {vdd/2}
vinn inns 0 {vdd/2}
rinp inps inp 10k
rinn inns inn 10k

* static phases: chopper in PH1, range and demodulator set by the control script
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vrng rng 0 {vdd}
vrngb rngb 0 0
vrstb rstb 0 {vdd}
vpullb pullb 0 {vdd}
vtrka trka 0 {vdd}
vtrkab trkab 0 0
vtrkb trkb 0 0
vtrkbb trkbb 0 {vdd}
vrda rda 0 0
vrdab rdab 0 {vdd}
vrdb rdb 0 0
vrdbb rdbb 0 {vdd}
vbsta bsta 0 0
vbstb bstb 0 0

* servo chopper in PH1, servo held in its power-on clear, which gives it an operating point
* The clear holds each servo output on vcm through a switch, beside the 20 pF across the outputs,
* so C_s loads the summing nodes as it does in operation.
vsph1 sph1 0 {vdd}
vsph1b sph1b 0 0
vsph2 sph2 0 0
vsph2b sph2b 0 {vdd}
vsht sht 0 0
vshtb shtb 0 {vdd}
vservo_pull servo_pull 0 {vdd}
vservo_pullb servo_pullb 0 0
vjoinb joinb 0 0
vfastb fastb 0 {vdd}

* channel front with the loop broken at the OTA outputs
xfront inp inn snp snn lp ln ph1 ph1b ph2 ph2b rng rngb rstb pullb vcm vdd 0
+ vsp vsn sph1 sph1b sph2 sph2b sht shtb front
xota snp snn op on lp ln vcm vbn ibias vdd 0 ota
vip lp op dc 0 ac 0
vin ln on dc 0 ac 0
iip 0 lp dc 0 ac 0
iin 0 ln dc 0 ac 0

* demodulator and buffers as the load
xdemod lp ln dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd 0 demod
xbufp dp outp vbn vdd 0 buffer
xbufn dn outn vbn vdd 0 buffer
cloadp outp 0 10p
cloadn outn 0 10p
xservo outp outn vsp vsn joinb fastb servo_pull servo_pullb trka trkab trkb trkbb vcm vbn ibias vdd 0 servo

* headroom replicas
* The extracted OTA renames and splits its devices, so no device of it can be probed. Each replica
* is one finger of a stacked device, with every terminal copied from the OTA's node voltages, so
* its VDSAT is the schematic device's at this corner and operating point.
ehp_s hp_s 0 xota.sp 0 1
xhpt hp_s ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
ehp1_d hp1_d 0 xota.xp1 0 1
ehp2_d hp2_d 0 xota.xp2 0 1
xhp1 hp1_d snp hp_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xhp2 hp2_d snn hp_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
ehpc_g hpc_g 0 xota.ycas 0 1
ehpc1_d hpc1_d 0 on 0 1
ehpc2_d hpc2_d 0 op 0 1
xhpc1 hpc1_d hpc_g hp1_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xhpc2 hpc2_d hpc_g hp2_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
ehn_s hn_s 0 xota.sn 0 1
ehn1_d hn1_d 0 xota.xn1 0 1
ehn2_d hn2_d 0 xota.xn2 0 1
xhn1 hn1_d snp hn_s 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xhn2 hn2_d snn hn_s 0 sky130_fd_pr__nfet_01v8 w=4 l=4
ehnc_g hnc_g 0 xota.vbcn 0 1
xhnc1 hpc1_d hnc_g hn1_d 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xhnc2 hpc2_d hnc_g hn2_d 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xhnt hn_s vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4

.control
set num_threads=1
* worst figures, kept in variables because vectors vanish with their plots
set pm_hi = 999
set pm_lo = 999
set pm_cm = 999
set a0 = 999
set headroom = 999

* condition lists: range (1 high), track load (1) or gap (0), output offset in V
let ranges = vector(2)
let ranges[0] = 1
let ranges[1] = 0
let loads = vector(2)
let loads[0] = 1
let loads[1] = 0
let offsets = vector(3)
let offsets[0] = 0
let offsets[1] = 0.05
let offsets[2] = -0.05

let ir = 0
while ir < 2
  let il = 0
  while il < 2
    let io = 0
    while io < 3
      let rv = ranges[ir]
      let lv = loads[il]
      let ov = offsets[io]

      * set range, load and offset
      op
      let vsup = v(vdd)
      let hi = rv*vsup
      let lo = vsup - hi
      alter vrng dc = $&hi
      alter vrngb dc = $&lo
      let tk = lv*vsup
      let tkb = vsup - tk
      alter vtrka dc = $&tk
      alter vtrkab dc = $&tkb
      alter vip dc = $&ov
      let mov = -ov
      alter vin dc = $&mov

      * headroom of the OTA at this operating point, from the replicas
      op
      let h1 = abs(@m.xhpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhpt.msky130_fd_pr__pfet_01v8[vdsat])
      let h2 = abs(@m.xhp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let h3 = abs(@m.xhp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let h4 = abs(@m.xhpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let h5 = abs(@m.xhpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let h6 = @m.xhn1.msky130_fd_pr__nfet_01v8[vds] - @m.xhn1.msky130_fd_pr__nfet_01v8[vdsat]
      let h7 = @m.xhn2.msky130_fd_pr__nfet_01v8[vds] - @m.xhn2.msky130_fd_pr__nfet_01v8[vdsat]
      let h8 = @m.xhnc1.msky130_fd_pr__nfet_01v8[vds] - @m.xhnc1.msky130_fd_pr__nfet_01v8[vdsat]
      let h9 = @m.xhnc2.msky130_fd_pr__nfet_01v8[vds] - @m.xhnc2.msky130_fd_pr__nfet_01v8[vdsat]
      let h10 = @m.xhnt.msky130_fd_pr__nfet_01v8[vds] - @m.xhnt.msky130_fd_pr__nfet_01v8[vdsat]
      let hv = vector(10)
      let hv[0] = h1
      let hv[1] = h2
      let hv[2] = h3
      let hv[3] = h4
      let hv[4] = h5
      let hv[5] = h6
      let hv[6] = h7
      let hv[7] = h8
      let hv[8] = h9
      let hv[9] = h10
      let hmin = vecmin(hv)
      let vodm = v(op) - v(on)
      let cmerr = abs((v(op) + v(on))/2 - v(vcm))
      echo "range $&rv track $&lv offset $&ov: output $&vodm V, least VDS - VDSAT $&hmin V, common mode $&cmerr V from vcm"
      set cmlatched = 0
      if cmerr > 0.05
        set cmlatched = 1
      end
      if hmin < $headroom
        set headroom = "$&hmin"
      end
      destroy all

      * differential loop, voltage then current injection
      alter vip ac = 1
      alter vin ac = -1
      ac dec 20 0.1 1g
      set vplot = $curplot
      let tv = -(v(op) - v(on))/(v(lp) - v(ln))
      let aol = mag((v(op) - v(on))/(v(snp) - v(snn)))
      let a0run = 20*log10(aol[10])
      if a0run < $a0
        set a0 = "$&a0run"
      end
      alter vip ac = 0
      alter vin ac = 0
      alter iip ac = 1
      alter iin ac = -1
      ac dec 20 0.1 1g
      let id = (i(vip) - i(vin))/2
      let ti = id/(1 - id)
      let tdm = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
      let tmag = mag(tdm)
      let tph = 180/pi*cph(tdm)
      let fc = -1
      meas ac fc when tmag=1 fall=last
      let pm = 0
      if fc > 0
        meas ac phc find tph at=fc
        let phw = phc - 360*floor((phc + 1e-9)/360)
        let pm = phw - 180
      else
        echo "differential loop has no unity crossover"
      end
      echo "differential: fc $&fc Hz, phase margin $&pm deg, A0 $a0 dB so far"
      if rv > 0.5
        if pm < $pm_hi
          set pm_hi = "$&pm"
        end
      else
        if pm < $pm_lo
          set pm_lo = "$&pm"
        end
      end
      alter iip ac = 0
      alter iin ac = 0
      destroy all

      * common-mode loop
      alter vip ac = 1
      alter vin ac = 1
      ac dec 20 0.1 1g
      set vplot = $curplot
      let tv = -(v(op) + v(on))/(v(lp) + v(ln))
      alter vip ac = 0
      alter vin ac = 0
      alter iip ac = 1
      alter iin ac = 1
      ac dec 20 0.1 1g
      let id = (i(vip) + i(vin))/2
      let ti = id/(1 - id)
      let tcm = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
      let tmag = mag(tcm)
      let tph = 180/pi*cph(tcm)
      let fc = -1
      meas ac fc when tmag=1 fall=last
      let pm = 0
      if fc > 0
        meas ac phc find tph at=fc
        let phw = phc - 360*floor((phc + 1e-9)/360)
        let pm = phw - 180
      else
        echo "common-mode loop has no unity crossover"
      end
      * A loop that leaves its outputs away from vcm has latched, and its small-signal margin means nothing.
      if $cmlatched > 0
        echo "common-mode loop does not hold the outputs at vcm, so it has no margin"
        let pm = 0
      end
      echo "common mode: fc $&fc Hz, phase margin $&pm deg"
      if pm < $pm_cm
        set pm_cm = "$&pm"
      end
      alter iip ac = 0
      alter iin ac = 0
      destroy all
      alter vip dc = 0
      alter vin dc = 0

      let io = io + 1
    end
    let il = il + 1
  end
  let ir = ir + 1
end

let headroom_mv = 1000*$headroom
echo "pm_hi_deg = $pm_hi"
echo "pm_lo_deg = $pm_lo"
echo "pm_cm_deg = $pm_cm"
echo "a0_db = $a0"
echo "headroom_mv = $&headroom_mv"
.endc
.end
