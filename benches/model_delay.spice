model_delay: trip delays of the IP against the sense slope
* ------------------------------------------------------------
* model_delay.spice  trip delays against the sense slope
* ------------------------------------------------------------
* Run by the model's characterisation, which fills in the @ fields
* and writes the sense ramps, from the static trips, into the run folder.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.spice
.include @ROOT@/spice/led_current_sense.spice
.include @ROOT@/spice/high_side_sensor.spice
.include delay_stimulus.spice

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Sense ramps and controller outputs, regulating
* ------------------------------------------------------------
rsense     CS_SOURCE CS 0.2
vdrv_en    DRV_EN_SOURCE    0 {vdd18}
vforce_en  FORCE_EN_SOURCE  0 0
vforce_val FORCE_VAL_SOURCE 0 0
vsel       SEL_SOURCE       0 0
rdrv_en    DRV_EN_SOURCE    DRV_EN    50
rforce_en  FORCE_EN_SOURCE  FORCE_EN  50
rforce_val FORCE_VAL_SOURCE FORCE_VAL 50
rsel       SEL_SOURCE       SEL       50

* ------------------------------------------------------------
* IP, switch stage and inductor current
* ------------------------------------------------------------
* The switch carries a held 1 A, so its edges load VIN and the gate
* driver as in the converter, while the sense drop follows the ramps.
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xstage   VIN SW DRV 0 switch_stage
iinductor VIN SW dc 1

.control
set num_threads=1
save v(vin) v(cs) v(drv) v(sw)
* The step is held to 1 ns. With 2 ns the solver stalled at a switch
* edge at ff, -40 C with the trips moved 21 mV by a load mismatch.
tran 5n @STOP@ 0 1n
set wr_singlescale
set wr_vecnames
let sense = v(vin) - v(cs)
wrdata delay.txt sense v(vin) v(drv) v(sw)
echo delay run done
.endc
.end
