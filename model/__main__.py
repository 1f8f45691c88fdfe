"""python3 -m model: the command bench `model` (see model/bench.py)."""
import sys

from model.bench import main

sys.exit(main())
