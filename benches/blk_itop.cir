sar5 block run: the top-plate switch's current law, for the model's tracking memory
* sar5_topsw alone, switch on (trk = vdd), vrefn at 0.6 V, top forced from 0.3 to 1.2 V: the
* current from top into the switch, itop_ua_vNN at Vtop = NN/100 V (positive with top above
* vrefn). The model drains the top plate's excess charge C (Vin - Vin_prev) through it during
* tracking (architecture section 6, design review R10, R11); blk_topsw runs the step itself.
* Run: make blocks CORNER=..., through signoff sim (benches/targets.toml), and inside the model
* bench (benches/model.py).
vdda vdda 0 {vdd}
vss vss 0 0
vtop2 top2 0 0.6
vrn2 vrefn2 0 0.6
vtrk2 trk2 0 {vdd}
xsw2 top2 vrefn2 vrefn2 trk2 vdda vss sar5_topsw
.control
set num_threads=1
dc vtop2 0.3 1.2 0.05
let itop = -i(vtop2)*1e6
foreach v 30 40 50 55 60 65 70 80 90 100 120
  let k = ($v - 30)/5
  let a = itop[k]
  echo "itop_ua_v$v = $&a"
end
.endc
.end
