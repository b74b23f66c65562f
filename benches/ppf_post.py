import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import IF_FREQUENCY, report, run_folder
from quadmix.polyphase import check_same_point, image_rejection_db, read_operating_point, wanted_gain_db
from quadmix.stability import read_phasors

folder = run_folder()
check_same_point(read_operating_point(folder / "ppf_op_transient.txt"), read_operating_point(folder / "ppf_op_newton.txt"))
wanted = read_phasors(folder / "ppf_wanted.txt")
image = read_phasors(folder / "ppf_image.txt")

report("image_rejection_db", image_rejection_db(wanted, image, IF_FREQUENCY))
report("wanted_gain_db", wanted_gain_db(wanted, IF_FREQUENCY))
