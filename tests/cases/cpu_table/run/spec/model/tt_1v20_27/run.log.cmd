python3 scripts/model_bench.py model
