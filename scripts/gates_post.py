"""gates post: the switch-gate rail check (design review R7) for a deck that wrote only its
gates, to the file named on the command line."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
from wave import load, check_gates

check_gates(load(sys.argv[1]))
