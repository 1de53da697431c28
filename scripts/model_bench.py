#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as ch  # noqa: E402
import lane  # noqa: E402

FIGURES = ["train_cycles", "trainings", "latency_ns", "latency_spread_ui", "cal_fail_flagged", "cal_fail_others",
           "model_bits_per_cpu_s", "peak_memory_mb"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run without signoff at this corner of the limits file")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--params", help="by hand: parameter file of an earlier characterisation")
    args = parser.parse_args()
    setup = ch.workspace(args.corner, args.dir, sub="model_bench")
    lane.model_binary()

    if args.params:
        params_path = Path(args.params).resolve()
    else:
        params, seconds = ch.characterise(setup, 2)
        params_path = setup.workdir / "params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")
        print(f"char_cpu_s = {seconds:.0f}")

    # figures printed before a failure are passed on too, and the failure then fails the bench
    result = subprocess.run([str(lane.MODEL), "bench", "--params", str(params_path)], cwd=setup.workdir,
                            capture_output=True, text=True)
    (setup.workdir / "model_bench.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.partition("=")[0].strip() in FIGURES:
            print(line.strip())
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        raise lane.LaneError(f"letnull_model bench failed: {reason}; see {setup.workdir / 'model_bench.log'}")
    lane.figures(result.stdout, FIGURES)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
