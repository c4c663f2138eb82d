model_board: LED, diode and switch drops of the bench circuit by .dc
* ------------------------------------------------------------
* model_board.spice  drops of the board parts
* ------------------------------------------------------------
* Run by the model's characterisation, which fills in the @ fields.
.include @HEADER@
.include @ROOT@/benches/board.spice

* ------------------------------------------------------------
* Parts, each on its own current source
* ------------------------------------------------------------
iled      0 LED_A   dc 1
dled      LED_A 0   white_led
idiode    0 DIODE_A dc 1
dfree     DIODE_A 0 schottky_1a40v

* The switch driver runs from VIN, so the switch is on with DRV at VIN.
vsupply   VIN 0 {vdd}
xstage    VIN SW VIN 0 switch_stage
iinductor VIN SW dc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iled 0.85 1.15 0.01
wrdata board_led.txt v(led_a)
dc idiode 0.85 1.15 0.01
wrdata board_diode.txt v(diode_a)
dc vsupply 4.4 5.6 0.1
wrdata board_switch.txt v(sw)
echo board run done
.endc
.end
