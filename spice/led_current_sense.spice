* ------------------------------------------------------------
* led_current_sense.spice  analog top of the current-sense IP
* ------------------------------------------------------------
.subckt led_current_sense VIN GND CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT

* bias and supply watch
xbias    VIN GND VBP VBPC VBN VBNC             bias_reference
xmonitor VIN VDD18 GND VBP VDD18_OK            logic_supply_monitor
xlockout VIN GND REF VBP VBPC VIN_OK           vin_monitor

* sense path
xsensor  VIN CS GND VBN VBNC_RUN ISNS          high_side_sensor
xcomp    VIN GND VBP VBPC VBN REF ISNS FORCE_EN_HV FORCE_VAL_HV RUN COMP HYS
+        hysteretic_comparator

* DIM-low standby
xstandby VIN GND VBN VBNC DRV_EN_HV FORCE_EN_HV RUN DRV_EN_RUN VBNC_RUN
+        standby_control

* controls from the 1.8 V domain
xshift_drv_en    VIN VDD18 GND VDD18_OK DRV_EN    DRV_EN_HV    level_shifter
xshift_force_en  VIN VDD18 GND VDD18_OK FORCE_EN  FORCE_EN_HV  level_shifter
xshift_force_val VIN VDD18 GND VDD18_OK FORCE_VAL FORCE_VAL_HV level_shifter
xshift_sel       VIN VDD18 GND VDD18_OK SEL       SEL_HV       level_shifter

* outputs
xdrive   VIN GND COMP DRV_EN_RUN VIN_OK DRV    drive_buffer
xmux     VIN VDD18 GND COMP HYS SEL_HV TESTOUT test_mux

* estimated wiring to the drawn comparator
cw_isns  ISNS         GND 10f
cw_ref   REF          GND 10f
cw_comp  COMP         GND 10f
cw_hys   HYS          GND 10f
cw_fen   FORCE_EN_HV  GND 5f
cw_fval  FORCE_VAL_HV GND 5f

.ends led_current_sense
