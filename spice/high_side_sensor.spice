* ------------------------------------------------------------
* high_side_sensor.spice  cascode high-side current sensor
* ------------------------------------------------------------

* The two leaf cells are drawn apart, so the stability bench can break
* the loop at the gate of M3.

.subckt high_side_sensor VIN CS GND VBN VBNC ISNS
xfront   VIN CS GND VBN VBNC A D  sensor_front
xoutput  VIN A D ISNS GND         sensor_output

* wire loads
cvin   VIN   GND  10f
ccs    CS    GND  20f
cvbn   VBN   GND  10f
cvbnc  VBNC  GND  10f
cisns  ISNS  GND  20f
.ends high_side_sensor
