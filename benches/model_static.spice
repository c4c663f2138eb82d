model_static: static trips and sensor gain of the IP by .dc
* ------------------------------------------------------------
* model_static.spice  static trips and sensor gain
* ------------------------------------------------------------
* Run by the model's characterisation, which fills in the @ fields.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.spice
.include @ROOT@/spice/led_current_sense.spice
.include @ROOT@/spice/high_side_sensor.spice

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
* Sense drop and controller outputs
* ------------------------------------------------------------
vsense     VIN CS_SOURCE dc 0.2
rsense     CS_SOURCE CS 0.2
vdrv_en    DRV_EN_SOURCE    0 {vdd18}
vforce_en  FORCE_EN_SOURCE  0 {vdd18}
vforce_val FORCE_VAL_SOURCE 0 {vdd18}
vsel       SEL_SOURCE       0 0
rdrv_en    DRV_EN_SOURCE    DRV_EN    50
rforce_en  FORCE_EN_SOURCE  FORCE_EN  50
rforce_val FORCE_VAL_SOURCE FORCE_VAL 50
rsel       SEL_SOURCE       SEL       50

* ------------------------------------------------------------
* IP, switch stage and inductor current
* ------------------------------------------------------------
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xstage   VIN SW DRV 0 switch_stage
iinductor VIN SW dc 1

.control
set num_threads=1
save v(vin) v(cs) v(half) v(xdut.isns) v(xdut.comp)
set wr_singlescale
set wr_vecnames

* Every .dc point needs gmin stepping, so each trip is found in three
* sweeps: 4 mV steps over 160 to 260 mV, which holds a trip moved far by
* offset, then 0.4 mV steps and 40 uV steps around it.

* upper trip, M10 forced on
dc vsense 0.160 0.260 0.004
let sense = v(vin) - v(cs)
wrdata static_high_coarse.txt sense v(xdut.isns) v(xdut.comp) v(half)
meas dc coarse_high when v(xdut.comp)=v(half) fall=1
let start = coarse_high - 0.0044
let stop = coarse_high + 0.0044
dc vsense $&start $&stop 0.4m
meas dc medium_high when v(xdut.comp)=v(half) fall=1
let start = medium_high - 0.00044
let stop = medium_high + 0.00044
dc vsense $&start $&stop 40u
let sense = v(vin) - v(cs)
wrdata static_high_fine.txt sense v(xdut.isns) v(xdut.comp) v(half)

* lower trip, M10 forced off
alter vforce_val dc=0
dc vsense 0.240 0.140 -0.004
let sense = v(vin) - v(cs)
wrdata static_low_coarse.txt sense v(xdut.isns) v(xdut.comp) v(half)
meas dc coarse_low when v(xdut.comp)=v(half) rise=1
let start = coarse_low + 0.0044
let stop = coarse_low - 0.0044
dc vsense $&start $&stop -0.4m
meas dc medium_low when v(xdut.comp)=v(half) rise=1
let start = medium_low + 0.00044
let stop = medium_low - 0.00044
dc vsense $&start $&stop -40u
let sense = v(vin) - v(cs)
wrdata static_low_fine.txt sense v(xdut.isns) v(xdut.comp) v(half)
echo static sweeps done
.endc
.end
