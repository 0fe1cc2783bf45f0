#!/usr/bin/env python3
"""Model SNDR with the fitted parameters of a model bench run, its noise scaled or set."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def case(parameters, comparator, source, settings):
    changed = dict(parameters)
    changed["NOISE"] *= comparator
    changed["INPUT_NOISE_DENSITY"] *= source
    for key, value in settings.items():
        if key not in changed:
            raise SystemExit(f"model_noise: the model has no parameter {key}")
        changed[key] = value
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench's folder, with its parameters.json")
    parser.add_argument("--out", type=Path, required=True, help="scratch folder for the builds and bits")
    parser.add_argument("--comparator", type=float, default=1.0, help="factor on the fitted comparator noise")
    parser.add_argument("--source", type=float, default=1.0, help="factor on the fitted input noise")
    parser.add_argument("--set", nargs="*", default=[], metavar="KEY=VALUE", help="parameters to replace")
    args = parser.parse_args()

    found = sorted(args.run.rglob("parameters.json"))
    if len(found) != 1:
        raise SystemExit(f"model_noise: {args.run} holds {len(found)} parameters.json, expected one")
    parameters = json.loads(found[0].read_text())
    settings = {}
    for item in args.set:
        key, _, value = item.partition("=")
        settings[key] = float(value)
    parameters = case(parameters, args.comparator, args.source, settings)

    args.out.mkdir(parents=True, exist_ok=True)
    models = {}
    for seed in model_bench.SEEDS:
        models[seed], _ = model_bench.build(parameters, args.out, seed, icarus=False)
    table, _, _ = model_bench.sndr_sweep(models, args.out)

    print(f"parameters from {found[0]}, comparator noise x{args.comparator:g}, input noise x{args.source:g}")
    for key in ("NOISE", "INPUT_NOISE_DENSITY", "DELAY", "C1", "C2"):
        print(f"  {key} = {parameters[key]:.5g}")
    for level, mean, runs in table:
        print(f"  {level:4d} dBFS  mean {mean:6.2f} dB  " + " ".join(f"{value:6.2f}" for value in runs))
    level, value = model_bench.peak(table)
    single_level, single = model_bench.peak(table, 0)
    print(f"sndr_peak_dbfs = {level}")
    print(f"sndr_peak_db = {value:.3f}")
    print(f"sndr_peak_single_dbfs = {single_level}")
    print(f"sndr_peak_single_db = {single:.3f}")


if __name__ == "__main__":
    main()
