import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import report_followers, waves

report_followers(waves("follower.txt"), 10e-9, 30e-9)
