wake: DIM-low gaps, standby and the wake-up on the power stage
* ------------------------------------------------------------
* wake.spice  DIM-low gaps, standby entry and wake-up
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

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
* Out of test mode the controller passes DIM to DRV_EN through one gate,
* so DRV_EN stands for DIM here, with 2 ns edges through 50 ohm. Gaps of 0.2, 1 and 5 us while the
* inductor carries current, then a long DIM-low that ends in standby.
vdrv_en    DRV_EN_SOURCE    0 dc 0 pwl(0 0 1n 0 3n {vdd18}
+          2.5u {vdd18}   2.502u 0  2.7u 0    2.702u {vdd18}
+          10u {vdd18}  10.002u 0 11u 0     11.002u {vdd18}
+          18u {vdd18}  18.002u 0 23u 0     23.002u {vdd18}
+          32u {vdd18}  32.002u 0 137u 0    137.002u {vdd18})
* FORCE_EN holds the IP out of standby through the operating point, where
* the switch is off and the held current flows back to VIN, and lets go
* as DRV_EN rises. FORCE_VAL holds M10 on, as COMP does below the trip.
vforce_en  FORCE_EN_SOURCE  0 dc {vdd18} pwl(0 {vdd18} 1n {vdd18} 3n 0)
vforce_val FORCE_VAL_SOURCE 0 dc {vdd18} pwl(0 {vdd18} 1n {vdd18} 3n 0)
vsel       SEL_SOURCE       0 0
rdrv_en    DRV_EN_SOURCE    DRV_EN    50
rforce_en  FORCE_EN_SOURCE  FORCE_EN  50
rforce_val FORCE_VAL_SOURCE FORCE_VAL 50
rsel       SEL_SOURCE       SEL       50

* ------------------------------------------------------------
* IP and power stage
* ------------------------------------------------------------
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xpower   VIN CS SW DRV 0 buck_power_stage

* 0.935 A held through the operating point, below the lower trip
ihold    SW VIN pwl(0 0.935 10n 0)

.control
save v(drv) v(drv_en) v(half) v(vin) v(cs) v(xdut.run) v(xdut.isns)
* The step is held to 1 ns. With 5 ns the solver stalled at the first
* switch turn-off at ff_cold, and with 2 ns it stopped there on a time step
* too small once the select logic was shielded.
tran 1n 141u 0 1n
let sense = v(vin) - v(cs)

* standby entry after the long DIM-low
let standby_at = -1
meas tran standby_at when v(xdut.run)=v(half) fall=1 from=32u
let standby_us = (standby_at - 32.002e-6)*1e6
let standby_sense = -1
meas tran standby_sense find sense at=$&standby_at
let standby_sense_mv = standby_sense*1e3

* wake-up: DIM rise to the first DRV rise
let dim_rise = -1
let drv_rise = -1
meas tran dim_rise when v(drv_en)=0.9 rise=1 from=136u
meas tran drv_rise when v(drv)=v(half) rise=1 from=136u
let wake_us = (drv_rise - dim_rise)*1e6

* runts: DRV pulses shorter than 100 ns through a tenth of VIN that the IP
* ends itself, with DRV_EN still high. A pulse cut by a DIM fall just after
* a trip is DIM's own edge (31 ns at ff_hot, 10 us). DRV starts low, so the
* k-th fall closes the k-th rise. Only edges that exist are measured, since
* a failed measure would keep its old value.
let low_level = 0.1*v(vin)[0]
let drv_high = v(drv) gt low_level
let samples = length(drv_high)
let steps = drv_high[1,samples-1] - drv_high[0,samples-2]
let step_up = steps gt 0.5
let step_down = steps lt -0.5
let edges = mean(step_up)*length(step_up)
let closed = mean(step_down)*length(step_down)
let runts = 0
let pulse = 1
while pulse <= closed
  meas tran rise_at when v(drv)=$&low_level rise=$&pulse
  meas tran fall_at when v(drv)=$&low_level fall=$&pulse
  meas tran enable_at_fall find v(drv_en) at=$&fall_at
  if fall_at - rise_at < 100n & enable_at_fall > 0.9
    let runts = runts + 1
  end
  let pulse = pulse + 1
end

* Each figure needs its measure, standby before the wake, and a DRV
* pulse in every DIM-high stretch.
if standby_at > 32u & standby_at < 136u & dim_rise > 136u & drv_rise > dim_rise & edges >= 4
  print standby_us standby_sense_mv wake_us runts
end
.endc
