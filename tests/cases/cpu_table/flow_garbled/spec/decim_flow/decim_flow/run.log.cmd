python3 scripts/decim_flow.py
