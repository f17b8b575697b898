python3 benches/dcc_loop.py
