* ------------------------------------------------------------
* sensor_output.spice  sensor output device M3
* ------------------------------------------------------------

.subckt sensor_output VIN A D ISNS GND
* The n-well is tied to A, not VIN. At 5 V across the device, the
* ff models give an impact-ionization current near half the drain
* current, and with the well on A it is drawn through R1 and regulated.
xm3a  ISNS  D  A  A  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ Vsg near M1, light load on D
xm3b  ISNS  D  A  A  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends sensor_output
