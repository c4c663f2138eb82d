* ------------------------------------------------------------
* sensor_front.spice  sensor input stage, R1/R2, M1/M2 and sinks
* ------------------------------------------------------------

.subckt sensor_front VIN CS GND VBN VBNC A D

* matched input resistors
* Both strings sit in an n-well on VIN, so their parasitic capacitance
* returns to VIN and a supply step does not couple into A or B.
xr1_01  VIN    ra1    VIN  sky130_fd_pr__res_high_po w=3 l=18  $ 19 equal segments
xr1_02  ra1    ra2    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_03  ra2    ra3    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_04  ra3    ra4    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_05  ra4    ra5    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_06  ra5    ra6    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_07  ra6    ra7    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_08  ra7    ra8    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_09  ra8    ra9    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_10  ra9    ra10   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_11  ra10   ra11   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_12  ra11   ra12   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_13  ra12   ra13   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_14  ra13   ra14   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_15  ra14   ra15   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_16  ra15   ra16   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_17  ra16   ra17   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_18  ra17   ra18   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr1_19  ra18   A      VIN  sky130_fd_pr__res_high_po w=3 l=18

xr2_01  CS     rb1    VIN  sky130_fd_pr__res_high_po w=3 l=18  $ 19 equal segments
xr2_02  rb1    rb2    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_03  rb2    rb3    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_04  rb3    rb4    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_05  rb4    rb5    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_06  rb5    rb6    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_07  rb6    rb7    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_08  rb7    rb8    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_09  rb8    rb9    VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_10  rb9    rb10   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_11  rb10   rb11   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_12  rb11   rb12   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_13  rb12   rb13   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_14  rb13   rb14   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_15  rb14   rb15   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_16  rb15   rb16   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_17  rb16   rb17   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_18  rb17   rb18   VIN  sky130_fd_pr__res_high_po w=3 l=18
xr2_19  rb18   B      VIN  sky130_fd_pr__res_high_po w=3 l=18

* M1 diode, M2 gain device
* Both wells are tied to VIN. The loop holds A equal to B, so the two
* bodies see the same bias, and the well capacitance stays off A and B.
xm1a  G  G  A  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ weak inversion, W/L 25
xm1b  G  G  A  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1c  G  G  A  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1d  G  G  A  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2a  D  G  B  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ WL 400 um2 for offset
xm2b  D  G  B  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2c  D  G  B  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2d  D  G  B  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* IS1 and IS2 sinks
xmi1c  G       VBNC  i1_top  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2  ad=0.36 as=0.36 pd=3.08  ps=3.08   $ unit density cascode
xmi1a  i1_top  VBN   i1_mid  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ L 40 in two halves
xmi1b  i1_mid  VBN   GND     GND  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmi2c  D       VBNC  i2_top  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2  ad=0.36 as=0.36 pd=3.08  ps=3.08   $ unit density cascode
xmi2a  i2_top  VBN   i2_mid  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ L 40 in two halves
xmi2b  i2_mid  VBN   GND     GND  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensation
xcc  D  VIN  sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.39 pF, 51 deg at ff_cold

.ends sensor_front
