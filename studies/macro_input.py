#!/usr/bin/env python3
"""Noiseless model densities near the macro's own test input: how far 5 mV moves them."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import model_bench  # noqa: E402
from binmod_meas import density  # noqa: E402

LONG = 65536


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench's folder, with its parameters.json")
    parser.add_argument("--out", type=Path, required=True, help="scratch folder for the build and bits")
    parser.add_argument("--inputs", type=float, nargs="+", default=[0.0, 0.005, 0.1, 0.105], help="DC inputs, V")
    args = parser.parse_args()

    found = sorted(args.run.rglob("parameters.json"))
    if len(found) != 1:
        raise SystemExit(f"macro_input: {args.run} holds {len(found)} parameters.json, expected one")
    parameters = json.loads(found[0].read_text())
    parameters["NOISE"] = 0.0
    parameters["INPUT_NOISE_DENSITY"] = 0.0

    args.out.mkdir(parents=True, exist_ok=True)
    model, _ = model_bench.build(parameters, args.out, icarus=False)
    weight = density.weights()
    print(f"noiseless model, parameters from {found[0]}")
    print("vin_mv,ideal,window_density,window_error_pct,long_density,long_error_pct")
    for vin in args.inputs:
        bits, _ = model_bench.simulate(model, args.out, f"dc_{vin * 1e3:+.1f}", model_bench.SETTLE + LONG, dc=vin)
        window = float(weight @ bits[density.SETTLE:density.RISES] / weight.sum())
        long_run = float(bits[model_bench.SETTLE:].mean())
        ideal = density.ideal(vin)
        print(f"{vin * 1e3:.1f},{ideal:.6f},{window:.6f},{(window - ideal) * 100:+.4f},"
              f"{long_run:.6f},{(long_run - ideal) * 100:+.4f}")


if __name__ == "__main__":
    main()
