=====================================================
dip_led_current_sense: hysteretic LED current control
=====================================================

1. Description
==============

dip_led_current_sense is the current-sense and control IP of a 5 V
hysteretic buck LED driver, built on the 5 V devices of SKY130
(g5v0d10v5). It holds the average LED current at 1.000 A within 4 % over
VIN 4.5 V to 5.5 V, process and -40 C to 105 C, with a 0.2 ohm sense
resistor between VIN and CS in series with the LED and a 56 uH inductor.

A cascode high-side sensor forces the drop V(VIN,CS) across R1 and sinks
ISNS = V(VIN,CS)/R1 into the comparator's conversion resistor R4 + R5. The
comparator compares V(ISNS) with a single 210 mV reference. While its output
COMP is high the switch is on, the current rises and M10 shorts R5, so COMP
falls when ISNS·R4 reaches 210 mV. With R5 open the same current gives a
higher voltage, and COMP rises again only when ISNS·(R4 + R5) falls to
210 mV. R1, R2 and R4 are 19 units and R5 is 2 units of one 3 um wide
res_high_po segment, so the trip points at the sense resistor are 210 mV and
190 mV (1.05 A and 0.95 A), set by ratios of like resistors. The average
current then depends on REF, on offsets and on the loop delay, not on the
sheet resistance.

A SystemVerilog controller on the 1.8 V supply enters a production test mode
on a serial code at TM while DIM is low. In test mode it opens the
comparator's hysteresis loop, forces M10 on or off, and routes COMP or the
hysteresis state to TESTOUT.

2. Block diagram
================

The analog top cell ``led_current_sense`` holds one instance of each block
below. The controller drives four 1.8 V nets into it through level shifters.

::

   VIN ──┬── Rsense 0.2 ohm ──┬── CS ── LED ── 56 uH ── SW ── switch ── GND
         │                    │                          └── Schottky to VIN
   ┌─────┴────────────────────┴──────────── led_current_sense ──────────┐
   │ bias_reference ── VBP VBPC VBN VBNC ──┐                            │
   │                                       v                            │
   │ high_side_sensor (VIN, CS) ── ISNS ─> hysteretic_comparator <── REF │
   │                                       │  R4, R5, M10 (HYS)         │
   │                                       ├─ COMP ─> drive_buffer ─────┼─> DRV
   │                                       └─ COMP, HYS ─> test_mux ────┼─> TESTOUT
   │ logic_supply_monitor ── VDD18_OK ─> level_shifter x4               │
   └──────────────────────────────────────────^─────────────────────────┘
                   DRV_EN FORCE_EN FORCE_VAL SEL (1.8 V)
   TCK TM RSTN DIM ──> test_controller (SystemVerilog, VDD18)

3. Pins
=======

The pins of the analog top cell and of the controller are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - VIN
     - 4.5 V to 5.5 V
     - supply
     - supply of every analog block, high end of the sense resistor
   * - CS
     - VIN
     - input
     - low end of the sense resistor
   * - GND
     -
     - supply
     - ground of both domains
   * - REF
     - analog
     - input
     - 210 mV reference (10 kohm source on the bench)
   * - DRV
     - VIN
     - output
     - high turns the switch on; drives the switch driver, 1 pF at most
   * - VDD18
     - 1.62 V to 1.98 V
     - supply
     - controller, level shifter inputs, TESTOUT buffer
   * - DIM
     - 1.8 V
     - input
     - high enables regulation; low holds DRV low and allows test entry
   * - TCK
     - 1.8 V
     - input
     - test clock, 10 MHz at most, runs only during test
   * - TM
     - 1.8 V
     - input
     - serial test code, sampled on the rising edge of TCK
   * - RSTN
     - 1.8 V
     - input
     - controller reset, active low, asynchronous
   * - TESTOUT
     - 1.8 V
     - output
     - selected test state, 5 pF load

4. Operation
============

4.1 Regulation
--------------

The sense drop rises at S_up = Rs·(VIN - V_LED - I·R_series)/L while the
switch is on and falls at S_down = Rs·(V_LED + V_D + I·(Rs + DCR))/L while
the Schottky diode carries the current. Each trip comes late by the
comparator's delay plus the switch driver's, so the current turns at
I_high + S_up·t_up and I_low - S_down·t_down. The falling slope is about
three times the rising one and the lower trip is the slower, so the delays
lower the average by about 2.5 mA. With VIN from 4.5 V to 5.5 V the
switching frequency runs from about 125 kHz to 210 kHz at tt.

4.2 Start-up and supplies
-------------------------

The bias reference is a beta multiplier with its pair in weak inversion, so
its current stays within 0.6 and 1.7 times nominal over the corners. Its
start-up senses the core's own current: a small copy of the core's NMOS
current holds a start node at ground while the core runs, and when that
current is zero a chain of PMOS diodes lifts the node and two small devices
pull the core's PMOS gates down. It rests on no leakage, so a core stopped
with VIN present restarts within a few microseconds at every corner (the
restart row, with gmin at 1e-15), and the pull devices carry no current once
the core runs. The chain draws 13.7 nA at worst (ff, 105 C, 5.5 V). After a
10 us VIN ramp DRV goes high within about 11 us, once VIN has passed the
lockout's threshold. A VDD18-present monitor in the VIN domain clamps every
level shifter's output low while VDD18 is absent, so DRV stops within 1 us
when VDD18 collapses and never pulses during a VIN ramp without VDD18.

4.3 PWM dimming
---------------

While DIM is low DRV is held low and the inductor drains to zero in about 15 us
to 18 us. After DIM rises the current must climb from zero to the first trip
before regulation starts, so a DIM pulse shorter than the minimum DIM-high
time t_min delivers less than its share. A DIM-low time longer than the
standby timer adds the wake delay. t_min is 32.53 us at tt and VIN 5.0 V, and
50.99 us at worst (ss, -40 C, VIN 4.5 V), 0.51 us and 1.02 us more than
without standby. The table gives t_min at each corner of the lock from
``make dimming`` at commit e293a86.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_min at VIN 4.5 V (us)
     - t_min at VIN 5.5 V (us)
   * - tt
     - 45.06
     - 25.60
   * - ss_cold
     - 50.99
     - 27.79
   * - ss_hot
     - 39.95
     - 23.75
   * - ff_cold
     - 50.62
     - 27.47
   * - ff_hot
     - 39.83
     - 23.70

The average LED current against DIM duty at 1 kHz and 10 kHz is shown
below. It is composed from one transistor run of a 1000 us DIM pulse and its
drain, which holds for every DIM-low time longer than the drain, and agrees
with direct runs of whole PWM periods within 0.07 mA (doc/dimming.rst).
The first peak after DIM rises is within 0.01 mA of the later ones, with no
runt pulse.

.. image:: plots/dimming.png

4.4 Under-voltage lockout
-------------------------

DRV is COMP and DRV_EN and VIN_OK. The lockout compares VIN/20, from twenty
equal res_high_po segments, with REF on a PMOS-input comparator. The
comparator's offset is multiplied by 20 at VIN, so mismatch spreads both
thresholds far more than REF and the divider's ratio do, and the rising
threshold of a part can come near the 4.5 V bottom of the VIN range. A small
segment shorted while VIN_OK is low gives the hysteresis. VIN_OK rises near
4.2 V at nominal and falls about 0.3 V lower, and the lockout draws 1.2 uA to
1.9 uA from VIN. VIN_OK stays low wherever the lockout's own bias has not
started, and a floor from the bias holds it low below 2.0 V to 2.9 V, so a REF
that is still rising cannot open it at low VIN. With REF absent the comparator
holds COMP low, so DRV does not pulse either. On a 10 mV/us ramp of VIN from
0 V through the board's 20 mohm and 10 uF this holds at the corners of the
lock. At the crossings sf, -40 C with high passives (REF at 210 mV and at
0 V) and fs, 105 C with low passives (REF at 0 V), DRV rose once below the
falling threshold (section 12). The thresholds, the stop after a fall of VIN
and the resume after a brown-out to 1.0 V are given at each corner of the lock
below, from the CI run recorded in the README.

.. include:: supply_modes.rst

The figure shows VIN, VIN_OK and DRV on the lockout's slow ramp at tt, with a
sense drop below the lower trip so that COMP asks for the switch
(``make uvlo_plot``). VIN rises at 10 mV/us through the threshold and falls
back through the lower one.

.. image:: plots/uvlo_tt.png

On a fast dip the lockout lags VIN by about 0.5 us (VIN from 5.0 V to 2.5 V
in 1 us at tt: VIN_OK falls at 2.65 V), and DRV follows VIN_OK within 3 ns.
The board cases are in doc/board_cases.rst (``make board_cases``).

4.5 Standby
-----------

Once DRV_EN and FORCE_EN have both been low for 20 us to 60 us at the
corners of the lock (74 us at ss, -40 C, 5.5 V), which is longer than the
inductor takes to drain, the sensor's sink cascodes and the
comparator's tails, threshold replica and gain node are switched off. The
reference, the lockout, the VDD18 monitor and the level shifters stay on, and
the quiescent current falls to the figures of the table above. A shorter
DIM-low gap leaves everything on, so the sensor never wakes against a
full-scale sense drop. When DIM rises, DRV is held low for a wake delay of
0.25 us to 1.0 us while the sensor and the comparator settle, and then rises
once with no runt. Test mode keeps everything on.

5. Test mode
============

5.1 Code
--------

The code is shifted in MSB first at TM on the rising edge of TCK while DIM is
low. When the upper byte of the shift register equals 8'hA5 and the mode
register is out of reset, the lower byte is taken as a command. A valid
command is loaded and clears the shift register. A command with any of bits
7 to 3 set is ignored and clears nothing. RSTN low or DIM high resets the
shift register and the mode register at once, with no clock. The release
passes a two-stage synchroniser on TCK, so two idle TCK cycles must follow
DIM's fall (or RSTN's rise) before the code.

The command bits are listed below.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Meaning when 1
   * - 0
     - TEST
     - test mode: FORCE_EN high, DRV_EN low
   * - 1
     - FORCE_VAL
     - M10 forced on, the upper-trip state
   * - 2
     - SEL
     - TESTOUT shows HYS instead of COMP

In normal mode SEL is 0, so TESTOUT shows COMP.

5.2 Production test
-------------------

The production test program (``python3 -m dip_led_current_sense.tester``)
sends A5 03 after two idle TCK cycles with DIM low, ramps the sense drop
from 196 mV to 224 mV at 0.5 mV/us and reads the upper trip where TESTOUT
falls. It then sends A5 01, ramps from 204 mV to 176 mV and reads the lower
trip where TESTOUT rises, and raises DIM to leave the test mode. The average
current is predicted at VIN 4.5 V, 5.0 V and 5.5 V as the static mean of the
two readings plus the model's delay term at that VIN (model/delay_terms.toml,
from the model bench at tt: -2.88 mA, -2.59 mA and -2.14 mA). A part passes
only if all three predictions lie within 4 % of 1 A. A missing, inverted or
unreadable reading fails the part.

Note that with M10 forced there is no hysteresis at the comparator, and the
kick of the COMP edge on REF and ISNS (about 2.5 mV, settling in 150 ns)
makes TESTOUT toggle twice more within 300 ns of the trip. The program reads
the first edge in each window.

6. Electrical characteristics
=============================

The table below gives every row of the specification and of the project,
over the five corners of the lock: tt (5.0 V, 1.80 V, 27 C), ss_cold and
ss_hot (4.5 V, 1.62 V, -40 C and 105 C) and ff_cold and ff_hot (5.5 V,
1.98 V, -40 C and 105 C), with high passives at the cold corners and low
passives at the hot ones. Rows with a VIN list run at each VIN at each
corner. Typ is the tt value (at VIN 5.0 V where the row runs there). The
sensor and comparator are simulated from their extracted layout
(capacitance only) and every other block from its schematic.

.. include:: characteristics.rst

The model's own figures at each corner, its average current against VIN,
inductance and LED drop, and the trip points against temperature are in
doc/records.rst (``make records``). The crossings of process, supply,
temperature and passives that the lock leaves out are in doc/crossings.rst
(``make crossings`` at commit 18b994f, extracted core). Every row holds there
except three, which stay open. The lower-trip delay misses 150 ns at ss,
105 C with high passives (166.7 ns at VIN 4.5 V and 158.7 ns at 5.5 V). With
REF at 0 V, DRV rose once under VIN 3.6 V at sf, -40 C. The loop bench at ff,
105 C with low passives and VIN 5.0 V did not finish within its time-out. The
wake bench gave no figure at ss, -40 C, 5.5 V because standby began after its
DIM rise; with a longer DIM-low it gives a wake of 1.12 us with no runt
(design note 66).

7. Mismatch
===========

The sign-off's offset row draws 30 fixed-seed mismatch samples of the trip
bench at tt on the extracted core and gives the sigma of the upper trip at
the sense resistor. The figure below is from the CI run recorded in the
README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - upper trip sigma, 30 samples at tt (offset_sigma row)
     - 1.744 mV

The lower trip shares the sensor pair and the comparator pair with the upper
trip, so the midpoint is taken to spread as the upper trip does. Three sigma
of 1.744 mV is 2.6 % of the 200 mV midpoint. With the worst systematic error
of the average current over the corners of the lock and the crossings
(0.53 % low, 0.99469 A at ss, 105 C with high passives and VIN 4.5 V, from
``make crossings`` at commit 18b994f, whose circuit is the one signed off) it
gives about 3.1 % low, inside the 4 % limit.

8. Typical curves
=================

The inductor current and DRV at tt and VIN 5.0 V, from ``make loop``, are
shown below.

.. image:: plots/loop_tt_5v0.png

The average LED current against VIN at each corner of the lock, from the
model, is shown below.

.. image:: plots/records_iavg_vin.png

The static trip points against temperature at the typical process, from the
model's .dc block runs, are shown below.

.. image:: plots/records_trips_temperature.png

The trip delay against the sense slope, measured in the model's block runs
and fitted as t = base + spread/sqrt(S), is shown below. The upper-trip
delay grows with the slope at most corners (design note 40), so the fit
takes a negative spread there.

.. image:: plots/records_delay_slope.png

The average LED current against inductance, from the model at tt, is shown
below. Dashed parts lie outside the slopes of the delay runs, where the
delay fit is extrapolated.

.. image:: plots/records_iavg_inductor.png

The average LED current against the LED's forward drop at 1 A, from the
model at tt, is shown below.

.. image:: plots/records_iavg_led_drop.png

9. Application notes
====================

9.1 Spikes at CS
----------------

The review of the first circuit found that at zero sense current the
sensor's loop is nearly open (15.7 dB of loop gain), and that a 10 ns step of
0 V to 0.21 V at CS overshot ISNS to 301.5 mV at ss_cold and settled in
472 ns, with a phase margin of 51 to 103 degrees from 0 V to 0.42 V of sense
drop (schematic runs). In the converter the sense resistor carries the
inductor current, which cannot step, so no such step reaches CS. A board
that couples the switch node into CS, or a capacitor across the LED that is
charged through the sense resistor, must keep such spikes out of the sense
drop. The sensor's phase margin at the upper trip current is in the table of
section 6.

9.2 Trip jitter
---------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the trip jitter is an estimate from .noise. The model bench
takes the noise at the lower trip with M10 forced off and no power switch
in the deck (the PDK gives a fully-on 5 V NMOS negative thermal noise),
refers it to the sense drop and integrates it from 1 kHz to 1/(2·t_down).
At tt the sense noise is about 106 uV rms, which gives about 21 ns rms on the
rising slope at VIN 5.0 V and about 8 ns rms on the falling slope. The same
input noise is taken for the upper trip. The per-corner figures are in
doc/records.rst.

9.3 Board
---------

The figures of this datasheet were made with a 0.2 ohm sense resistor, a
56 uH inductor with 50 mohm DCR, a 1 A 40 V Schottky diode, a white LED of
3.2 V at 1 A and 27 C, a 5 V NMOS switch of about 0.08 ohm with a tapered
driver on VIN, and VIN through 20 mohm with 10 uF.

The IP has no open-LED flag. With the LED open the sense current is zero, so
COMP asks for the switch and DRV stays high, and the board must clamp the LED
terminals against the inductor's voltage.

10. Test controller
===================

The controller has a 16-bit shift register (15 bits stored), a key match, a
3-bit mode register and a two-stage reset synchroniser. Its self-checking
Icarus testbench runs every command, an invalid command, an aborted code,
DIM toggled mid-code, entry right after DIM falls, RSTN low at every point
of a code, a code at 10 MHz and a fixed-seed random sequence against a
reference model, and its reset test checks every output for unknown values
after reset. The stock OpenROAD flow on sky130_fd_sc_hd (``make flow``)
gives 64 standard cells on a 45.3 um square die, timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate. The figures are in the table of section 6.

11. Layout
==========

The core (sensor_front, sensor_output and hysteretic_comparator) is drawn by
one Magic Tcl script from the PDK's device generators (``make layout``). M1/M2
and the comparator's input pair are common-centroid quads with dummies, and
R1, R2, R4 and R5 are rows of equal 3 um res_high_po segments with dummies,
placed so that the rows line up. Every tap ring and tap bar is strapped in
metal1 with an mcon every 0.5 um, and sensor_output has its own substrate ring
on GND. M10 and its dummy stand over R5's heads, joined to them by metal1
alone, and their gate resistors stand beside them, so HYS and hys_b end at the
switch. The comparator's select nets run to their spines between VIN and GND
shield tracks and shield spines. The drawn core passes DRC and LVS in the
analog sign-off configuration.

.. image:: plots/core_layout.png

12. Open items
==============

The items below are open in the sign-off's list and are printed by CI.

- The lower-trip delay misses 150 ns at the crossing ss, 105 C with high
  passives (166.7 ns at VIN 4.5 V).
- With REF at 0 V, DRV rose once under VIN 3.6 V at the crossing sf, -40 C,
  VIN 4.5 V. VIN_OK pulsed high for about 10 ns as the lockout's floor
  released at VIN 2.12 V, while COMP still sat at VIN.
- On a 10 mV/us ramp of VIN from 0 V to 5 V through the board's 20 mohm and
  10 uF, with the board's power stage, the inductor empty and DIM high through
  the controller, DRV rose once below the lockout's falling threshold at the
  crossing sf, -40 C with high passives and VDD18 1.62 V, both with REF at
  210 mV through 10 kohm (at VIN 2.02 V) and with REF at 0 V, and at the
  crossing fs, 105 C with low passives and VDD18 1.98 V with REF at 0 V (at
  VIN 2.75 V). These were single runs of that ramp outside the project's
  benches, on the circuit signed off at commit bcd1037; no attempt has been
  made on them.
- The loop bench at the crossing ff, 105 C with low passives and VIN 5.0 V did
  not finish within 30 minutes.
- The production test case of a part at 203.0 mV and 183.2 mV is expected to
  fail, but with the delay terms of the circuit as built it is predicted at
  0.9626 A and passes, so the case stays as a listed miss.
