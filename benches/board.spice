* ------------------------------------------------------------
* board.spice  buck LED driver board parts
* ------------------------------------------------------------

* ------------------------------------------------------------
* Discrete models
* ------------------------------------------------------------
* White LED, 3.20 V at 1 A and 27 C, -2.0 mV/C
.model white_led      d(is=2.1e-16 n=3.0 rs=0.4 eg=3.33 xti=3)

* Schottky rectifier, 1 A 40 V class, 0.42 V at 1 A and 27 C
.model schottky_1a40v d(is=3e-6 n=1.1 rs=0.06 cjo=110p m=0.35 vj=0.35
+                       bv=40 ibv=1m eg=0.69 xti=2)

* ------------------------------------------------------------
* VIN source, 20 mohm with 10 uF at the pins
* ------------------------------------------------------------
.subckt supply_input SOURCE VIN GND
rsource SOURCE VIN 0.02
cbulk   VIN    BULK 10u
resr    BULK   GND  0.005
.ends supply_input

* ------------------------------------------------------------
* Switch, its driver and the freewheel diode
* ------------------------------------------------------------
.subckt switch_stage VIN SW DRV GND
dfree  SW       VIN   schottky_1a40v

* switch, 0.08 ohm at tt, with the gate resistance of a discrete part
rgate   GATE GATE_IN 2
xswitch SW GATE_IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=24000 l=0.5 nf=480
+        ad=3480 as=3480 pd=25000 ps=25000

* switch driver, taper of 5 from the 1 pF DRV load
xn1 G1   DRV  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40   l=0.5 nf=4
+    ad=11.6 as=11.6 pd=82 ps=82
xp1 G1   DRV  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100  l=0.5 nf=10
+    ad=29 as=29 pd=206 ps=206
xn2 G2   G1   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=200  l=0.5 nf=20
+    ad=58 as=58 pd=412 ps=412
xp2 G2   G1   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=500  l=0.5 nf=50
+    ad=145 as=145 pd=1030 ps=1030
xn3 G3   G2   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100
+    ad=290 as=290 pd=2060 ps=2060
xp3 G3   G2   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2500 l=0.5 nf=250
+    ad=725 as=725 pd=5150 ps=5150
xn4 GATE G3   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=400
+    ad=1160 as=1160 pd=8240 ps=8240
xp4 GATE G3   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10000 l=0.5 nf=1000
+    ad=2900 as=2900 pd=20600 ps=20600
.ends switch_stage

* ------------------------------------------------------------
* Buck power stage
* ------------------------------------------------------------
* The LED current is read as i(v.xpower.vled).
.subckt buck_power_stage VIN CS SW DRV GND
rsense CS_SENSE CS   0.2
vsense VIN      CS_SENSE 0
vled   CS       LED_A 0
dled   LED_A    LED_K white_led
lbuck  LED_K    DCR   56u
rdcr   DCR      SW    0.05
xstage VIN SW DRV GND switch_stage
.ends buck_power_stage
