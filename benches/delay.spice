delay: upper-trip crossing to DRV fall on the inductor's own ramp
* ------------------------------------------------------------
* delay.spice  loop delay on the inductor's ramp
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.5 vdd18=1.8

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k
vhalf   HALF 0 {vdd/2}

* ------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------
* The controller does not move in this bench (no code, DIM high in the
* transient), so its four outputs come from sources through the kit
* buffer that follows its bridges elsewhere. The forced states are set
* for the .dc sweeps. In the transient FORCE_EN holds the IP out of
* standby through the operating point, with M10 on as after a lower
* trip, and lets go as DRV_EN rises.
vdrv_en    DRV_EN_SOURCE    0 dc 0 pwl(0 0 1n 0 3n {vdd18})
vforce_en  FORCE_EN_SOURCE  0 dc {vdd18} pwl(0 {vdd18} 1n {vdd18} 3n 0)
vforce_val FORCE_VAL_SOURCE 0 dc {vdd18} pwl(0 {vdd18} 1n {vdd18} 3n 0)
vsel       SEL_SOURCE       0 dc 0
xbuf_drv_en    DRV_EN_SOURCE    0 0 VDD18 VDD18 DRV_EN    sky130_fd_sc_hd__buf_2
xbuf_force_en  FORCE_EN_SOURCE  0 0 VDD18 VDD18 FORCE_EN  sky130_fd_sc_hd__buf_2
xbuf_force_val FORCE_VAL_SOURCE 0 0 VDD18 VDD18 FORCE_VAL sky130_fd_sc_hd__buf_2
xbuf_sel       SEL_SOURCE       0 0 VDD18 VDD18 SEL       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* IP and power stage
* ------------------------------------------------------------
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xpower   VIN CS SW DRV 0 buck_power_stage

* Swept in the .dc runs; in the transient it holds 0.935 A, below the
* lower trip, until t = 0, so the ramp starts from the lower-trip state.
ihold    SW VIN dc 1 pwl(0 0.935 10n 0)

.control
save v(vin) v(cs) v(drv) v(half) v(xdut.comp) v(xdut.hys) v(xdut.xcomp.hys_b)
+    v(xdut.xdrive.gated) v(xdut.xdrive.first) v(xdut.xdrive.second)

* Each .dc point of this circuit needs gmin stepping, so each trip is found by
* a coarse sweep of 2 mA steps over 206 to 214 mV (186 to 194 mV for the
* lower trip) and then a fine one of 0.1 mA around it. A fine sweep whose
* first point lost its operating point (ff_hot at 5.5 V) reads a trip far
* outside the coarse step, and is then run the other way.

* static upper trip, M10 forced on
dc ihold 1.03 1.07 0.002
let sense = v(vin) - v(cs)
meas dc coarse_high when v(xdut.comp)=v(half) fall=1
meas dc coarse_sense find sense when v(xdut.comp)=v(half) fall=1
set coarse_sense = "$&coarse_sense"
let fine_start = coarse_high - 0.002
let fine_stop = coarse_high + 0.002
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
dc ihold $fine_start $fine_stop 0.0001
let sense = v(vin) - v(cs)
meas dc static_high find sense when v(xdut.comp)=v(half) fall=1
if abs(static_high - $coarse_sense) > 0.0005
  dc ihold $fine_stop $fine_start -0.0001
  let sense = v(vin) - v(cs)
  meas dc static_high find sense when v(xdut.comp)=v(half) rise=1
end
if abs(static_high - $coarse_sense) > 0.0005
  echo "delay: the fine sweep of the upper trip lost its operating point"
  quit 1
end
set static_high = "$&static_high"

* static lower trip, M10 forced off
alter vforce_val dc=0
dc ihold 0.97 0.93 -0.002
let sense = v(vin) - v(cs)
meas dc coarse_low when v(xdut.comp)=v(half) rise=1
meas dc coarse_sense find sense when v(xdut.comp)=v(half) rise=1
set coarse_sense = "$&coarse_sense"
let fine_start = coarse_low + 0.002
let fine_stop = coarse_low - 0.002
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
dc ihold $fine_start $fine_stop -0.0001
let sense = v(vin) - v(cs)
meas dc static_low find sense when v(xdut.comp)=v(half) rise=1
if abs(static_low - $coarse_sense) > 0.0005
  dc ihold $fine_stop $fine_start 0.0001
  let sense = v(vin) - v(cs)
  meas dc static_low find sense when v(xdut.comp)=v(half) fall=1
end
if abs(static_low - $coarse_sense) > 0.0005
  echo "delay: the fine sweep of the lower trip lost its operating point"
  quit 1
end
set static_low = "$&static_low"

* normal mode on the inductor's ramp
* The step is held to 2 ns. With free steps the solver stalled at the
* switch turn-off 8.3 us into the run at sf, -40 C and 5.5 V.
tran 5n 12u 0 2n
let sense = v(vin) - v(cs)
meas tran cross_high when sense=$static_high rise=1
meas tran drv_fall   when v(drv)=v(half) fall=1
meas tran cross_low  when sense=$static_low fall=1
meas tran drv_rise   when v(drv)=v(half) rise=1 td=$&drv_fall
let td_ns = (drv_fall - cross_high)*1e9
let td_low_ns = (drv_rise - cross_low)*1e9
let static_high_mv = $static_high*1e3
let static_low_mv = $static_low*1e3

* largest excursion of a gate node past either rail
let overshoot = 0
foreach node xdut.hys xdut.xcomp.hys_b xdut.comp xdut.xdrive.gated xdut.xdrive.first xdut.xdrive.second
  let above = vecmax(v($node) - v(vin))
  let below = vecmax(-v($node))
  echo excursion $node $&above $&below
  if above > overshoot
    let overshoot = above
  end
  if below > overshoot
    let overshoot = below
  end
end
let overshoot_mv = overshoot*1e3
print td_ns td_low_ns static_high_mv static_low_mv overshoot_mv
.endc

