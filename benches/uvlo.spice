uvlo: lockout thresholds and DRV pulses on a slow VIN ramp
* ------------------------------------------------------------
* uvlo.spice  lockout thresholds and pulses on a slow VIN ramp
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

* The lockout's default state is judged here, so the solver adds no leakage.
.option gmin=1e-15

* ------------------------------------------------------------
* Supplies, reference and sense drop
* ------------------------------------------------------------
* 50 mV/us up to 2.0 V, then 10 mV/us through both thresholds and the
* floor, up to 4.45 V and back down to 3.6 V.
vsource SOURCE 0 dc 0 pwl(0 0 40u 2.0 285u 4.45 370u 3.6)
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* 150 mV below VIN, under the lower trip, so COMP asks for the switch
bsense  CS 0 v = max(v(vin) - 0.15, 0)

* ------------------------------------------------------------
* Controller outputs, DIM high
* ------------------------------------------------------------
vdrv_en    DRV_EN_SOURCE    0 {vdd18}
vforce_en  FORCE_EN_SOURCE  0 0
vforce_val FORCE_VAL_SOURCE 0 0
vsel       SEL_SOURCE       0 0
xbuf_drv_en    DRV_EN_SOURCE    0 0 VDD18 VDD18 DRV_EN    sky130_fd_sc_hd__buf_2
xbuf_force_en  FORCE_EN_SOURCE  0 0 VDD18 VDD18 FORCE_EN  sky130_fd_sc_hd__buf_2
xbuf_force_val FORCE_VAL_SOURCE 0 0 VDD18 VDD18 FORCE_VAL sky130_fd_sc_hd__buf_2
xbuf_sel       SEL_SOURCE       0 0 VDD18 VDD18 SEL       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* IP, DRV into the switch driver's input
* ------------------------------------------------------------
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
cdrv     DRV 0 1p
ctestout TESTOUT 0 5p

.control
set num_threads=1
save v(vin) v(drv) v(xdut.vin_ok) i(vsource)

* ------------------------------------------------------------
* REF at 210 mV
* ------------------------------------------------------------
tran 50n 370u 0 200n
let top = 285u
let high = v(drv) gt 0.5*v(vin) and v(vin) gt 0.3
let n = length(high)
let k = 1
let rise_v = -1
let fall_v = -1
let rises = 0
let first_rise = -1
while k lt n
  if high[k] gt high[k-1]
    if time[k] lt top
      let rises = rises + 1
      if first_rise lt 0
        let first_rise = k
        let rise_v = v(vin)[k]
      end
    end
  end
  if high[k] lt high[k-1]
    if time[k] gt top
      let fall_v = v(vin)[k]
    end
  end
  let k = k + 1
end
if rise_v lt 0
  echo "uvlo: DRV never rose on the way up"
  quit 1
end
if fall_v lt 0
  echo "uvlo: DRV never stopped on the way down"
  quit 1
end

* rises on the way up while VIN is under the falling threshold
let k = 1
let pulses = 0
while k lt n
  if high[k] gt high[k-1]
    if time[k] lt top
      if v(vin)[k] lt fall_v
        let pulses = pulses + 1
      end
    end
  end
  let k = k + 1
end
let hysteresis_v = rise_v - fall_v
print rise_v fall_v hysteresis_v
print pulses
set wr_singlescale
set wr_vecnames
wrdata uvlo.txt v(vin) v(xdut.vin_ok) v(drv)

* ------------------------------------------------------------
* REF at 0 V, same ramp
* ------------------------------------------------------------
alter vref dc = 0
tran 50n 370u 0 200n
let high = v(drv) gt 0.5*v(vin) and v(vin) gt 0.3
let ok = v(xdut.vin_ok) gt 0.5*v(vin) and v(vin) gt 0.3
let n = length(high)
let k = 1
let floor_pulses = 0
let floor_v = -1
while k lt n
  if high[k] gt high[k-1]
    if v(vin)[k] lt 3.6
      let floor_pulses = floor_pulses + 1
    end
  end
  if ok[k] gt ok[k-1]
    if floor_v lt 0
      let floor_v = v(vin)[k]
    end
  end
  let k = k + 1
end
print floor_pulses floor_v
.endc
