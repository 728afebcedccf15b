# Sharing study case from full-grid direct runs

import json
import sys
from pathlib import Path

CELL = "XOR2xp5_ASAP7_75t_R"
PIN = "A"


def main(folder="build/study"):
    out = Path(__file__).parent / f"{CELL}_{PIN}.json"
    corners = {}
    for corner in ("tt", "ss", "ff"):
        data = json.loads((Path(folder) / f"{CELL}_{corner}.json").read_text())

        # Keep the arc's own pairs and the figures that the fits use
        arcs = {}
        for key, arc in data["arcs"].items():
            if key.split("/")[2] != PIN:
                continue
            points = [{"slew": point["slew"], "load": point["load"],
                       "delay": {edge: round(value, 4) for edge, value in point["delay"].items()},
                       "transition": {edge: round(value, 4) for edge, value in point["transition"].items()}} for point in arc["points"]]
            arcs[key] = {"runs": arc["runs"], "points": points}
        corners[corner] = {"cell": CELL, "corner": corner, "index_1": data["index_1"], "index_2": data["index_2"], "arcs": arcs}
        print(f"{corner}: {len(arcs)} pairs, {sum(len(arc['points']) for arc in arcs.values())} points")
    made = f"made by tests/cases/study/make_sharing_case.py from {folder} (python3 -m ugrafit study collect --cells {CELL})"
    out.write_text(json.dumps({"made_by": made, "corners": corners}, separators=(",", ":")) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
