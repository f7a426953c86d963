import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import ngrun  # noqa: E402
import noise_blocks  # noqa: E402
from model import LoopParams  # noqa: E402

corner = ngrun.environment()
params = LoopParams.load("tests/cases/loop_typical.json")
start = time.time()
result = noise_blocks.estimate(corner, params, 3, 0.575, 31, corner["fref_max"])
for name, value in result.items():
    print(f"{name} = {value:.6g}")
print(f"wall_s = {time.time() - start:.1f}")
