# ==============================================================================
# make_plant_cases.py  logic bench plants from model bench characterisations
# ==============================================================================
"""Writes tests/cases/logic_plant_<corner>.json from the blocks.json that the
model bench leaves at each corner. Run from the repository root:

    python3 model/tests/make_plant_cases.py RUN tt=PATH ss=PATH ff=PATH

RUN names the run that made the files, for the plants' sources.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COPIED = ("reference_hz", "vcm_v", "rp_ohm", "icp_codes", "icp_a", "channel_divide",
          "channel_kvp_hz_per_v", "tuning_codes", "band_hz", "rc_pole_hz", "bbpd_codes",
          "bbpd_offset_s")


def plant(blocks, corner, run):
    if blocks.get("corner") != corner:
        raise SystemExit(f"the characterisation given for {corner} is of {blocks.get('corner')}")
    missing = [name for name in COPIED if name not in blocks]
    if missing:
        raise SystemExit(f"the {corner} characterisation lacks {', '.join(missing)}")
    source = f"model bench at {corner}, schematic, {run}"
    figures = {"generated_by": "model/tests/make_plant_cases.py", "corner": corner}
    figures.update({name: blocks[name] for name in COPIED})
    figures["sources"] = {name: source for name in COPIED}
    figures["sources"]["band_hz"] = f"{source}: {blocks.get('about', 'band table')}"
    return figures


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run, given = argv[0], dict(item.split("=", 1) for item in argv[1:])
    for corner in ("tt", "ss", "ff"):
        path = Path(given[corner])
        figures = plant(json.loads(path.read_text()), corner, run)
        target = ROOT / "tests" / "cases" / f"logic_plant_{corner}.json"
        target.write_text(json.dumps(figures, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
