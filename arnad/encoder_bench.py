# ===========================================================================
# encoder_bench.py: encoder RTL against its cycle model in Icarus
# ===========================================================================
import os
import random
import subprocess
import sys
from pathlib import Path

from arnad.encoder_model import EncoderModel
from arnad.spice import ROOT

SEED = 20261220
CYCLES = 3000
BUBBLE_RATE = 0.02


def thermometer(code, width):
    return [1 if index < code else 0 for index in range(width)]


def with_bubbles(bits, rng):
    return [bit ^ (rng.random() < BUBBLE_RATE) for bit in bits]


def as_hex(bits):
    """Bits listed from T1 upwards, written with the highest T first."""
    value = sum(bit << index for index, bit in enumerate(bits))
    return f"{value:x}"


def vectors(rng):
    """One row a clock period: RST_N PD T1 T2 T3 and the model's D and VALID."""
    model = EncoderModel()
    rows = []
    pd = 1
    for cycle in range(CYCLES):
        rst_n = 0 if cycle < 2 or 1500 <= cycle < 1503 else 1
        if rng.random() < 0.01:
            pd ^= 1
        if cycle < 40:
            pd = 1 if cycle < 20 else 0

        t1 = with_bubbles(thermometer(rng.randint(0, 14), 14), rng)
        t2 = with_bubbles(thermometer(rng.randint(0, 14), 14), rng)
        t3 = with_bubbles(thermometer(rng.randint(0, 15), 15), rng)

        if rst_n:
            model.rising(t2)
            model.falling(t1, t3, pd)
        else:
            model.reset()
        rows.append(
            f"{rst_n} {pd} {as_hex(t1)} {as_hex(t2)} {as_hex(t3)} {model.code} {int(model.valid)}"
        )
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vectors.txt").write_text("\n".join(vectors(random.Random(SEED))) + "\n")

    binary = folder / "encoder_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary),
         str(ROOT / "rtl" / "encoder.sv"), str(ROOT / "tb" / "encoder_tb.sv")],
        capture_output=True, text=True,
    )
    if compile_run.returncode != 0:
        print(compile_run.stdout + compile_run.stderr, file=sys.stderr)
        return 1

    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={folder / 'vectors.txt'}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "encoder_tb.log").write_text(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("vectors", "errors", "unknown_outputs"):
            figures[name] = int(value)
    if run.returncode != 0 or len(figures) != 3 or figures["vectors"] != CYCLES:
        print(run.stdout + run.stderr, file=sys.stderr)
        print(f"bench failed: the testbench did not finish {CYCLES} vectors", file=sys.stderr)
        return 1

    print(f"errors = {figures['errors']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
