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
so a 1000-point sweep took over three minutes. The static trips are now found
by a coarse sweep of 2 mA steps over 206 mV to 214 mV (186 mV to 194 mV for
the lower trip) and a fine sweep of 0.1 mA steps around the coarse crossing,
and the transient takes 5 ns steps. Run alone, the delay bench then took 67 s
at ss_hot and 61 s at tt. In the whole sign-off run, with eight runs side by
side, its slowest run fell from 137 s to 122 s. This note first blamed the
start-up branch and the cascode gate lines of the reference, which was wrong.
Note 20 gives what was found since.

15. Switch turn-off at the cold corners
=======================================

Even with Gear integration, the loop bench at ff_cold stopped at the first DRV
fall (2.15 us, VIN 5.0 V) with a time step too small, and at ff_cold and
ss_cold with VIN 5.5 V it crawled for over 12 minutes without reaching the
second cycle. The 24 mm switch was driven straight from the last driver stage,
so its turn-off edge was far sharper than a discrete switch allows. The board's
switch has the 2 ohm gate resistance of a discrete part, and the loop bench at
ff_cold then finished at all three supplies.

16. Impact ionization in the reference's PMOS cascodes
======================================================

On the reference's design deck at tt, the first weak-inversion core had
w=2.5 l=2 PMOS cascodes, and the left cascode drew 3.97 uA of substrate
current against 2.85 uA in its source device, so the two branches ran at
6.8 uA and 2.85 uA. The kit's 5 V PMOS bin of 1 um to 3 um width and 2 um to
4 um length models heavy impact ionization (over 100 % of the drain current at
2.8 V). The core cascodes are w=5 l=5, and no branch of the reference carries
measurable substrate current at any corner.

17. Length-dependent threshold in the VBP diode
===============================================

On the reference's design deck at tt, a VBP diode of two w=10 l=20 devices in
series at 2.5 uA set 5.45 times that current in the w=10 l=10 unit load instead
of 4, because the kit's threshold shift depends on L. The diode is four w=10
l=10 devices in series, which copies the load's own bin.

18. Start-up latch stuck off at power-up
========================================

A start-up latch that cut its own pull-up once the reference ran settled in its
off state during the 10 us VIN ramp, because its sense node followed VIN
through junction capacitance before the reference had started. On the
reference's design deck the current stayed at zero at tt, ss_cold and ff_cold.
A MIM capacitor from VIN now lifts the kick node at power-up, the running core
holds that node at GND with no current, and only an off PMOS leaks into it.

19. Cascode gate too low for the wide-swing PMOS diode
======================================================

With a w=0.5 l=20 VBPC diode, VBPC sat 3.2 V below VIN at ss_cold, and the
cascode of the core's wide-swing PMOS diode fell into triode. That unbalanced
the mirror and raised the reference current by 17.5 % from 4.5 V to 5.5 V on
the reference's design deck. With a w=0.6 l=20 diode the unit current moves
1.65 % from 4.5 V to 5.5 V at ss_cold. The diode does not keep every core
cascode saturated, as this note first stated. At ss_hot and 4.5 V the
right-hand core cascode (xmpc_right) has 0.528 V across it against a VDSAT of
0.512 V, 16 mV of margin (make headroom, schematic, commit 7b22b53), under the
50 mV that every tail and cascode must keep.

20. Gmin stepping in self-biased loops of 5 V NMOS
==================================================

The new reference still needs dynamic gmin stepping, at its operating point and
at every point of a VIN sweep of the reference alone (11 of 11 points at tt),
although each sweep point starts from the converged point before it. The cause
is not the start-up branch or the cascode lines. A four-transistor beta
multiplier of the kit's 5 V devices with an ideal 25 kohm resistor steps on 9
of 22 points of such a sweep, and steps on none with either NMOS replaced by a
1.8 V device. Looser tolerances (reltol 1e-2, vntol 1e-3, abstol 1e-9), higher
iteration limits (itl1 and itl2 of 1000) and test copies of the 5 V NMOS model
without impact ionization, body resistance network or GIDL did not remove it.
The cause therefore lies in the kit's 5 V NMOS model inside a positive-feedback
loop and was not found further. No nodeset is used, because a nodeset only
helps the first point. Gmin stepping stays, and each bench is held to its CPU
target instead.

21. Thick-oxide marker of the substrate ring
============================================

The kit's 5 V substrate guard ring has 0.17 um of tap, and the thick-oxide
marker that Magic generates around it came out 0.54 um wide, under the 0.6 um
minimum (hvi.1), in the KLayout DRC of sensor_front's sink row. Each side of
every substrate ring and tap bar is widened to 0.29 um of tap, and drc then
passed.

22. Latch-up distance in the input quads
========================================

With taps only on the ring around the 2 x 6 quad of 25/4 devices, Magic's rules
in the DRC of sensor_front found p-diffusion over 15 um from an n-tap (LU.3) in
the middle columns. A vertical well tap now crosses the quad on its axis of
symmetry, with the two halves 1.5 um apart, so the common centroid is kept, and
the same quad serves the comparator's input pair.

23. Spines beside the MIM capacitor
===================================

Metal3 spines 0.6 um from the compensation capacitor's bottom plate failed
capm.11 (1.34 um) and capm.2b_a (1.2 um) in the DRC of sensor_front. Only the
VIN spine, which is the bottom plate's own net, now touches the capacitor, and
the next spine is 2.6 um away. The top plate reaches the D spine on metal4.

24. Taps in the comparator's device rows
========================================

In the first comparator layout, rows with many gate and drain tracks put the
ring taps more than 15 um from some devices, and the DRC showed LU.2 and LU.3
errors. A tap bar now stands in every gap between two devices in a row, and
the comparator passed DRC.

25. Sweep range of the comparator block bench
=============================================

The comparator block bench first swept its 1 Mohm feed over 5.2 V to 5.8 V,
which holds the upper trip at tt only. At ss_cold the high res_high_po corner
moves the trip below that range and the coarse measure found nothing. The
coarse sweep now covers 3.5 V to 8.5 V in 50 mV steps, with a fine sweep of
1 mV steps around the crossing, and the bench ran at every corner.

26. Solver stall in the start-up bench at ff_cold
=================================================

After the new reference and comparator, the start-up bench at ff_cold and
VIN 5.5 V (the run of the project row on the reference current) stopped at
53.5 us with a time step too small at the source of the switch driver's last
NMOS, so the run gave no figure. The maximum-order-2 Gear rule did not help,
and the trapezoidal rule ran through but read a bias error of 3.7 % at 50 us
against 0.006 % with Gear. The transient step is held to 10 ns, and the run
then finished in 28 s with the same figures as the other corners.

27. Gain node pulled to ground by its own device
================================================

The gain device xn3 had a 3 uA current-source pull-up but nothing limiting its
pull-down, and the PMOS shunt to the replica passes little current once the
node is below the replica. In the lower-trip state the node rested 1.9 V to
2.0 V below the first inverter's threshold (comparator block deck at tt,
142 ns lower-trip delay), and the delay bench gave td_low_ns = 201 ns at
ff_cold and 4.5 V. The gain stage is now a differential pair with a mirror
load, whose tail copies the stage-2 mirror diode, so the node is pushed by at
most the tail current in either direction.

28. Replica dragged by the gain-stage current
=============================================

With the current-limited stage driving the old replica (w = 0.42 um,
l = 20 um, about 1.5 uA) through a MOS shunt, the current drawn out of the
replica pulled it down to 1.0 V, and the gain node still sat 1.3 V below the
threshold (block deck, tt). With the replica tied straight to the gain node,
the node stayed within 50 mV to 150 mV, but the first inverter never left its
linear range, the output inverter drew 58 uA to 216 uA, and the upper-trip
delay rose to 208 ns at tt and 332 ns at ss_cold with 0.6 times bias. A shunt
now sits between the node and the replica and sets a swing of a few hundred
mV, and a small middle stage follows the first inverter.

29. Gain-stage tail out of saturation
=====================================

A tail gated from VBN needs about 0.49 V across it, but the pair's common
source sits near 0.12 V, so the tail ran in triode at 1.1 uA of its 3 uA
(block deck, tt). Its current grew in the lower-trip state as dec_out rose,
which made the swing lopsided (+0.24 V and -0.73 V). The tail was then gated
from the stage-2 mirror diode at half its density. This note first said that
it saturated at 0.3 V, which held only with COMP low. With COMP high its
drain sits one pair VGS below the mirror diode's gate, and it ran in triode
(VDS 0.296 V against a VDSAT of 0.433 V at ss_hot and 4.5 V, 0.143 V against
0.191 V at ff_cold, headroom bench on the schematic at commit 0aed9c9). Note
53 gives the tail its own diode.

30. Replica width and the narrow-width effect
=============================================

A replica of w = 0.84 um devices sat 0.1 V below the threshold of the
w = 0.42 um first inverter at ss_cold and 5.5 V, which moved both static trips
up by about 2.2 mV in the delay bench (212.15 mV and 192.13 mV against
209.70 mV and 189.92 mV). The replica is now three of the inverter's own
w = 0.42 um, l = 4 um devices in series on each side, and the static trips stay
between 209.07 mV and 209.53 mV at every corner.

31. MOS shunt spread over the corners
=====================================

With a complementary MOS shunt the gain node rested -1.38 V and +1.50 V from
the threshold at ss_hot and 4.5 V with 1.7 times bias, and only -0.24 V and
+0.30 V at ff_cold with 0.6 times bias (block deck), because the shunt's
resistance rises at the hot corners where the bias current is also highest.
A 250 kohm res_high_po shunt gives -1.17 V and +1.19 V against -0.30 V and
+0.38 V, and cut both trip delays at ss_hot by 14 ns to 15 ns.

32. Double DRV edge on the slow ramp
====================================

With the faster chain, the testmode bench at ff_cold saw DRV rise again 19 ns
after its normal-mode upper-trip fall (vlo_mv 209.11 mV, match_mv 19.83 mV). On
the 0.5 mV/us ramp the chain stayed near mid-rail for about 150 ns, and the DRV
edge and the M10 kick pushed the first inverter back while the gain node did
not move. A 0.4 uA keeper limited from VBP and VBN cured it, but it
regenerated slowly, so td_low_ns rose to 157 ns at ff_cold and 4.5 V and the
delay run at ff_cold and 5.5 V aborted. A 2 fF capacitor from comp_b to the
gain node tripped 0.4 mV to 0.7 mV early on the slow ramp, and one from COMP to
the first inverter's output oscillated in the block deck. The middle stage is
now a Schmitt trigger with about 0.15 V of hysteresis at its input.

33. Switch turn-off time step after a trip
==========================================

With the Schmitt feedback devices at l = 2 um, the loop bench at tt and 5.5 V
stopped at 6.14 us with a time step too small at the source of the board
driver's xn3, at the switch turn-off right after an upper trip. With
l = 3 um the run finished, and all 15 corner and supply runs of the loop bench
then completed. The stall lies in the board's switch turn-off and depends on
the exact DRV timing, so it can come back after any change to that timing
(note 26 met the same stall in the start-up bench).

34. Half-current cascode replica and the operating point
========================================================

The core cascode replica of the reference was run at half current (two
w=2.5 l=10 PMOS in series, a w=20 NMOS and twelve degeneration segments) to
bring the quiescent current at tt from 40.9 uA to 39.7 uA, under the stretch
goal of 40 uA. The start-up bench was unchanged at every corner, but in the
crossing run the delay bench at ss, -40 C and 4.5 V gave no figure. The
operating point of its transient failed in dynamic and true gmin stepping and
in source stepping, and ngspice's transient operating point then left the
inductor at 0.45 A instead of 0.935 A, so the ramp never reached the upper
trip. With the replica at full current the same deck converges by dynamic gmin
stepping. This is the fragile convergence of note 20, and the replica is back
at full current, so the stretch goal is missed by 0.9 uA.

35. Solver stall in the delay bench at sf, -40 C
================================================

In the crossing run on the schematic, the delay bench at sf, -40 C and
VIN 5.5 V stopped at 8.26 us, at the switch turn-off after the upper trip,
with a time step too small, so neither delay row had a figure there. A
maximum step of 5 ns still met a step too small, and with the step held to
2 ns the run finished with td_ns = 92.7 ns and td_low_ns = 89.3 ns, in 112 s
with a second run beside it. The delay bench holds its step to 2 ns.

36. DRV chatter from wire coupling in the comparator's output chain
===================================================================

The trip bench on the extracted core at tt gave four DRV pulses under 300 ns
at both trips with the first drawing of the new gain stage. The gain rows
placed their tracks in the order the nets first came, so comp_b ran beside
gain_inv (12.8 fF) and gain_inv beside gain_out (16 fF), and the fast nodes
kicked the slow ones back across their thresholds. The gain rows and the
spines now take an explicit order that keeps each fast node beside static nets
or nets that move the same way, which leaves every such opposite-moving pair
under 1 fF, and the same bench gives one DRV edge at each trip (209.26 mV and
189.81 mV).

37. Lower-trip delay on the drawn core
======================================

With the core drawn, the delay bench at ss_hot and VIN 4.5 V gave td_low_ns =
204.6 ns on the extracted comparator against 108.8 ns on the schematic. The
extracted wiring put 75.5 fF on gain_out, 57.1 fF on gain_inv and 70.7 fF on
trip_ref: every net of the output chain ran on long tracks out to the spines
beyond the rows. To find where the time went, each internal node's value at
the static lower trip (from the bench's .dc sweep) was compared with the time
at which the transient reached it. After the sense crossing the extracted core
took 29 ns to ISNS, 26 ns more through the preamplifier, 27 ns through stage
2, 34 ns through the gain stage, 30 ns through the first inverter and 7.5 ns
to DRV. The replica, three units in series on each side (about 390 kohm, from
trip_ref's 1.1 V swing against the gain node's 1.8 V), let the shunt current
pull trip_ref 0.5 V off the inverter's threshold, so the gain node swung
1.8 V between trips.

Attempt 1, on a copy of the extracted netlist at ss_hot and 4.5 V: the
gain-stage tail at 3 uA instead of 1.4 uA gave 184.1 ns; the shunt cut to
three segments gave 203.8 ns; the tail at 3 uA with two or three inverter
units gave 173.7 ns and 172.5 ns; with the replica three times stronger as
well, 144.9 ns.

Attempt 2, drawn: a single replica unit on each side, the tail at 3 uA, two
inverter units in parallel, and local spines for gain_inv, trip_ref, gain_out
and comp_b between the two gain rows. The wiring fell to 53.5 fF on gain_out,
31.9 fF on gain_inv and 39.3 fF on trip_ref, and td_low_ns was 152.7 ns, still
over 150 ns.

Attempt 3, drawn: stage 2 at 12 uA with one triode shunt device instead of
two in series (half the output resistance, and twice the current for the
pair's gm), the gain-stage tail kept at 3 uA by half the mirror density, and
dec_out on a local spine too. td_low_ns was 135.0 ns. The gain_inv spine
stood beside the trip_ref spine at a 1 um pitch with 4.7 fF between two nets
that move opposite ways at a trip (note 36), so it now stands 3 um off
(2.0 fF), and td_low_ns at ss_hot and 4.5 V is 131.8 ns. In the clean-clone
CI run at commit 5dd10c3 the row delay_lower gave 119.1 ns to 139.1 ns over
the corners of the lock, worst at ss_cold and 4.5 V, and the crossing run at
commit f01d796 gave 163.5 ns at ss, 105 C with high passives, which stays
open. The quiescent current at tt rose from 40.9 uA to 51.8 uA (limit
80 uA), so the stretch goal of 40 uA is missed by more.

A copy of a sign-off run deck used for probing must keep the lines after
.endc: the corner's supply is set there, after the bench's own .param line,
and a copy cut at .endc ran at the bench's default of 5.5 V.

38. Start-up bench step at ff, -40 C, low passives
==================================================

In the crossing run on the extracted core after note 37, the start-up run at
ff, -40 C and VIN 5.5 V with low passives stopped with a time step too small
43.8 us into the run, so startup_bias_current had no figure there. With the
step held to 5 ns the stall moved to 53.4 us; with 2 ns the run finished in
61 s and gave 9.64 uA. The start-up bench holds its step to 2 ns, as the delay
bench does (note 35).

39. TESTOUT toggles twice more at a forced-state trip
=====================================================

In the first tester run at tt (VIN 5.0 V, extracted core), TESTOUT fell at
the upper trip, rose 150 ns later and fell again 120 ns after that, and did
the same at the lower trip. The falling COMP edge kicks REF and ISNS down
together by about 2.5 mV through the input pair's capacitance (REF has its
10 kohm source, ISNS the 40 kohm of R4). As the kick settles, the
preamplifier's differential output passes back through zero while the sense
ramp (0.5 mV/us) has moved only 0.07 mV past the trip. In normal mode the
opening of M10 steps ISNS by 10 %, far more than the kick, so DRV has a single
edge, as the loop and trip benches check. With M10 forced there is no
hysteresis, and the decision stage's own must stay under 1 mV. The tester
reads the sense drop at the first TESTOUT edge in each window, and the extra
edges fall within 0.15 mV of the ramp after it. The datasheet states this in
its test-mode section.

40. Model of the average current
================================

The model (the Python model, fed only by block runs at the same corner)
first took its trip delays from ramps that turned 0.4 us after each trip, and
the first rising ramp followed the operating point instead of a lower trip.
The measured upper-trip delay rose with the slope (114.2, 121.9 and 123.2 ns
at 2.5, 4.5 and 7.5 mV/us at tt), the opposite of an integrating comparator.
A first cycle that only sets the comparator's history and ramps that turn
0.2 us after the trip, as the inductor current does in the converter, gave
the same delays within 0.05 ns, so the rise is the circuit's own and the fit
t = base + spread/sqrt(S) takes a negative spread for the upper trip (worst
residual 1.5 ns over the three slopes). The static trips first came from a
coarse sweep of 1.5 mV steps and a fine one of 60 uV over 1.8 mV. The planted
fault that draws one first-stage load narrow moved the trips by 21 mV and out
of the coarse range, so the measure failed instead of the figure. The coarse sweep
now spans 160 to 260 mV in 4 mV steps, followed by 0.4 mV and 40 uV steps. At
tt and VIN 5.0 V the model gives 0.99534 A against the loop deck's 0.99538 A
(model_vs_loop at commit 3b3163c).

41. Solver stalls in the model's and the dimming runs
=====================================================

With the planted first-stage load fault, the model's delay run at ff, -40 C
stopped with a time step too small at a switch edge (2 ns step cap), so the
row gave no figure instead of failing. The delay run now holds its step to
1 ns, and the fault moves model.error_pct to 7.2 % to 12.9 % over the corners
of the lock. The dimming runs first had a free step and stalled at a switch
turn-off 145.4 us into the run at tt and VIN 5.5 V; with a 10 ns cap the
stall moved to the end of the drain at ff, -40 C and VIN 5.5 V, where the
inductor current reaches zero with both diodes off. With a 5 ns cap every
run of make dimming finished (commit 9ac602a).

42. Restart of a stopped reference
==================================

The kick-capacitor start-up lifted its node only on a VIN edge. With the core
stopped and VIN static, the node was held by the leakage of xmp_leak against
xmn_run, so whether the core restarted depended on the solver's gmin. The
restart bench holds ngate and ncas at GND through the operating point, lets
them go at t = 0 with VIN static and gmin at 1e-15, and compares the reference
current with an operating point solved without the hold. With the kick
start-up (the planted fault startup_leakage_kick, tt) the running point was
10.23 uA and the current was still at zero after 40 us, so the bench gave no
figure.

The start-up now senses the core's own current. A tenth of the left NMOS
current, cascoded by ncas, is drawn out of the node start, which a chain of
three PMOS diodes and one grounded-gate PMOS lifts from VIN. With the core at
zero, start rises and two small NMOS pull pgate and VBPC down. Once the core
runs, start sits within 2.3 mV of GND, the pull devices carry 0.5 pA at most,
and the chain's subthreshold current is the only cost, 13.7 nA at ff, 105 C,
5.5 V and under 1 nA at the other corners of the lock (operating point of the
reference alone, gmin 1e-15, commit 13d2d8c). Six grounded-gate devices of
the same size in series drew 1.47 uA at ff, -40 C, 5.5 V in a dc run of the
chain alone, so the diodes are what keeps the cost down. The restart bench
gives restart_us of 0.86 to 3.48 us over the corners of the lock, the longest
at ff_cold (restart bench at commit 4af33f4).

43. Start-up on a slow VIN ramp
===============================

The first sense device was a full copy of the left NMOS (w = 40 um). At zero
current its subthreshold current into start outweighed the chain, which is
weak at low VIN, so on a 10 mV/us ramp the reference reached 5 uA only at VIN
3.78 V (tt, reference and lockout alone, transient with gmin 1e-15). The
lockout then opened at 3.79 V with REF at 0 V, because the floor had no bias
below that. A sense device of a tenth the width, cascoded by ncas (which is at
GND while the core is stopped), brought the 5 uA point down to 2.11 V at tt,
2.26 V at ss, -40 C and 2.05 V at ff, 105 C in the same run, and the lockout
floor to 2.05 to 2.93 V over the corners in the uvlo bench (commit 1c7836d).

44. Start-up bench stall at ff, -40 C, 5.5 V
============================================

With the new start-up and the lockout, the start-up bench at ff_cold stopped
with a time step too small 42.6 us into the run at VIN 5.5 V (node
vsel#branch), so startup_bias_current had no figure. As in note 38, the step
is now held to 1 ns, and the run gave 7.33 uA.

45. Headroom of the reference's cascodes
========================================

The PMOS cascode on the mirror's diode side (xmpc_right) stood 16 mV above
VDSAT at ss, 105 C and 53 mV at ff, 105 C, because VBPC comes from a weak
diode whose gate-source voltage rises faster with temperature than the core's.
A diode of w = 1.2 um moved VBPC so far up that the mirror pair went into
triode at every corner (38 to 58 mV under VDSAT). With w = 0.7 um both hold.
The table below gives VDS less VDSAT in mV at the operating point of the
reference alone with a unit load on VBP and VBPC (gmin 1e-15, commit
13d2d8c). The reference current at the same points was 7.33 to 15.82 uA.

=============  =====  =======  ======  =======  ======
Device            tt  ss_cold  ss_hot  ff_cold  ff_hot
=============  =====  =======  ======  =======  ======
xmpc_right       547      855     172      811     183
xmp_right        256      169     438      138     359
xmnc_left        485      654     350      598     295
xmn_left         182      146     218      151     222
xmn_right_a      122       97     147      103     151
xmpc_vbp_a       571      884     183      847     205
xmp_vbp_a        270      170     476      131     384
=============  =====  =======  ======  =======  ======

The higher VBPC leaves the comparator's rows as they were: delay 117.65 ns at
ss_hot and 114.57 ns at ss_cold (VIN 5.5 V), delay_lower 131.81 ns at ss_hot
and 139.03 ns at ss_cold (VIN 4.5 V), on the extracted core at commit 13d2d8c.

46. Lockout thresholds from a dc sweep
======================================

A .dc sweep of VIN down from 5.5 V was meant to follow the lockout's
hysteresis branch, but the solver failed to converge at single points and
restarted them by gmin stepping, which lands on the branch with VIN_OK low. The
down sweep then fell at the rising threshold (4.156 V both ways at tt), with
gmin at 1e-12 as well as at 1e-15. The brownout bench reads both thresholds on
a 10 mV/us ramp of its own transient before the dip, so they come from the
same run as stop_us and resume_us.

47. Lockout hysteresis and default state
========================================

The first hysteresis switch (w = 1 um) had about 3 kohm on, so with the
segment shorted tap sat at VIN/19.8 and the rising threshold was 4.156 V
(tt, dc of the lockout alone). A switch of w = 4 um brings tap to within 0.3 %
of VIN/20. The hysteresis segment of one twelfth of a unit then gave 0.340 to
0.360 V over the corners in the uvlo bench, above the 0.3 V aimed at, and with
a segment of l = 19.5 um it is 0.292 to 0.315 V over the corners (uvlo,
commit 1c7836d).

The lockout's ready node was first held low by a chain of PMOS diodes, as in
the reference's start-up. With VBP and VBPC tied to VIN (bias absent) and gmin
at 1e-15, the chain and the off lift devices balanced at ss, -40 C with ready
at 2.15 V and VIN_OK at 0.6 V, a leakage balance. The chain is replaced by six
long NMOS in series whose gates sit at a quarter of VIN on the divider, a
current that does not need the bias. With the bias absent, ready is now below
1 uV and VIN_OK below 0.1 uV at every corner; with the bias running, the sink
draws 8.7 to 62 nA against the 0.25 uA lift and the lockout draws 1.21 to
1.89 uA from VIN (operating points of the reference and lockout alone at each
corner's VIN, gmin 1e-15, commit 1c7836d).

48. Standby timer spread over the corners
=========================================

The first standby timer ran its 2 pF node down from VIN with a 1/320 copy of
the VBN density, and a strong-PMOS detector tripped about one PMOS threshold
below VIN. It gave 58.0 us at tt. At 1.25 pF it gave 19.9 us at ss_hot and
69.4 us at ss_cold (wake bench, schematic comparator), outside the window of
20 us (the longest drain of the inductor) to 60 us. The timer current itself
spans 30.8 nA at ss_cold to 83.4 nA at ff_hot (a block run of the reference
and the timer alone), and the PMOS threshold rises at the cold corners, where
the current is also lowest. The detector is now a plain inverter near 0.4 VIN
and the timer capacitor is 0.61 pF. The standby delay is then 20.4 us at
ss_hot, 21.5 us at ff_hot, 35.7 us at tt, 59.0 us at ff_cold and 60.3 us at
ss_cold (wake bench, schematic comparator, commit 7b22b53), so the window is
met with little margin at both ends. At ss_hot the sense drop was 0.69 mV when standby
began, so the inductor had drained.

49. Wake delay longer than the sensor needs
===========================================

The first wake delay (0.39 pF run down by a fifth of the VBN density) held
DRV_EN off for 2.42 us at ss_cold and 2.0 us at ff_cold, over the 2 us of
standby_wake. In the same runs the sensor and the comparator had settled
about 0.2 us after RUN rose (ISNS within 1 mV of its final value, COMP high
throughout). The wake capacitor is now 0.16 pF. Note that the sensor
wakes with a pulse on ISNS of about 50 ns, 153 mV at ss_cold and 267 mV at
ff_hot, when the sink cascodes turn on and pull D down. The comparator is
still starting then, and COMP stayed high in both runs (wake bench with the
waveform written, schematic comparator, commit 7b22b53). The wake delay, 0.25
us at ff_hot, must outlast that pulse.

50. Operating point of the wake bench
=====================================

The wake bench first held DRV_EN high through its operating point, so the IP
stayed out of standby. The switch was then on at the operating point, and the
held 0.935 A split between the switch and the current source, which left
0.40 A in the inductor. DRV_EN is now low at the operating point, as in the
delay bench, and FORCE_EN (with FORCE_VAL, M10 on) holds the IP out of
standby until DRV_EN rises. The runt count first measured every rise and
fall until a measure failed, and signoff rejected the bench for the failed
measure. The deck now counts the DRV edges from the waveform first and
measures only edges that exist. Two more traps were met while these benches
were written. A debugging `print` of node voltages after an `op` wrote lines
of the form `v(node) = value`, and signoff then gave the iq rows no value,
so a bench prints figures only. ngspice's `max` takes two arguments, so the
largest value of a vector is taken with `vecmax`.

51. Solver stalls in the wake bench at ff_cold
==============================================

With the kit buffers on the controller nets the wake bench stopped with a
time step too small at ff_cold, at 3.003 us with a 5 ns cap, at 3.373 us with
a 2 ns cap (each 3.35 ns after a DIM-low gap began, where the switch also
reached its upper trip) and at 15.58 us. The first gap now begins at 2.5 us,
before the first trip at every corner, and the controller nets are driven
through 50 ohm with 2 ns edges, as in the loop bench's test pins. Every corner
then finished with a 2 ns cap.

52. HYS and hys_b past the rails
================================

In the delay bench at ff_hot and VIN 5.5 V HYS rose 331.5 mV above VIN
(273.2 mV at 4.5 V), because the sel_comp edge coupled through the gate area
of the long-L HYS NAND (Review of the signed-off core, G3). A short-L NAND
with a 50 kohm poly resistor into HYS brought HYS to 20 mV, but hys_b, driven
by a long-L inverter from HYS, then reached 165 mV above VIN and 122 mV below
ground. The dummy's gate is now driven by a short-L inverter from the NAND
output through a 100 kohm resistor, so both gate edges are RC edges of about
5 ns, and hys_b stays within 9 mV of the rails. The upper and lower trip
delays moved by less than 1 ns (ff_hot, schematic comparator).

53. Enable edge into the drive buffer
=====================================

With the gated enable from the standby block, the drive buffer's gate node
rose 104.4 mV above VIN at ss_cold (delay bench, both supplies), 3 ns after
DRV_EN rose, because the fast enable edge coupled into the NAND output before
its NMOS pair conducted. The enable's output inverter is now weak (w = 1 um
and 0.42 um, l = 1 um), and the node stays within 42 mV of VIN.

54. Lost clock edge in the tester run
=====================================

With DIM low from the start, the tester run began in standby, and at tt the
controller never entered test mode (tester_verdict 0, schematic comparator).
The sense and TESTOUT stayed still, but the solver backed up its time step 98
times against 25 for the same run awake, and one TCK edge of the first code
never reached the controller's RTL, since the co-simulation cannot be taken
back with a rejected step. Held awake by a forced enable, the same run
entered test mode. The tester program now starts with DIM high and lets it
fall at 0.5 us, inside the reset pulse, so the part is awake at the
operating point and the codes arrive well inside the standby delay. The run
then gave 209.54 mV and 189.74 mV and a verdict of 1 at tt.

55. Tail and cascode headroom
=============================

The stage-2 tail cascode had 0.27 V against a VDSAT of 0.51 V at ss_hot and
4.5 V with COMP high (headroom bench, schematic, commit 0aed9c9), because the
stage-2 pair's common source sits one pair VSG above the first-stage loads.
Its margin does not depend on the cascode's size (VBPC plus its threshold
less the tail node), so the cascode was removed, and the device now serves as
the stage-2 standby switch. The gain-stage tail of note 29 now copies a
moderate-inversion diode of its own, fed with 1.5 uA from VBP through a
cascode on the switched VBPC line. At commit 7b22b53 every tail and cascode
of the sensor and the comparator kept at least 66 mV, but the reference's
core cascode xmpc_right kept only 16 mV at ss_hot, which the wider VBPC diode
of note 45 mends. The table below was made by `make headroom` on the
schematics at commit b316eec, with the reference, the lockout and standby in,
and gives for each device the worse of the two comparator states (VDS, VDSAT
and margin in V). Every tail and cascode keeps at least 64 mV (xn3t at
ff_cold). The cascode of the VBN diode branch (xmnc_vbn) is left out: it
copies the sink's stack and runs in triode by design.

==========  ===========  ==========  =====  ======  ===========  =====  ======
Block       Device       ss_hot VDS  VDSAT  Margin  ff_cold VDS  VDSAT  Margin
==========  ===========  ==========  =====  ======  ===========  =====  ======
reference   xmp_left     1.378       0.934  0.444   0.597        0.453  0.144
reference   xmpc_left    2.397       0.498  1.899   4.071        0.235  3.836
reference   xmp_right    1.371       0.934  0.437   0.591        0.453  0.138
reference   xmpc_right   0.677       0.504  0.173   1.052        0.241  0.811
reference   xmp_vbn      1.375       0.934  0.441   0.596        0.453  0.143
reference   xmpc_vbn     1.445       0.501  0.944   3.586        0.236  3.350
reference   xmp_ncas     3.363       0.934  2.429   4.400        0.453  3.947
reference   xmp_vbnc     1.103       0.937  0.166   3.505        0.453  3.052
reference   xmnc_left    0.429       0.080  0.349   0.639        0.042  0.597
reference   xmnc_right   2.155       0.079  2.076   3.662        0.041  3.621
reference   xmn_right_a  0.199       0.051  0.148   0.133        0.030  0.103
reference   xmn_vbp      0.296       0.077  0.219   0.194        0.041  0.153
reference   xmnc_vbp     2.158       0.079  2.079   3.630        0.041  3.589
reference   xmn_vbpc     0.296       0.077  0.219   0.194        0.041  0.153
reference   xmnc_vbpc    1.023       0.080  0.943   3.190        0.041  3.149
sensor      xmi1c        1.262       0.362  0.900   3.241        0.154  3.087
sensor      xmi1         1.756       0.773  0.983   0.726        0.362  0.364
sensor      xmi2c        1.368       0.361  1.007   3.300        0.154  3.146
sensor      xmi2         1.757       0.773  0.984   0.726        0.362  0.364
comparator  xp1t         1.434       0.942  0.492   0.619        0.475  0.144
comparator  xp1c         1.152       0.431  0.721   2.754        0.205  2.549
comparator  xp2t         1.599       0.942  0.657   3.007        0.475  2.532
comparator  xp3b         1.498       0.959  0.539   0.655        0.499  0.156
comparator  xp3bc        2.192       0.455  1.737   3.951        0.219  3.732
comparator  xn3t         0.289       0.112  0.177   0.127        0.063  0.064
==========  ===========  ==========  =====  ======  ===========  =====  ======

56. Tap rings reached through one contact
=========================================

The kit's guard rings and the core's tap bars carried their licons under a
0.17 um strip of local interconnect, and each reached metal1 through the one
mcon of its tie, so the far side of a ring stood kohms from its net.
sensor_output extracted with its substrate tied to nothing. Every ring and bar
now carries metal1 over its whole length with an mcon every 0.5 um. Where the
risers of resistor heads or of M10 cross a ring, the metal1 of that side is
cut around each riser, and a metal2 strap over the side joins the pieces
through a via1 each. sensor_output has a substrate ring of its own around M3's
well, with the GND spine over its left side, and GND is the cell's fifth port.

``make layout`` writes the mcon count of each ring and bar to
build/layout/core.log. The counts at commit 7ac978d are listed below.

=================  ==============================  ===========================
Cell               Ring                            mcons
=================  ==============================  ===========================
sensor_output      xm3_A (n-well of M3)            150
sensor_output      xm3_GND (substrate)             174
sensor_front       xr12 (R1/R2 row)                576
sensor_front       xq_VIN (M1/M2 quad)             416, bar 130
sensor_front       xs_GND (sinks)                  458, 5 bars of 28
comparator         xr45 (R4/R5 row)                364
comparator         xm10_GND (M10 and dummy)        104
comparator         xi_VIN (input quad)             416, bar 130
comparator         xf_VIN (tail and select)        316, 9 bars of 51
comparator         xg_VIN (gain p row)             422, 10 bars of 79
comparator         xg_tail2 (stage-2 pair)         214, bar 79
comparator         xh_GND (gain n row)             448, 12 bars of 50
comparator         xrg (gain shunt)                222
comparator         xl_GND (loads and select)       334, 9 bars of 44
=================  ==============================  ===========================

The first straps were 0.4 um wide on every side. In the C extraction they
added about 2 fF to GND or VIN on each node of the output chain, where its
tracks cross the bars and ring sides (dec_out 24.7 to 27.9 fF, gain_out 45.4
to 47.7 fF). The vertical sides and the bars, which the tracks cross, now hold
the minimum metal1 over an mcon (0.23 um), which took back about 0.4 fF a
node. Standing the outer tracks of each row 1.6 um off the ring instead of
1.2 um changed no node by more than 1 fF, and was not kept.

57. M10's loop through the spines
=================================

M10 and its dummy stood at the end of the stage-1 load row, so the loop from
R5 through M10 ran on the MID and GND spines. M10 now stands over R5's top
head on MID and its dummy over the MID join, in a substrate ring of their own
above the R4/R5 row. A 0.5 um metal1 strap runs from the MID head straight
into M10's drain, and M10's sources reach R5's GND head through the ring's
bottom side and a second 0.5 um strap, with no via in either path. MID has no
spine any more.

The loop resistance is taken from an RC extraction of the comparator outside
CI by ``make m10_loop``. layout/comparator_rc.tcl runs Magic's extresist on
the flattened cell, and layout/loop_resistance.py solves the wiring network
between M10's drain terminals and R5's MID head (MID side) and between M10's
source terminals and R5's GND head (ground side). The results are compared
below with M10's own budget of 95 ohm.

==========================================  ========  ===========  ========
Layout                                      MID side  Ground side  Loop
==========================================  ========  ===========  ========
M10 in the load row, rings strapped         82.3 ohm  60.5 ohm     142.8 ohm
M10 over R5, commit 7ac978d                 14.0 ohm  11.9 ohm     25.9 ohm
==========================================  ========  ===========  ========

The first row was run at commit a74087e and agrees with the 82 and 62 ohm of
the design review. Most of what is left lies in M10's own 14 um drain and
source strips. The first placement looked up the new device's shape in the
same command that generated it. Tcl substitutes the shape table before the
call, so the lookup failed and the script stopped before it wrote the
comparator. The device is now generated in a command of its own.

58. Switching spine beside one preamplifier output
==================================================

The pre_sense and pre_ref spines stood at the end of the comparator's spines,
with hys_b beside pre_ref. They now stand side by side between the GND and VBP
spines, so that any edge couples onto both alike. The coupling onto the two
outputs is given below from the C extraction (``signoff extract`` of
hysteretic_comparator), before at commit 270fc32 and after at commit 7ac978d.

=========  ===================  ===================  ==================  ==================
Net        pre_sense, before    pre_ref, before      pre_sense, after    pre_ref, after
=========  ===================  ===================  ==================  ==================
hys_b      0.27 fF              8.27 fF              0.13 fF             0.26 fF
HYS        0.30 fF              0.30 fF              0.26 fF             0.28 fF
COMP       0.13 fF              0.14 fF              0.26 fF             0.31 fF
=========  ===================  ===================  ==================  ==================

The totals are 110.2 fF on pre_sense and 104.8 fF on pre_ref (117.6 and
117.5 fF before). The difference is to static or slow nets. pre_sense has
15.8 fF to tail1 and 32.4 fF to GND, and pre_ref has 10.5 fF to FORCE_EN and
force_en_b, which move only in test mode. At tt on the extracted core the
testmode bench gave a trip match of 0.0022 mV and a hysteresis of 19.72 mV
(commit 75ef954), and the trip bench's 30 mismatch samples gave an offset
sigma of 1.246 mV (commits 75ef954 and 7ac978d alike), against 0.0022 mV and
1.207 mV in the CI run at commit 391272a.

59. Trip delays on the strapped core
====================================

The delay bench at ss_cold and VIN 4.5 V on the extracted core gave the
figures below. The first row was run on a scratch copy of commit 270fc32.

==========================================  ==========  ============
Layout                                      td_ns       td_low_ns
==========================================  ==========  ============
Before the straps, commit 270fc32           128.25      139.11
0.4 um straps, M10 over R5, commit 75ef954  135.21      142.82
Narrow vertical straps, commit 7ac978d      133.71      142.13
==========================================  ==========  ============

Both rows hold (at most 200 and 150 ns), but the lower trip has lost 3.0 ns of
its margin and the upper one 5.5 ns. The largest changes in the extraction are
on HYS (57.4 to 71.5 fF) and hys_b (40.9 to 47.8 fF), whose gate load now
reaches the top of the cell, and about 2 fF on each node of the output chain.
Which of them costs the delay was not isolated.

60. Standby switches, gain bias and M10's gate resistors in the layout
======================================================================

The comparator's new devices are drawn in its existing rows, in rings with
strapped taps. The gain bias (xp3b, xp3bc) and the standby switches on the
cascode line and on run_b (xp12p, xp12o, xp11) stand beside the stage-1 tail
in the upper p row, so vbpc_run stays in that row. The replica header xp3s and
the gain-mirror switch xp12m stand at the left end of the gain p row, and the
gain-node switch xn12g beside xn3o, where the gain_out track already runs. The
tail xn3t (16 um) and its diode xn3b (8 um) are drawn as two fingers each, so
neither row grows in height, and xn3b and the run_b inverter's xn11 stand at
the right end of the bottom row. Netgen joins the fingers into the widths of
the schematic.

The gate resistors xr9 and xr10 stand right of M10's ring, each in its own
substrate ring tied to the GND track above R4 and R5. Their top heads sit on
M10's own gate tracks, so HYS and hys_b no longer reach the spines, and the
long runs down to the select logic are on hys_drive and hys_b_drive. The
contact counts of the changed rings (``make layout`` at commit 3a8da1c) are
given below against commit 5bc399d.

================  ==========  ===========
Ring or bars      Before      After
================  ==========  ===========
xf_VIN            316         402
xf_VIN bars       9 of 51     14 of 62
xg_VIN            422         452
xg_VIN bars       10 of 79    12 of 82
xg_tail2          214         220
xh_GND            448         470
xh_GND bars       12 of 50    13 of 54
xl_GND            334         344
xl_GND bars       9 of 44     11 of 50
xr9, xr10         none        222, 422
================  ==========  ===========

The comparator's cell grew from 118.1 by 245.7 um to 126.4 by 257.7 um.
LVS matched at the first attempt (75 devices, 43 nets) and DRC was clean.
The whole run of the core's analog configuration at commit 719463c ended in
SIGNOFF PASS, with worst figures of 0.094 % sensor gain error, 6.66 ns sensor
lag and 0.240 mV comparator offset over the five corners.

61. Trip delays and wiring with the gate resistors
==================================================

The delay bench at ss_cold and VIN 4.5 V on the extracted core of commit
3a8da1c gave a td_ns of 125.14 and a td_low_ns of 135.55 (at most 200 and
150 ns), against 133.71 and 142.13 at commit 7ac978d. The run was made on a
scratch copy whose top level ties the comparator's RUN to VIN, since the top
level of the models configuration does not pass RUN yet. The netlist changes
and the layout changes were not separated, so the gain is not assigned to
either. The wiring of the extracted comparator from that run is given below.

===============  ==============  ============  ============
Net              Total           To pre_sense  To pre_ref
===============  ==============  ============  ============
HYS              7.3 fF          0.00 fF       0.00 fF
hys_b            4.8 fF          0.00 fF       0.00 fF
hys_drive        63.5 fF         0.24 fF       0.25 fF
hys_b_drive      42.1 fF         0.20 fF       0.36 fF
===============  ==============  ============  ============

HYS carried 71.5 fF and hys_b 47.8 fF in the extraction of note 59. The totals on
pre_sense and pre_ref are now 115.8 and 110.0 fF. The extraction holds no
coupling to the resistor bodies, which are devices.

62. Delay bench on the models configuration
===========================================

The delay bench stopped in ngspice with an unknown subcircuit, because the
analog top still passes 11 ports to the comparator, which now has 12. The
figures of note 61 were taken on a scratch copy with RUN tied to VIN in the
top level. A deck copied from the run folder and run by hand failed with
"could not find a valid modelname" on the power switch, because signoff runs
ngspice in its HSPICE compatibility mode, where the kit's scale of 1e-6
applies. The deck ran with ``set ngbehavior=hsa`` in a .spiceinit beside it.

63. Couplings of the select logic
=================================

The select logic drives short-L gates, so its nodes are light. Its tracks ran side by side from
the xf and xl rows out to adjacent spines, about 50 um of track and 120 um of
spine for each pair. In the delay bench at ff_hot and VIN 5.5 V on the
extracted core of commit e293a86, sel_force rose 133 mV above VIN at the
upper trip and sel_comp 354 mV above VIN as test mode ended. Every select
track now runs out to its spine between VIN shield tracks (xf row) or GND
shield tracks (xl row), and a GND shield spine or a static spine stands
between every two select spines. The shield tracks are tied at their own
spine only. The couplings from the C-only extraction of the models
configuration are given below, before at commit e293a86 and after at commit
bba05a6.

======================  ==========  =========
Nets                    Before      After
======================  ==========  =========
sel_comp, sel_force     23.66 fF    0.44 fF
force_en_b, sel_force   19.67 fF    0.44 fF
COMP, force_en_b        8.17 fF     0.34 fF
COMP, sel_force         7.65 fF     0.68 fF
COMP, RUN               8.46 fF     0.28 fF
COMP, hys_drive         8.33 fF     0.12 fF
sel_comp, hys_drive     12.66 fF    1.24 fF
sel_comp, hys_b_drive   9.66 fF     0.19 fF
FORCE_VAL, force_en_b   8.25 fF     0.36 fF
force_en_b, pre_ref     5.10 fF     0.25 fF
======================  ==========  =========

The shields add wiring to the select nets. COMP carries 57.1 fF (50.8 fF
before), hys_drive 87.4 fF (64.2 fF), and pre_sense and pre_ref 120.5 and
114.8 fF (116.5 and 110.5 fF). The largest excursions past either rail in
the delay bench with the extracted core are given below, before at commit
e293a86 and after at commit bba05a6, with the delays. The ff_hot runs were at
VIN 5.5 V and the ss_cold runs at 4.5 V.

=========================  ========  ========  ========  ========
Node or figure             ff_hot    ff_hot    ss_cold   ss_cold
                           before    after     before    after
=========================  ========  ========  ========  ========
COMP                       85.4 mV   7.4 mV    66.4 mV   8.1 mV
sel_comp                   354.1 mV  7.7 mV    331.7 mV  13.0 mV
sel_force                  133.4 mV  17.1 mV   107.1 mV  16.2 mV
force_en_b                 83.6 mV   23.0 mV   91.1 mV   16.9 mV
hys_drive                  50.9 mV   11.8 mV   58.3 mV   16.2 mV
drive buffer gated node    25.0 mV   25.0 mV   17.2 mV   17.2 mV
gate_overshoot             85.35 mV  28.58 mV  66.37 mV  47.32 mV
td_ns                      115.24    115.42    124.85    125.51
td_low_ns                  121.34    121.78    135.58    135.87
=========================  ========  ========  ========  ========

The excursions were read from a waveform file written by a scratch copy of
the delay bench. COMP made one clean edge at each trip in every run. The
lower-trip delay at ss_cold moved by 0.3 ns with the heavier COMP.

64. Fine trip sweep that lost its operating point
=================================================

With the lockout and standby in the IP, the first point of the delay bench's
fine sweep of the upper trip at ff_hot and VIN 5.5 V failed dynamic gmin
stepping, true gmin stepping and source stepping, and ngspice took a
transient operating point instead. The sweep then read a static upper trip of
150.2 mV, so the ramp never crossed it and the bench gave no figure (commit
b316eec). The coarse sweep now also records the sense drop at its crossing,
and a fine sweep whose trip lies more than 0.5 mV from it is run again the
other way; a second miss stops the deck. The sweep run downward gave
209.28 mV at ff_hot and 5.5 V (commit 9fda1e1). Each trip is held in a
control variable, because a vector made by ``let`` is not seen after the next
analysis.

65. Select nodes kicked past the rails
======================================

The delay bench holds FORCE_EN high through its operating point and lets it
fall as DRV_EN rises. With the short-L HYS NAND the select nodes are light,
and the extracted core at commit b316eec gave COMP 102 mV above VIN at
ss_cold and 4.5 V (133 mV at ff_hot and 5.5 V), over the 100 mV of the
gate_overshoot row. The same runs, with the select nodes saved, gave sel_comp
542 mV and 581 mV above VIN as test mode ended, sel_force 156 mV and 189 mV
above VIN at the upper trip, force_en_b 87 mV and 98 mV, and DRV_EN_RUN 110 mV
below ground at the wake. Two attempts were made.

1. Gate capacitors of about 45 fF on force_en_b and sel_force and 30 fF on
   sel_comp (xn6c, xn7c, xn8c), and a PMOS gate capacitor of about 25 fF from
   DRV_EN_RUN to VIN (commit e293a86). COMP fell to 87 mV at ff_hot and 66 mV
   at ss_cold, but sel_comp stayed at 350 mV and sel_force at 133 mV, because
   the kicks came from 20 fF to 24 fF of wiring between the select nets.
2. Shields between the select tracks and spines (design note 63, commit
   bba05a6), with the capacitors kept. Every select node and COMP then stayed
   within 23 mV of the rails at both corners.

With both changes, a scratch copy of the delay bench at ss_cold and 4.5 V on
commit 18b994f that saves the select nodes gave DRV_EN_RUN 54.0 mV below
ground, RUN 25.7 mV above VIN and every select node and COMP within 17 mV of
the rails (gate_overshoot 47.3 mV, from a node of the row other than COMP).

66. Wake bench window at ss, -40 C, 5.5 V
=========================================

The standby timer runs down with a copy of the sink bias and its detector
sits near 0.4 VIN, so it is longest at the slow cold corners and at the high
supply. In make crossings at commit 18b994f the wake bench at ss, -40 C and
VIN 5.5 V entered standby 74.2 us after DIM fell, after the bench's DIM rise
at 74 us, and gave no figure. The long DIM-low of the bench now lasts 105 us.
The same crossing then gave a wake of 1.12 us with no runt, and ss_cold of the
lock 1.01 us, with standby 60.3 us after the DIM fall (scratch runs of the
changed deck on commit 18b994f).

67. Solver stalls in the loop and wake benches after the layout changes
=======================================================================

The CI run of commit a2acbf5 on a clean clone lost two figures to the solver.
The loop bench at ff_hot and VIN 5.0 V had not finished after 30 minutes:
scratch runs of its deck crawled at the switch turn-off 25 us into the run
with the step held to 5 ns, and about 40 us into it with 10 ns. The same run
at the crossing ff_hot_lv had timed out in make crossings at commit 18b994f.
The wake bench at ff_cold stopped on a time step too small at 9.05 us, at
the switch driver's third stage, with the step held to 2 ns. Neither circuit
is wrong there; the stalls move with the step limit. The loop deck now holds
the step to 4 ns, which ran the three supplies at every corner of the lock,
and the wake deck holds it to 1 ns, which ran ff_cold in 240 s.

68. A DRV pulse cut by DIM counted as a runt
============================================

With the wake deck's step held to 1 ns, the run at ff_hot on commit 3957c76
(scratch copy) counted one runt: DRV rose at a lower trip 9.973 us into the
run, 27 ns before the bench's DIM fall at 10.0 us, and fell with DIM 31 ns
after it rose. The pulse was cut by DIM's own edge, not made by the wake.
The wake deck now counts a short pulse only when DRV_EN is still high at
its fall, so a runt is one that the IP ends by itself.
