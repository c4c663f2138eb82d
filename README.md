# dip_led_current_sense

dip_led_current_sense is the hysteretic current-sense and control IP of a 5 V buck LED driver, built on the 5 V devices of SKY130 (g5v0d10v5). It holds the average LED current at 1.000 A within 4 % over VIN 4.5 to 5.5 V, process and -40 to 105 C. A cascode high-side sensor turns the drop on the 0.2 ohm sense resistor into a current ISNS. The comparator converts ISNS back to a voltage on R4 + R5 and compares it with a single 210 mV reference, and its own output shorts R5 through M10 while the switch is on. The two trip points at the sense resistor are therefore 210 mV and 190 mV (1.05 A and 0.95 A), set by ratios of like resistors. A SystemVerilog controller on the 1.8 V supply enters a production test mode on a serial code, forces each hysteresis state and routes it to TESTOUT.

## 1. Block diagram

```
 VIN ──┬── Rsense 0.2 ohm ──┬── CS ── LED ── 56 uH ── SW ── switch ── GND
       │                    │                          └── Schottky to VIN
 ┌─────┴────────────────────┴────────────── led_current_sense ─────────┐
 │ bias_reference ── VBP VBPC VBN VBNC ──┐                            │
 │                                       v                            │
 │ high_side_sensor (VIN, CS) ── ISNS ─> hysteretic_comparator <── REF │
 │                                       │  R4, R5, M10 (HYS)         │
 │                                       ├─ COMP ─> drive_buffer ─────┼─> DRV ─> switch driver
 │                                       └─ COMP, HYS ─> test_mux ────┼─> TESTOUT
 │ logic_supply_monitor ── VDD18_OK ─> level_shifter x4               │
 └──────────────────────────────────────────^─────────────────────────┘
                 DRV_EN FORCE_EN FORCE_VAL SEL (1.8 V)
 TCK TM RSTN DIM ──> test_controller (SystemVerilog, VDD18)
```

## 2. Results

Every figure below comes from the whole `signoff run signoff/dip_led_current_sense.toml` made by `.ci/run` on a clean clone on 2026-12-22 (commit 5dd10c3), which ended in `SIGNOFF OPEN`. In that configuration the sensor and the comparator are simulated from their extracted layouts (capacitance only), and every other block from its schematic; the column Source says so for each row. signoff's own table labels every row "on the schematic" in that run. The worst value over the corners is given, with the corner where it fell, and the margin against the limit.

<!-- results: begin -->
<!-- results: end -->

The analog configuration `signoff/dip_led_current_sense_core.toml` (DRC, LVS, extraction, one row on each drawn cell and the planted layout fault) ended in `SIGNOFF PASS` in the same CI run. The planted start-up fault was caught by the models configuration in that run. The crossings outside CI are in `doc/crossings_schematic.rst` (after the repairs, on the schematic) and `doc/crossings.rst` (on the extracted core, `make crossings` at commit f01d796, 12 minutes on 8 cores). Every row holds at every crossing on the extracted core except delay_lower at ss, 105 C with high passives (163.5 ns), which stands in `signoff/pending`.

The figure below shows the inductor current and DRV at tt and VIN 5.0 V, from `make loop`.

![Inductor current and DRV at tt, VIN 5.0 V](doc/plots/loop_tt_5v0.png)

The drawn core (sensor_front, sensor_output and hysteretic_comparator) is shown below.

![Layout of the core](doc/plots/core_layout.png)

The whole `.ci/run` of that clean clone took 330 s of wall time on 8 cores with nothing else running, against the aim of 30 minutes.

## 3. Commands

The main job simulates the whole converter at the typical corner, prints the average LED current and writes `build/loop.png` with the inductor current and DRV:

    make loop

The tests are the project's pytest suite, the whole `signoff run` on every configuration in `signoff/`, and the list of open items. This is what `.ci/run` calls after installing what it needs:

    make check

While designing, one bench at one corner is run by `make sim BENCH=delay CORNER=ss_cold`. The layout is drawn by `make layout`, and `make crossings` runs the short benches at the crossings outside CI and writes `doc/crossings.rst`. `make dimming` measures the minimum DIM-high time at every corner and the PWM dimming curve outside CI, and writes `doc/dimming.rst` with `doc/plots/dimming.png`. `make records` runs the model bench at the five corners of the lock and at the typical process over temperature, three runs at a time outside CI, and writes the model's datasheet curves and tables to `doc/records.rst` and `doc/plots/`. `make mismatch` gives the trips' midpoint and hysteresis over the 30 mismatch samples, and `make delay_terms` regenerates the production tester's delay terms (`model/delay_terms.toml`) from the model at tt after a change to the circuit or the board. `make logic` runs the controller's self-checking testbench and reset test in Icarus. The results table below is written by `python3 -m dip_led_current_sense.results` from a run's `spec/values.csv`, which also writes `doc/characteristics.rst` for the datasheet. The test controller is taken through the stock OpenROAD flow on sky130_fd_sc_hd by `make flow`, which is also the sign-off bench `flow`. It prints the worst setup and hold slack over the slow and fast Liberty corners with a 5 % derate, and the detailed router's violations.

## 4. Tools

The sign-off command `signoff` is required. It judges every bench against the specification's limits, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The simulations need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the controller runs as its RTL through d_cosim), the SKY130 PDK under `PDK_ROOT`, Magic, Netgen and KLayout for the layout, OpenROAD-flow-scripts with OpenROAD and Yosys for the controller's flow (`FLOW_HOME`, by default `/opt/orfs/flow`), GNU make, and Python 3.11 with numpy and pytest (matplotlib for the plots, which the plotting targets install).

## 5. Repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file, and the analog top `led_current_sense` |
| `rtl/` | the test controller |
| `flow/` | the controller's flow configuration, constraints and report script |
| `layout/` | the Magic script of the drawn core |
| `benches/` | the sign-off decks, the board parts and the controller's cosimulation |
| `dip_led_current_sense/` | the loop model and its block runs, the production tester, waveform measurements, the test-code generator, the records, dimming and mismatch reports, and the results tables |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design review table, design notes, records, dimming and crossing reports, plots |
| `tests/` | pytest tests, the controller's SystemVerilog testbenches and the planted faults |
| `model/` | the tester's delay terms, generated by `make delay_terms` |
