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

Every figure below comes from the whole `signoff run signoff/dip_led_current_sense.toml` made by `.ci/run` on a clean clone on 2026-12-22, on the schematic (no block is drawn yet, so nothing is extracted). The verdict of that run was `SIGNOFF OPEN`: every row with a bench passed, and the rows whose parts are not built yet stand in `signoff/pending`. The worst value over the corners is given, with the corner where it fell.

| Row | Figure | Limit | Worst value | At | Range over corners |
|---|---|---|---|---|---|
| iavg | loop.iavg_a | 0.96 to 1.04 A | 0.9937 A | ss_hot, VIN 4.5 V | 0.9937 to 0.9966 A (15 runs) |
| iavg_typical | loop.iavg_a | 0.96 to 1.04 A | 0.9941 A | tt, VIN 5.0 V | |
| offset_sigma | trip.vhi_mv | sigma at most 2 mV | 1.33 mV | tt, 30 samples | mean 209.39 mV |
| hysteresis | testmode.hys_mv | 17 to 23 mV | 19.71 mV | ff_hot | 19.71 to 19.95 mV |
| trip_match | testmode.match_mv | at most 1 mV | 0.006 mV | tt | |
| delay | delay.td_ns | at most 200 ns | 130.6 ns | ss_hot, VIN 5.5 V | 89.6 to 130.6 ns |
| startup_bias | startup.bias_err_pct | at most 5 % | 0.35 % | ss_cold, VIN 4.5 V | |
| startup_drv | startup.drv_high_us | at most 50 us | 10.58 us | ss_cold, VIN 4.5 V | 9.40 to 10.58 us |
| sensor_stability | stability.pm_deg | at least 45 deg | 51.3 deg | ff_cold | 51.3 to 59.5 deg |
| quiescent | iq.iq_ua | at most 80 uA | 49.6 uA | tt | |
| quiescent_stretch | iq.iq_ua | at most 40 uA (stretch) | 49.6 uA, missed | tt | |
| supply_loss_stop (project) | supply.drv_stop_us | at most 1 us | 0.45 us | ss_cold | 0.21 to 0.45 us |
| supply_absent_pulses (project) | supply.drv_pulses | 0 | 0 | every corner | |
| startup_bias_current (project) | startup.bias_ua | 5 to 20 uA | 19.30 uA | ff_hot | 7.42 to 19.30 uA |
| model_agreement, model_error_stretch | model benches | | not built | | |
| logic_bench, logic_reset | logic bench | | not built | | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | flow script | | not built | | |

In the same run the loop switched at 110 kHz to 217 kHz, with peaks of 1.048 A to 1.052 A and valleys of 0.937 A to 0.941 A. The valley lies about 12 mA below 0.95 A because of the lower-trip delay (122 ns to 145 ns on the delay bench) on the 13 to 15 mV/us fall, which is why the average sits near 0.994 A. The lower-trip delay td_low_ns is printed by the delay bench and has no row.

The figure below shows the inductor current and DRV at tt and VIN 5.0 V, from `make loop` (the loop bench through `signoff sim`, on the schematic).

![Inductor current and DRV at tt, VIN 5.0 V](doc/plots/loop_tt_5v0.png)

Each bench was timed alone at tt with `signoff sim` on this machine, against its CPU target: loop 32 s a run (120 s), trip 15 s (20 s), testmode 17 s (60 s), delay 61 s (90 s), startup 16 s a run (60 s), stability 3 s (10 s), iq 8 s (20 s) and supply 20 s (60 s).

The last whole `.ci/run` on a clean clone took 316 s of wall time on 8 cores, of which 304 s were the sign-off run (the aim is 30 minutes).

## 3. Commands

The main job simulates the whole converter at the typical corner, prints the average LED current and writes `build/loop.png` with the inductor current and DRV:

    make loop

The tests are the project's pytest suite, the whole `signoff run` on every configuration in `signoff/`, and the list of open items. This is what `.ci/run` calls after installing what it needs:

    make check

While designing, one bench at one corner is run by `make sim BENCH=delay CORNER=ss_cold`.

## 4. Tools

The sign-off command `signoff` is required. It judges every bench against the specification's limits, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The simulations need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the controller runs as its RTL through d_cosim), the SKY130 PDK under `PDK_ROOT`, GNU make, and Python 3.11 with numpy and pytest (matplotlib for the plot of `make loop`).

## 5. Repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file, and the analog top `led_current_sense` |
| `rtl/` | the test controller |
| `benches/` | the sign-off decks, the board parts and the controller's cosimulation |
| `dip_led_current_sense/` | waveform measurements, the test-code generator and the plot |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review table and design notes |
| `tests/` | pytest tests of the measurements and the generator |
