* ------------------------------------------------------------
* hysteretic_comparator.spice  two-stage comparator with R4/R5 hysteresis
* ------------------------------------------------------------

.subckt hysteretic_comparator VIN GND VBP VBPC VBN REF ISNS FORCE_EN FORCE_VAL RUN COMP HYS

* ------------------------------------------------------------
* Conversion resistor R4 (19 units) and R5 (2 units)
* ------------------------------------------------------------
xr4_01 ISNS   r4_01  GND sky130_fd_pr__res_high_po w=3 l=18  $ same segment as R1
xr4_02 r4_01  r4_02  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_03 r4_02  r4_03  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_04 r4_03  r4_04  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_05 r4_04  r4_05  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_06 r4_05  r4_06  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_07 r4_06  r4_07  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_08 r4_07  r4_08  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_09 r4_08  r4_09  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_10 r4_09  r4_10  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_11 r4_10  r4_11  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_12 r4_11  r4_12  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_13 r4_12  r4_13  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_14 r4_13  r4_14  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_15 r4_14  r4_15  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_16 r4_15  r4_16  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_17 r4_16  r4_17  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_18 r4_17  r4_18  GND sky130_fd_pr__res_high_po w=3 l=18
xr4_19 r4_18  MID    GND sky130_fd_pr__res_high_po w=3 l=18
xr5_01 MID    r5_01  GND sky130_fd_pr__res_high_po w=3 l=18
xr5_02 r5_01  GND    GND sky130_fd_pr__res_high_po w=3 l=18

* ------------------------------------------------------------
* Hysteresis switch M10 and charge-cancelling dummy
* ------------------------------------------------------------
xm10  MID HYS   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.5 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ under 95 ohm at ss_hot
xm10d MID hys_b MID GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ half-size dummy

* ------------------------------------------------------------
* Stage 1: PMOS preamplifier, diode loads
* ------------------------------------------------------------
xp1t  tail1_c VBP      VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA tail
xp1c  tail1   vbpc_run tail1_c VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The pair's n-well is on VIN, not on its source, to keep it saturated
* with a 0.21 V input at ff_hot.
xp1sa pre_sense ISNS tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ WL 400 for offset, four units
xp1sb pre_sense ISNS tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp1sc pre_sense ISNS tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp1sd pre_sense ISNS tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp1ra pre_ref   REF  tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ common-centroid quad with xp1s
xp1rb pre_ref   REF  tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp1rc pre_ref   REF  tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp1rd pre_ref   REF  tail1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

xn1s  pre_sense pre_sense GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gain near 4
xn1r  pre_ref   pre_ref   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gain near 4

* ------------------------------------------------------------
* Stage 2: mirror-loaded decision stage
* ------------------------------------------------------------
xp2t  tail2_c VBP  VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 12 uA tail, more gm for the halved shunt
* The stage-2 tail has no cascode, since a cascode on VBPC left 0.25 V
* against a VDSAT of 0.52 V at ss_hot and 4.5 V. The old cascode device
* is now the standby switch.
xp2c  tail2   run_b    tail2_c VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ switch, a few mV

* The pair's well is tied to its source to keep the tail in saturation at 4.5 V.
xp2s  dec_out    pre_sense tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2r  dec_mirror pre_ref   tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

xn2r  dec_mirror dec_mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2s  dec_out    dec_mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Triode shunt across the mirror holds the stage gain near 5. A lossless
* output node would sit at a rail between trips and integrate the slow
* ramp, which adds hundreds of ns of delay. Two 0.5/20 devices in series
* at 6 uA made stage 2 one of the slow links of the lower-trip delay on
* the drawn core (design note 37); one device halves the resistance, and
* the 12 uA tail raises the pair's gm.
xn2d1 dec_out    VIN dec_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the old series pair

* ------------------------------------------------------------
* Gain stage: current-limited transconductor into the threshold
* ------------------------------------------------------------
* The output can only source or sink the tail current, so neither state
* can pull the gain node to a rail. The tail has its own diode in
* moderate inversion. Gated by the stage-2 mirror diode it ran in triode
* with COMP high at every corner, because its drain sits one pair VGS
* below that diode's gate.
xp3b  gain_bias_c VBP      VIN         VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 uA from VBP
xp3bc gain_bias   vbpc_run gain_bias_c VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2  ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3b  gain_bias   gain_bias GND        GND sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low VDSAT for the tail
xn3t  gain_tail   gain_bias GND        GND sky130_fd_pr__nfet_g5v0d10v5 w=16  l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 3 uA; 1.4 uA left td_low over 150 ns on the drawn core
xn3   gain_mir  dec_out    gain_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, keeps the tail saturated
xn3o  gain_out  dec_mirror gain_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3m  gain_mir  gain_mir   VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3o  gain_out  gain_mir   VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The gain node is tied to the threshold replica through a poly shunt,
* which sets the node's gain and its swing. A MOS shunt spread the
* swing further over the corners, because its resistance rises at the
* hot corners, where the bias current is also highest.
xrg_1 gain_out gain_r1  GND sky130_fd_pr__res_high_po w=0.35 l=50  $ 250 kohm in five segments
xrg_2 gain_r1  gain_r2  GND sky130_fd_pr__res_high_po w=0.35 l=50
xrg_3 gain_r2  gain_r3  GND sky130_fd_pr__res_high_po w=0.35 l=50
xrg_4 gain_r3  gain_r4  GND sky130_fd_pr__res_high_po w=0.35 l=50
xrg_5 gain_r4  trip_ref GND sky130_fd_pr__res_high_po w=0.35 l=50

* The replica is one unit of the first inverter on each side, diode
* connected. A wider replica device sat 0.1 V below the inverter's
* threshold at ss_cold and 5.5 V (narrow-width effect), which moved both
* trips up by 2 mV. Three units in series held the threshold too, but
* their resistance (about 390 kohm, from trip_ref's swing against the
* gain node's) let the shunt current pull trip_ref 0.5 V off it, so
* the gain node had to swing further and td_low missed on the drawn core.
xp3r  trip_ref trip_ref replica_source VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter unit
xn3r  trip_ref trip_ref GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter unit

xp3s  replica_source run_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a few mV at the replica current

* ------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------
* The chain has three stages, so xn3o takes dec_mirror and the gain
* node rises with dec_out. The middle stage is a small Schmitt trigger
* with about 0.15 V of hysteresis at gain_inv, well under 0.1 mV at the
* input. On a slow ramp the chain sits near mid-rail for about 150 ns,
* and without it the DRV edge and the M10 kick flipped the chain back
* (double DRV edge in the testmode bench at ff_cold).
* The first inverter is two units in parallel on each side: the
* replica's threshold, with twice the current into gain_inv's wiring.
xp4   gain_inv  gain_out VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ replica unit
xp4s  gain_inv  gain_out VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ replica unit
xn4   gain_inv  gain_out GND       GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4s  gain_inv  gain_out GND       GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

xp4a  schmitt_p gain_inv VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4b  comp_b    gain_inv schmitt_p VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4f  schmitt_p comp_b   GND       VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the hysteresis
xn4b  comp_b    gain_inv schmitt_n GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4a  schmitt_n gain_inv GND       GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4f  schmitt_n comp_b   VIN       GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the hysteresis

xp5   COMP   comp_b   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives about 50 fF
xn5   COMP   comp_b   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Hysteresis select: HYS = FORCE_EN ? FORCE_VAL : COMP
* ------------------------------------------------------------
xp6   force_en_b FORCE_EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6   force_en_b FORCE_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp7a  sel_force FORCE_EN  VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7b  sel_force FORCE_VAL VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7a  sel_force FORCE_EN  nand7   GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7b  nand7     FORCE_VAL GND     GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp8a  sel_comp force_en_b VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8b  sel_comp COMP       VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8a  sel_comp force_en_b nand8 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8b  nand8    COMP       GND   GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Select hold capacitors
* The select nodes stand still in normal mode behind small drivers. An
* edge beside them kicked sel_force 0.19 V past VIN at a trip, and the
* force_en_b edge kicked sel_comp 0.58 V past it and COMP 0.13 V as test
* mode ended (ff_hot). Gate capacitors hold them and slow the force_en_b
* and sel_force edges.
xn6c  GND force_en_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 45 fF
xn7c  GND sel_force  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 45 fF
xn8c  GND sel_comp   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 30 fF, 2 ns more on HYS

* The M10 gate edge is slowed by a poly resistor after a short-L NAND.
* A fast opening edge on the wide switch kicks ISNS down and can re-trip
* the comparator. Long-L NAND devices slowed it before, but the sel_comp
* edge coupled through their gate area and took HYS 0.33 V past VIN.
xp9a  hys_drive sel_force VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp9b  hys_drive sel_comp  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9a  hys_drive sel_force nand9 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9b  nand9     sel_comp  GND   GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr9   hys_drive HYS       GND   sky130_fd_pr__res_high_po w=0.35 l=50  $ 50 kohm, about 5 ns into the M10 gate

* dummy gate drive, slowed like HYS for its smaller gate
xp10  hys_b_drive hys_drive VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10  hys_b_drive hys_drive GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr10  hys_b_drive hys_b     GND sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm into a third of the M10 gate load

* ------------------------------------------------------------
* Standby switches
* ------------------------------------------------------------
* With RUN low the cascode gates go to VIN, which stops both tails, and
* the gain node is held low, so COMP rests high, the state that an empty
* inductor asks for at the wake. The gain mirror is held off, so the
* held gain node draws no current.
xp11  run_b RUN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn11  run_b RUN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

xp12p vbpc_run run_b VBPC VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp12o vbpc_run RUN   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn12g gain_out run_b GND  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp12m gain_mir RUN   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VBN is part of the shared bias interface and is not used here.

.ends hysteretic_comparator
