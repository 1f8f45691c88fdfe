"""python3 -m model: the command bench `model`; with --lane, `lane_model` (see model/bench.py)."""
import sys

from model.bench import main

sys.exit(main(sys.argv[1:]))
