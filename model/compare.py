"""The model and the transistor sine bench on the same 128-point record, side by side."""

import argparse
import sys

import numpy as np

from measure.conversion import DROPPED, RecordError, evaluate, read_codes, read_record
from model.converter import SHORT_RECORD, ParameterError, build, code_error, load, spectrum


def transistor_figures(time, vin, edges, codes, vrefn):
    """SNDR of the last 128 kept codes and the worst code error at the fitted sampling instant."""
    points, cycles = SHORT_RECORD
    figures = evaluate(time, vin, edges, codes, vrefn)
    kept = np.asarray(codes[DROPPED:])
    if len(kept) < points:
        raise RecordError(f"{len(kept)} conversions, not the {points} of the sine record")
    return {"sndr_db": spectrum(kept[-points:], cycles)["sndr_db"],
            "code_error": figures["max_error_lsb"]}


def model_figures(params):
    converter, _ = build(load(params))
    points, cycles = SHORT_RECORD
    codes, levels = converter.sine(points, cycles)
    return {"sndr_db": spectrum(codes, cycles)["sndr_db"],
            "code_error": code_error(codes, levels, converter.vrefn, converter.vrefp)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("record", help="record.txt of a sine bench run at the same corner")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, default=4e-9)
    parser.add_argument("--vrefn", type=float, default=0.65)
    args = parser.parse_args(argv)
    try:
        model = model_figures(args.params)
        record = read_record(args.record)
        edges, codes = read_codes(record, args.vdd, args.period)
        transistors = transistor_figures(record["time"], record["vin"], edges, codes, args.vrefn)
    except (ParameterError, RecordError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"model_sndr_db = {model['sndr_db']:.2f}")
    print(f"model_code_error = {model['code_error']}")
    print(f"transistor_sndr_db = {transistors['sndr_db']:.2f}")
    print(f"transistor_code_error = {transistors['code_error']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
