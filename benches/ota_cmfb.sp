Escalo OTA alone, CMFB loop margin

* supply and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n

* input capacitors to the quiet input plates, and the fixed 100 fF feedback units
vplate plate 0 {vdd/2}
xcinp snp plate sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcinn snn plate sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcfp snp ln sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn snn lp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* DC path from each input to vcm, two diode-connected PMOS in anti-series as in the front end
xrp1 snp midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2 vcm midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn1 snn midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2 vcm midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OTA with the common-mode loop broken ahead of its sense inputs
xota snp snn op on lp ln vcm vbn ibias vdd 0 ota
vip lp op dc 0 ac 0
vin ln on dc 0 ac 0
iip 0 lp dc 0 ac 0
iin 0 ln dc 0 ac 0

* tracking varactor of one bank on each output, switched by rtrack
xctp lp ctp sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xctn ln ctn sky130_fd_pr__cap_mim_m3_1 w=33 l=33
rtrackp ctp 0 1e12
rtrackn ctn 0 1e12

.control
set num_threads=1
set pm_cm = 999
set cm_err = 0

* condition lists: tracking load (1) or gap (0), output offset in V
let loads = vector(2)
let loads[0] = 0
let loads[1] = 1
let offsets = vector(3)
let offsets[0] = 0
let offsets[1] = 0.05
let offsets[2] = -0.05

let il = 0
while il < 2
  let io = 0
  while io < 3
    let lv = loads[il]
    let ov = offsets[io]

    * set load and offset
    let rt = 1e12 - lv*(1e12 - 1)
    alter rtrackp = $&rt
    alter rtrackn = $&rt
    alter vip dc = $&ov
    let mov = -ov
    alter vin dc = $&mov

    * outputs must sit at vcm before the margin means anything
    op
    let cmerr = abs((v(op) + v(on))/2 - v(vcm))
    let cmerr_mv = 1000*cmerr
    echo "load $&lv offset $&ov: vcm $&v(vcm) V, output common mode $&cmerr_mv mV from vcm"
    set cmlatched = 0
    if cmerr > 0.05
      set cmlatched = 1
    end
    if cmerr_mv > $cm_err
      set cm_err = "$&cmerr_mv"
    end
    destroy all

    * common-mode loop, voltage then current injection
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

    let io = io + 1
  end
  let il = il + 1
end

echo "pm_cm_deg = $pm_cm"
echo "cm_error_mv = $cm_err"
.endc
.end
