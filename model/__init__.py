"""rx_frontend's numpy model: Zt(s) from the corner's block runs, its noise,
its PRBS15 eye and the sensitivity derived from them (Architecture of
rx_frontend, section "Model"). zt.py holds the equations, runner.py the
block runs, bench.py the command bench `model`."""
