* ------------------------------------------------------------
* led_current_sense.spice  analog top of the current-sense IP
* ------------------------------------------------------------
.subckt led_current_sense VIN GND CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT

* bias and supply watch
xbias    VIN GND VBP VBPC VBN VBNC             bias_reference
xmonitor VIN VDD18 GND VBP VDD18_OK            logic_supply_monitor

* sense path
xsensor  VIN CS GND VBN VBNC ISNS              high_side_sensor
xcomp    VIN GND VBP VBPC VBN REF ISNS FORCE_EN_HV FORCE_VAL_HV COMP HYS
+        hysteretic_comparator

* controls from the 1.8 V domain
xshift_drv_en    VIN VDD18 GND VDD18_OK DRV_EN    DRV_EN_HV    level_shifter
xshift_force_en  VIN VDD18 GND VDD18_OK FORCE_EN  FORCE_EN_HV  level_shifter
xshift_force_val VIN VDD18 GND VDD18_OK FORCE_VAL FORCE_VAL_HV level_shifter
xshift_sel       VIN VDD18 GND VDD18_OK SEL       SEL_HV       level_shifter

* outputs
xdrive   VIN GND COMP DRV_EN_HV DRV            drive_buffer
xmux     VIN VDD18 GND COMP HYS SEL_HV TESTOUT test_mux

.ends led_current_sense
