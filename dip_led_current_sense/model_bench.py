# ------------------------------------------------------------
# model_bench.py  model and model_vs_loop command benches
# ------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from . import characterise, model
from .figures import loop as loop_figures_of
from .measure import MeasurementError, format_figures

SUPPLIES = (4.5, 5.0, 5.5)
RISE_NOMINAL_V = 5.0


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"model bench: {missing} is not set; run it through signoff") from None


def parameter_figures(parameters):
    sensor = parameters.sensor
    return {
        "static_high_mv": 1e3 * sensor.upper_trip(),
        "static_low_mv": 1e3 * sensor.lower_trip(),
        "gain_on": sensor.gain_on,
        "hysteresis_ratio": sensor.hysteresis_ratio(),
        "sensor_offset_mv": 1e3 * sensor.offset_v,
        "comparator_offset_high_mv": 1e3 * (sensor.threshold_on_v - model.REFERENCE_V),
        "comparator_offset_low_mv": 1e3 * (sensor.threshold_off_v - model.REFERENCE_V),
        "delay_high_base_ns": parameters.upper_delay.base_ns,
        "delay_high_spread_ns": parameters.upper_delay.spread_ns,
        "delay_high_residual_ns": parameters.upper_delay.worst_residual_ns(),
        "delay_low_base_ns": parameters.lower_delay.base_ns,
        "delay_low_spread_ns": parameters.lower_delay.spread_ns,
        "delay_low_residual_ns": parameters.lower_delay.worst_residual_ns(),
        "switch_off_ns": parameters.switch_off_ns,
        "switch_on_ns": parameters.switch_on_ns,
    }


def slopes_at(parameters, supply):
    """Sense slopes (mV/us) at the static trips for one VIN."""
    board, sensor = parameters.board, parameters.sensor
    rise = board.rising_slope(supply, sensor.upper_trip() / board.sense_ohm)
    fall = board.falling_slope(sensor.lower_trip() / board.sense_ohm)
    return rise * board.sense_ohm * 1e-3, fall * board.sense_ohm * 1e-3


# ------------------------------------------------------------
# model: block runs at the corner, the model over VIN
# ------------------------------------------------------------
def model_bench():
    folder, header, netlist, _ = environment()
    parameters, _ = characterise.characterise(folder / "blocks", header, netlist)
    (folder / "parameters.json").write_text(parameters.to_json())
    figures = parameter_figures(parameters)

    errors = {}
    for supply in SUPPLIES:
        cycle = model.cycle(parameters, supply)
        tag = f"{supply:.1f}".replace(".", "v")
        figures[f"iavg_{tag}_a"] = cycle["iavg_a"]
        figures[f"fsw_{tag}_khz"] = cycle["fsw_hz"] / 1e3
        errors[supply] = 100 * (cycle["iavg_a"] - model.TARGET_A) / model.TARGET_A
    worst = max(errors.values(), key=abs)
    figures["error_signed_pct"] = worst
    figures["error_pct"] = abs(worst)

    # Jitter from .noise, an estimate: ngspice has no periodic noise analysis.
    rise, fall = slopes_at(parameters, RISE_NOMINAL_V)
    figures.update(characterise.noise(folder / "blocks", header, netlist, parameters.sensor.lower_trip(),
                                      parameters.lower_delay.at(fall), {"high": rise, "low": fall}))
    return figures


# ------------------------------------------------------------
# model_vs_loop: the model and the loop deck at one VIN
# ------------------------------------------------------------
def inlined(path, root):
    """A bench file with its .include $ROOT/... lines replaced by their text, $ROOT made absolute."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines += inlined(root / words[1][len("$ROOT/"):], root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def loop_deck(folder, header, netlist, supply, logic_supply):
    """The loop bench as a plain deck on this corner's models and cells."""
    root = characterise.ROOT
    lines = inlined(root / "benches" / "loop.spice", root)
    body = [line for line in lines[1:] if not line.lower().startswith(".param")]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body)
    # The corner's values go last, as ngspice keeps the last .param of a name.
    text += f"\n.param vdd={supply} vdd18={logic_supply}\n.end\n"
    deck = folder / "loop.sp"
    deck.write_text(text)
    return deck


def model_vs_loop_bench():
    folder, header, netlist, supply = environment()
    logic_supply = float(os.environ.get("SIGNOFF_VDD18", "nan"))
    if logic_supply != logic_supply:
        raise SystemExit("model_vs_loop: SIGNOFF_VDD18 is not set")
    parameters, _ = characterise.characterise(folder / "blocks", header, netlist)
    predicted = model.average_current(parameters, supply)

    if not (characterise.ROOT / "build" / "test_controller.vvp").is_file():
        raise characterise.SimulationError("build/test_controller.vvp is missing (make rtl)")
    loop_folder = folder / "loop"
    loop_folder.mkdir(parents=True, exist_ok=True)
    characterise.run_ngspice(loop_deck(loop_folder, header, netlist, supply, logic_supply), "")
    measured = loop_figures_of(loop_folder, supply)["iavg_a"]
    return {"model_iavg_a": predicted, "loop_iavg_a": measured,
            "agreement_pct": 100 * abs(predicted - measured) / measured}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dip_led_current_sense.model_bench")
    parser.add_argument("bench", choices=["model", "model_vs_loop"])
    arguments = parser.parse_args(argv)
    try:
        figures = model_bench() if arguments.bench == "model" else model_vs_loop_bench()
        print(format_figures(figures))
    except (characterise.SimulationError, MeasurementError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
