# ------------------------------------------------------------------
# __main__.py  Command line of the model bench
# ------------------------------------------------------------------
import argparse
import os
import sys

from . import blocks, drift, eye, tables
from .slice import BYTES, Slice
from .timing import CODES
from .waves import InputError

GENERATOR = "model/ (make tables)"
VARIANTS = ("nominal", "split_up", "split_down")
BER_TARGET = 1e-12


# ------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------
def characterise(arguments):
    folder = arguments.blocks
    meta_path = os.path.join(folder, "runs.meta")
    meta = blocks.read_meta(meta_path)
    value = lambda key: blocks.meta_value(meta, key, meta_path)
    result = {"corner": value("corner")[0], "vdd": value("vdd")[0], "temp": value("temp")[0],
              "vref_mid": int(value("vref_mid")[0])}
    result["steps"] = blocks.measure_steps(folder, "steps")
    for variant in ("split_up", "split_down"):
        names = [values[0] for key, values in meta if key == variant]
        if len(names) > 1:
            raise InputError(f"{meta_path}: expected at most one {variant} line, found {len(names)}")
        if names:
            result[variant] = blocks.measure_steps(folder, names[0])
    result["strobe"] = [record for key, values in meta if key == "strobe"
                        for record in blocks.measure_strobe(folder, values[0])]

    # data path runs, each paired with the strobe runs at its supply and temperature
    result["data"] = []
    for key, values in meta:
        if key == "data":
            record = blocks.measure_data(folder, values[0], value("data_settle")[0])
            record["temp"] = values[1]
            result["data"].append(record)
    if result["data"]:
        for record in result["strobe"]:
            record["data"] = data_delay(result["data"], record["vdd"], result["temp"])
    result["drift"] = []
    for key, values in meta:
        if key == "drift":
            for record in blocks.measure_strobe(folder, values[0]):
                record["temp"] = values[1]
                record["data"] = data_delay(result["data"], record["vdd"], record["temp"])
                result["drift"].append(record)
    result["sampler"] = blocks.measure_sampler(folder)
    result["settle"] = blocks.measure_divider(folder, "divider", value("cal_edge")[0])
    blocks.save(arguments.out, result)


def data_delay(runs, vdd, temperature):
    found = [run["data"] for run in runs if abs(run["vdd"] - vdd) < 1e-6 and run["temp"] == temperature]
    if len(found) != 1:
        raise InputError(f"expected one data run at {vdd:.4f} V and {temperature:g} C, found {len(found)}")
    return found[0]


def table_names(corner):
    return {"nominal": f"{corner}.table", "split_up": f"{corner}_split_up.table",
            "split_down": f"{corner}_split_down.table"}


def write_tables(arguments):
    data = blocks.load(arguments.characterisation)
    os.makedirs(arguments.out, exist_ok=True)
    names = table_names(data["corner"])
    for variant in (v for v in VARIANTS if v == "nominal" or v in data):
        model = Slice(data, variant)
        name = names[variant][:-len(".table")]
        tables.write(os.path.join(arguments.out, names[variant]), model, name, arguments.generator)


# ------------------------------------------------------------------
# Trained codes
# ------------------------------------------------------------------
def read_codes(path):
    """The harness's result file: swap, strobe and vref per byte, cycles."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    codes = {"swap": {}, "strobe": {}, "vref": {}, "flags": {}, "trim": {}}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            key = fields[0]
            if key == "result" and len(fields) == 2:
                codes["result"] = fields[1]
            elif key in ("swap", "strobe", "vref") and len(fields) == 3:
                codes[key][int(fields[1])] = int(fields[2])
            elif key == "flags" and len(fields) == 3:
                codes["flags"][int(fields[1])] = fields[2]
            elif key == "trim" and len(fields) == 5:
                codes["trim"][int(fields[1]), int(fields[2]), fields[3]] = int(fields[4])
            elif key in ("cycles", "requests", "ack_cycles") and len(fields) == 2:
                codes[key] = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise InputError(f"{path}: line {number} is garbled: {line}")
    for key in ("result", "cycles"):
        if key not in codes:
            raise InputError(f"{path}: no {key} line")
    for key in ("swap", "strobe", "vref"):
        if sorted(codes[key]) != list(range(BYTES)):
            raise InputError(f"{path}: {key} lines for bytes {sorted(codes[key])}")
    return codes


def slice_eye(model, codes):
    """Worst byte's width and margin, in seconds, and the budget items
    of the byte with the narrower eye."""
    eyes = [model.eye(codes["vref"][byte], codes["strobe"][byte], codes["swap"][byte])
            for byte in range(BYTES)]
    worst = min(range(BYTES), key=lambda byte: eyes[byte][0])
    return eyes[worst][0], min(eye[1] for eye in eyes), eyes[worst][2]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def figures(arguments):
    paths = (arguments.codes, arguments.codes_up, arguments.codes_down)
    if not arguments.training and None in paths:
        raise InputError("the split codes are needed unless --training")
    data = blocks.load(arguments.characterisation)
    trained = {variant: read_codes(path) for variant, path in zip(VARIANTS, paths) if path}
    failed = [variant for variant, codes in trained.items() if codes["result"] != "trained"]

    model = Slice(data)
    codes = trained["nominal"]
    ui = model.ui
    say = lambda name, value, form: print(f"{name} = {value:{form}}")

    # training on the corner's tables
    for byte in range(BYTES):
        say(f"strobe_code_byte{byte}", codes["strobe"][byte], "d")
        say(f"vref_code_byte{byte}", codes["vref"][byte], "d")
    say("training_us", codes["cycles"] / 150.0, ".2f")
    if "nominal" in failed:
        print(f"model: training failed at {data['corner']}: {codes['flags']}", file=sys.stderr)
        return 1

    width, margin, items = slice_eye(model, codes)
    for name, value in items.items():
        say("budget_" + name.replace(" ", "_").replace("-", "_") + "_ps", value * 1e12, ".1f")
    say("eye_width_ui", width / ui, ".4f")
    say("strobe_margin_ui", margin / ui, ".4f")
    say("data_centre_code", model.data_centre(), "d")
    say("strobe_range_ps", model.timing.range() * 1e12, ".1f")
    say("trim_step_mv", model.front.trim_step() * 1e3, ".2f")
    if arguments.training:
        return 0

    # dies' supplies apart, ladder code from the logic
    for variant, label in (("split_up", "up"), ("split_down", "down")):
        if variant in failed:
            print(f"model: training failed on the {variant} table: {trained[variant]['flags']}",
                  file=sys.stderr)
            return 1
        split_width, _, _ = slice_eye(Slice(data, variant), trained[variant])
        say(f"eye_width_split_{label}_ui", split_width / ui, ".4f")

    # retraining step at byte 0's trained code
    moved = [r["temp"] for r in data["drift"] if r["temp"] != data["temp"]]
    if not moved:
        raise InputError("no drift run at a moved temperature")
    steps = drift.retraining(model, data["drift"], data["temp"], moved[0] - data["temp"],
                             codes["strobe"][0], margin)
    say("drift_ps_per_10mv", steps["per_10mv"] * 1e12, ".2f")
    say("drift_ps_per_c", steps["per_degree"] * 1e12, ".3f")
    say("retrain_supply_mv", steps["supply_step"] * 1e3, ".0f")
    say("retrain_temp_c", steps["temperature_step"], ".0f")
    say("margin_after_step_ui", steps["margin_after"] / ui, ".4f")
    return 0


# ------------------------------------------------------------------
# Eye at the RX pad
# ------------------------------------------------------------------
def bits(text):
    if not text or set(text) - {"0", "1"}:
        raise InputError(f"bits must be 0 and 1, got {text!r}")
    return [int(bit) for bit in text]


def pad_eye(arguments):
    data = blocks.load(arguments.characterisation)
    height, width = eye.predict(data["steps"], bits(arguments.victim), bits(arguments.aggressor_a),
                                bits(arguments.aggressor_b), arguments.delay_a, arguments.delay_b,
                                data["steps"]["vdd_tx"])
    print(f"eye_height_mv = {height * 1e3:.1f}")
    print(f"eye_width_ps = {width * 1e12:.1f}")
    return 0


def sampler_eye(arguments):
    """The eye at both sampler inputs for a bit pattern, and each half's
    width at 1e-12 at the trained codes."""
    data = blocks.load(arguments.characterisation)
    model = Slice(data)
    thresholds = {half: float(model.threshold(half, arguments.vref_code, 0.0)) for half in ("r", "f")}
    eyes = eye.sampler_eyes(data["steps"], bits(arguments.victim), bits(arguments.aggressor_a),
                            bits(arguments.aggressor_b), arguments.delay_a, arguments.delay_b, thresholds)
    widths = model.half_widths(arguments.vref_code, arguments.strobe_code, arguments.swap)
    for half in ("r", "f"):
        print(f"model_sampler_{half}_height_mv = {eyes[half]['height'] * 1e3:.1f}")
        print(f"model_sampler_{half}_width_ps = {eyes[half]['width'] * 1e12:.1f}")
        print(f"model_sampler_{half}_centre_ps = {eyes[half]['centre'] * 1e12:.1f}")
        print(f"model_pda_width_{half}_ps = {widths[half] * 1e12:.1f}")
    return 0


def bathtub(arguments):
    """The model's error rate at every strobe code about the trained
    code, written as a table, and the run of codes at 1e-12 or better
    that holds the trained code."""
    data = blocks.load(arguments.characterisation)
    model = Slice(data)
    trained = arguments.strobe_code
    if not 0 <= trained < CODES:
        raise InputError(f"strobe code {trained} is outside 0 to {CODES - 1}")
    rates = model.bathtub(arguments.vref_code, arguments.swap)
    shift = [sum(model.timing.at(h, code) - model.timing.at(h, trained) for h in ("r", "f")) / 2
             for code in range(CODES)]
    with open(arguments.out, "w") as handle:
        handle.write(f"# generated by python3 -m model bathtub, corner {data['corner']}, "
                     f"strobe code {trained}, vref code {arguments.vref_code}, swap {arguments.swap}\n")
        handle.write("# code  delay_from_trained_ps  ber\n")
        for code in range(CODES):
            handle.write(f"{code:4d}  {shift[code] * 1e12:9.2f}  {rates[code]:.3e}\n")

    print(f"bathtub_trained_ber = {rates[trained]:.3e}")
    if rates[trained] > BER_TARGET:
        return 0
    low = trained
    while low > 0 and rates[low - 1] <= BER_TARGET:
        low -= 1
    high = trained
    while high < CODES - 1 and rates[high + 1] <= BER_TARGET:
        high += 1
    print(f"bathtub_low_code = {low}")
    print(f"bathtub_high_code = {high}")
    print(f"bathtub_low_ui = {shift[low] / model.ui:.4f}")
    print(f"bathtub_high_ui = {shift[high] / model.ui:.4f}")
    print(f"bathtub_range_ui = {(shift[high] - shift[low]) / model.ui:.4f}")
    return 0


def delay(arguments):
    """Longer of the two halves' strobe delays at a code, as paired by
    the bench, for sizing the drift runs."""
    data = blocks.load(arguments.characterisation)
    model = Slice(data)
    print(f"{max(model.timing.at(h, arguments.code) for h in ('r', 'f')):.6e}")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="block measurements from the bench's runs")
    command.add_argument("--blocks", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=characterise)

    command = commands.add_parser("tables", help="the corner's lane tables")
    command.add_argument("--characterisation", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--generator", default=GENERATOR)
    command.set_defaults(run=write_tables)

    command = commands.add_parser("figures", help="figures from the trained codes")
    command.add_argument("--characterisation", required=True)
    command.add_argument("--codes", required=True)
    command.add_argument("--codes-up")
    command.add_argument("--codes-down")
    command.add_argument("--training", action="store_true", help="training and eye figures only")
    command.set_defaults(run=figures)

    command = commands.add_parser("eye", help="eye at the RX pad for a bit pattern")
    command.add_argument("--characterisation", required=True)
    command.add_argument("--victim", required=True)
    command.add_argument("--aggressor-a", required=True)
    command.add_argument("--aggressor-b", required=True)
    command.add_argument("--delay-a", type=float, default=0.0, help="UI")
    command.add_argument("--delay-b", type=float, default=0.0, help="UI")
    command.set_defaults(run=pad_eye)

    command = commands.add_parser("sampler-eye", help="eyes at both sampler inputs for a bit pattern")
    command.add_argument("--characterisation", required=True)
    command.add_argument("--victim", required=True)
    command.add_argument("--aggressor-a", required=True)
    command.add_argument("--aggressor-b", required=True)
    command.add_argument("--delay-a", type=float, default=0.0, help="UI")
    command.add_argument("--delay-b", type=float, default=0.0, help="UI")
    command.add_argument("--vref-code", type=int, required=True)
    command.add_argument("--strobe-code", type=int, required=True)
    command.add_argument("--swap", type=int, default=0)
    command.set_defaults(run=sampler_eye)

    command = commands.add_parser("bathtub", help="error rate against strobe code about the trained code")
    command.add_argument("--characterisation", required=True)
    command.add_argument("--vref-code", type=int, required=True)
    command.add_argument("--strobe-code", type=int, required=True)
    command.add_argument("--swap", type=int, default=0)
    command.add_argument("--out", required=True)
    command.set_defaults(run=bathtub)

    command = commands.add_parser("delay", help="strobe delay at a code, for sizing runs")
    command.add_argument("--characterisation", required=True)
    command.add_argument("--code", type=int, required=True)
    command.set_defaults(run=delay)

    arguments = parser.parse_args()
    try:
        status = arguments.run(arguments)
    except (InputError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
