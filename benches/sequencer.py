"""Sequencer bench around the chain model, fitted from this run's own block runs."""
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import fit  # noqa: E402
from measure import ngshared  # noqa: E402

BENCH = ROOT / "build/rtl/wurx_seq_tb.vvp"
FIGURES = ("failures", "unknown_outputs")


def main():
    start = time.process_time()
    folder = pathlib.Path(ngshared.environment("SIGNOFF_DIR"))
    ngshared.environment("SIGNOFF_NETLIST")

    # BLOCK RUNS AND FIT
    try:
        blocks.run_all(folder / "blocks")
        parameters = fit.fit(folder / "blocks", (blocks.CONVERSION_START, blocks.CONVERSION_STOP))
    except (blocks.BlockError, fit.FitError) as error:
        print(f"Error: {error}")
        return 1
    fit.write_parameters(parameters, folder / "wurx_params.txt")

    # BENCH
    build = subprocess.run(["make", "-s", str(BENCH.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        print(f"Error: the sequencer bench does not build: {build.stdout}{build.stderr}")
        return 1
    result = subprocess.run(["vvp", "-n", str(BENCH), f"+wurx_params={folder / 'wurx_params.txt'}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    missing = [name for name in FIGURES if not re.search(rf"(?m)^{name} = \d+$", result.stdout)]
    if result.returncode != 0 or missing:
        print(f"Error: the sequencer bench stopped early (exit {result.returncode}, missing {missing})")
        return 1
    print(f"cpu_s = {ngshared.children_cpu() + time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
