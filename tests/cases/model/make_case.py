# Flip-flop output slew case from the runs of a characterisation

import json
import sys
import tempfile
from pathlib import Path

from ugrafit import characterize, cli
from ugrafit.commit import describe

ROOT = Path(__file__).resolve().parents[3]
KEY = "DFFHQNx1_ASAP7_75t_SL/ff/CLK/-"


def main(out=Path(__file__).parent / "flip_flop_slew.json"):
    with tempfile.TemporaryDirectory() as folder:
        # Note every row that the pair's fit runs, in the worker that runs it, since a pair whose fit fails keeps none
        noted_rows = Path(folder) / "rows.jsonl"
        fit_arc = characterize.fit_arc

        def noted(spec, sharing, index_1, index_2, prior=None, guide=None):
            simulate = characterize.Simulator.__call__

            def call(self, points):
                rows = simulate(self, points)
                with noted_rows.open("a") as handle:
                    handle.writelines(json.dumps(row) + "\n" for row in rows)
                return rows
            if spec.key == KEY:
                characterize.Simulator.__call__ = call
            try:
                return fit_arc(spec, sharing, index_1, index_2, prior, guide)
            finally:
                characterize.Simulator.__call__ = simulate
        characterize.fit_arc = noted

        # Run the pair with the pairs that it maps and guesses from
        status = cli.main(["-j", "2", "--seed", "1", "characterize", "--cells", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_SL",
                           "--corners", "tt", "ff", "--out", str(Path(folder) / "build")])
        found = {}
        for line in noted_rows.read_text().splitlines():
            row = json.loads(line)
            found[row["slew"], row["load"]] = row
    print(f"characterize ended with status {status}, {len(found)} points of {KEY}")
    if len(found) != 25:
        raise SystemExit(f"expected the 25 points of the own design of {KEY}, got {len(found)}")
    points = [{"slew": slew, "load": load, "rise_transition": round(row["transition"]["rise"], 5)}
              for (slew, load), row in sorted(found.items())]
    case = {"source": f"ngspice runs of {KEY} on the own design, from PYTHONPATH=. python3 tests/cases/model/make_case.py at {describe()}",
            "points": points}
    Path(out).write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
