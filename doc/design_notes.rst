==========================================
dip_led_current_sense design notes
==========================================

Each note records a failure met while the first circuit was built, with its
cause and the fix that was kept. Figures name the bench that showed them.

1. Comparator stages resting at a rail
======================================

The first comparator had a lossless mirror load in stage 2 and a gain stage
loaded by a current source. Both nodes sat at a rail between trips and then
integrated the slow sense ramp after the crossing, so the upper and lower trip
delays were 323 ns and 349 ns at tt on a block bench. This is the fault of
review finding R1 one stage later. Triode shunts now make stage 2 and the gain
stage lossy, and the gain node is referred to a replica of the first inverter's
threshold, so it tracks the ramp. The block bench then gave 103 ns and 146 ns.

2. Gain-stage shunt against supply current
==========================================

A shorter gain-stage shunt (L = 2.5 um) gave 85 ns and 131 ns, but it left the
gain node near 3 V between trips, inside the first inverter's conduction range,
and the comparator drew 28 uA. The shunt is L = 6 um and the first inverter is
w = 0.42 um, l = 4 um, for 20.1 uA at tt and about 18 ns more delay.

3. Stage-2 tail without its gain stage
======================================

Raising the stage-2 tail to 8 uA without scaling the gain stage moved the upper
trip by -1.2 mV, because the gain device no longer matched the mirror's current
density. The tail was set back, and the two are scaled together.

4. M10 on-resistance at ss_hot
==============================

A 20 um M10 measured 118 ohm at ss_hot with 4.5 V on its gate, above the
95 ohm share of the current budget. M10 is 28 um wide (two fingers), 82 ohm at
ss_hot, with its half-size dummy scaled to match.

5. Impact ionization in the sensor output device
================================================

With M3's n-well on VIN, the ff models give an impact-ionization current of
about 46 % of M3's drain current at 4.9 V across it, which made the sensor gain
46 % high at ff_cold and ff_hot. The n-well of M3 is tied to its source (node A),
so that current returns through R1 inside the loop. The gain error fell to
0.14 % at most.

6. Sensor loop speed
====================

The loop is slowest at the gate node of M1 and M2 (about 1 pF through roughly
24 kohm). A 4 pF feed-forward capacitor from A to that node raised the unity
gain frequency but peaked the closed-loop response by 5 % at 500 kHz, so it was
dropped. Compensation is 0.39 pF at M3's gate, which keeps 51 degrees at
ff_cold. Shortening M3 to L = 1 um lowered the margin and added 0.3 % of
impact-ionization error at tt, so M3 stays at two 25/2 devices.

7. Cascode gate headroom in the reference
=========================================

The first cascode-bias diodes left only 0.65 V across the unit PMOS at tt. They
were weakened to 0.9/20 (PMOS) and 0.48/20 (NMOS) for 0.9 V to 1.0 V across the
unit devices, which keeps 0.2 V to 0.3 V above saturation at ss_cold.

8. Transmission-gate pin order in the test mux
==============================================

The transmission gates were first written with gate and source swapped, which
drew 600 uA and left TESTOUT stuck low. The devices follow drain, gate, source,
body.

9. Controller reset at time zero
================================

With RSTN already low at time zero, the controller's flops stayed unknown in
Icarus, because the reset edge came before the flops were armed. The reset
request is computed in an ``always_comb`` block, which runs after the flops are
armed. The shift and mode registers are reset from the synchroniser output, so
their release is synchronous to TCK.

10. Co-simulation time reversal
===============================

With a 0.1 ns output delay on the d_cosim instance, the loop bench at VIN 5.0 V
and 5.5 V printed "time reversal in Icarus Shim VPI" right after DIM rose, and
one run ended with a time step too small at the output bridge. The delay is the
margin d_cosim uses to cut the analog step when Icarus answers. It is 1 ns, with
1 ns input bridges, and the loop bench then ran at all three supplies.

11. Time step too small at switch turn-off
==========================================

With the trapezoidal rule, the loop bench at VIN 5.5 V stopped at 3.08 us with
a time step too small at the source of the last driver stage, where the 24 mm
switch turns off. All benches use Gear integration (set once in the sign-off
configuration), and the run then finished in 29 s.

12. Operating point with the switch on
======================================

A start-up deck whose operating point had DIM high put the switch on at DC,
where the inductor is a short, so the operating point had no consistent
solution. The start-up deck holds DRV_EN low at its operating point only, and
the transient starts from VIN at 0 V with DRV_EN high.

13. Cosimulation and a separate operating point
===============================================

The start-up deck first ran ``op`` and then ``tran`` with the cosimulated
controller. The second analysis restarted d_cosim, which then found no ports
("mismatched XSPICE/co-simulator input counts: 4/0"). In that bench RSTN is low
throughout, so the controller sits in reset with DRV_EN equal to DIM. Its
outputs come from sources through the same kit buffer, and the other decks keep
the cosimulated controller.

14. Every .dc point needs gmin stepping
=======================================

In the delay bench each .dc point of the whole IP fell back to gmin stepping,
so a 1000-point sweep took over three minutes. The reference alone shows it on
some points, and the start-up branch and the cascode gate lines both take part.
The static trips are now found by a coarse sweep of 2 mA steps over 206 mV to
214 mV (186 mV to 194 mV for the lower trip) and a fine sweep of 0.1 mA steps
around the coarse crossing, and the transient takes 5 ns steps. Run alone, the
delay bench then took 67 s at ss_hot and 61 s at tt. In the whole sign-off run,
with eight runs side by side, its slowest run fell from 137 s to 122 s. The
cause in the reference is not yet removed.

15. Switch turn-off at the cold corners
=======================================

Even with Gear integration, the loop bench at ff_cold stopped at the first DRV
fall (2.15 us, VIN 5.0 V) with a time step too small, and at ff_cold and
ss_cold with VIN 5.5 V it crawled for over 12 minutes without reaching the
second cycle. The 24 mm switch was driven straight from the last driver stage,
so its turn-off edge was far sharper than a discrete switch allows. The board's
switch has the 2 ohm gate resistance of a discrete part, and the loop bench at
ff_cold then finished at all three supplies.
