"""gates post: the switch-gate rail check (R7) on the file named on the command line."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
from wave import load, check_gates

check_gates(load(sys.argv[1]))
