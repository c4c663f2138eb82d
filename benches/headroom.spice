headroom: VDS against VDSAT of every tail and cascode in both comparator states
* ------------------------------------------------------------
* headroom.spice  tail and cascode headroom at an operating point
* ------------------------------------------------------------
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

* ------------------------------------------------------------
* Supplies, reference and sense drop
* ------------------------------------------------------------
vsource VIN 0 {vdd}
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k
vsense  VIN CS 0.15

* ------------------------------------------------------------
* Controller outputs, regulating
* ------------------------------------------------------------
vdrv_en    DRV_EN    0 {vdd18}
vforce_en  FORCE_EN  0 0
vforce_val FORCE_VAL 0 0
vsel       SEL       0 0

xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
cdrv     DRV 0 1p
ctestout TESTOUT 0 5p

.control
set num_threads=1
echo "state block device vds vdsat" > headroom.txt
let worst_margin = 10

* 150 mV holds COMP high and 250 mV holds it low.
foreach sense 0.15 0.25
  alter vsense dc=$sense
  op
  if v(xdut.comp) > v(vin)/2
    set state = comp_high
  else
    set state = comp_low
  end
  let vds = abs(@m.xdut.xbias.xmp_left.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmp_left.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmp_left $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmpc_left.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmpc_left.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmpc_left $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmp_right.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmp_right.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmp_right $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmpc_right.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmpc_right.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmpc_right $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmp_vbn.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmp_vbn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmp_vbn $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmpc_vbn.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmpc_vbn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmpc_vbn $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmp_ncas.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmp_ncas.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmp_ncas $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmp_vbnc.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmp_vbnc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmp_vbnc $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmnc_left.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmnc_left.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmnc_left $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmnc_right.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmnc_right.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmnc_right $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmn_right_a.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmn_right_a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmn_right_a $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmn_vbp.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmn_vbp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmn_vbp $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmnc_vbp.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmnc_vbp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmnc_vbp $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmn_vbpc.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmn_vbpc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmn_vbpc $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xbias.xmnc_vbpc.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xbias.xmnc_vbpc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state bias xmnc_vbpc $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xsensor.xfront.xmi1c.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xsensor.xfront.xmi1c.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state sensor xmi1c $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xsensor.xfront.xmi1a.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xsensor.xfront.xmi1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state sensor xmi1a $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xsensor.xfront.xmi1b.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xsensor.xfront.xmi1b.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state sensor xmi1b $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xsensor.xfront.xmi2c.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xsensor.xfront.xmi2c.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state sensor xmi2c $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xsensor.xfront.xmi2a.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xsensor.xfront.xmi2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state sensor xmi2a $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xsensor.xfront.xmi2b.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xsensor.xfront.xmi2b.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state sensor xmi2b $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xcomp.xp1t.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xcomp.xp1t.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state comp xp1t $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xcomp.xp1c.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xcomp.xp1c.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state comp xp1c $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xcomp.xp2t.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xcomp.xp2t.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state comp xp2t $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xcomp.xp3b.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xcomp.xp3b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state comp xp3b $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xcomp.xp3bc.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xcomp.xp3bc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo headroom $state comp xp3bc $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
  let vds = abs(@m.xdut.xcomp.xn3t.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.xdut.xcomp.xn3t.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo headroom $state comp xn3t $&vds $&vdsat >> headroom.txt
  let worst_margin = min(worst_margin, vds - vdsat)
end

* The split sink halves each read low alone, so the margin is a guide,
* and the table is read by make headroom.
let worst_margin_mv = worst_margin*1e3
print worst_margin_mv
.endc
