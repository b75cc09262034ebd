# ==============================================================================
# run_lvs.py   stand-in for the kit's LVS deck, copies a chosen log
# ==============================================================================

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

parser = argparse.ArgumentParser()
for option in ("--layout", "--netlist", "--run_dir", "--topcell", "--run_mode"):
    parser.add_argument(option, required=True)
args = parser.parse_args()

run_dir = Path(args.run_dir)
(run_dir / "argv.txt").write_text("\n".join(sys.argv[1:]) + "\n")

# LVS_LOGS holds one log per top cell, named CELL.txt; a cell without one gets no log
log = Path(os.environ["LVS_LOGS"]) / f"{args.topcell}.txt"
if log.is_file():
    shutil.copy(log, run_dir / "lvs_run_stand_in.log")

time.sleep(float(os.environ.get("LVS_SLEEP", "0")))
sys.exit(int(os.environ.get("LVS_EXIT", "0")))
