import argparse
import math
import sys

SUPPLY_V = (1.71, 1.89)
TEMPERATURE_C = (-40.0, 85.0)
INPUT_FS = (-1.0, 1.0)
INTEG1_VIEWS = ("schematic", "extracted")


class InputError(ValueError):
    pass


def number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError("%s '%s' is not a number" % (name, text))
    if not math.isfinite(value):
        raise InputError("%s '%s' is not a finite number" % (name, text))
    return value


def within(name, text, bounds, unit):
    value = number(name, text)
    low, high = bounds
    if not low <= value <= high:
        raise InputError("%s %s%s is outside the range %g to %g%s" % (name, text, unit, low, high, unit))
    return value


def check_sch(vdd, temp, vin, integ1="schematic"):
    within("VDD", vdd, SUPPLY_V, " V")
    within("T", temp, TEMPERATURE_C, " C")
    within("VIN", vin, INPUT_FS, " FS")
    if integ1 not in INTEG1_VIEWS:
        raise InputError("INTEG1 '%s' is neither %s" % (integ1, " nor ".join(INTEG1_VIEWS)))


def check_seeds(seeds):
    text = str(seeds).strip()
    if not text.isdigit() or int(text) < 1:
        raise InputError("SEEDS '%s' is not a positive count of mismatch seeds" % seeds)
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="inputs")
    targets = parser.add_subparsers(dest="target", required=True)
    sch = targets.add_parser("sch")
    sch.add_argument("--vdd", required=True)
    sch.add_argument("--temp", required=True)
    sch.add_argument("--vin", required=True)
    sch.add_argument("--integ1", default="schematic")
    cal = targets.add_parser("cal")
    cal.add_argument("--seeds", required=True)
    options = parser.parse_args(argv)

    try:
        if options.target == "sch":
            check_sch(options.vdd, options.temp, options.vin, options.integ1)
        else:
            check_seeds(options.seeds)
    except InputError as error:
        sys.exit("make %s: %s; nothing was simulated" % (options.target, error))


if __name__ == "__main__":
    main()
