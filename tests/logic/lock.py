"""Lock time of the RTL from reset against the loop model, for the model bench."""

import json
import os

import cocotb

from harness import T_REF, Bench
from model.events import LoopParams


@cocotb.test()
async def lock_time(dut):
    request = json.loads(open(os.environ["LOGIC_REQUEST"]).read())
    params = LoopParams(**request["params"])
    bench = Bench(dut, params, "lock_time")
    await bench.power_up(phase=request["phase"])
    waited = await bench.run_until(lambda s: s["locked"] == 1, round(request["limit"] / T_REF))
    if bench.check("locks", waited is not None, f"no lock within {request['limit'] * 1e6:.1f} us"):
        locked_ps = bench.first_change("locked", 1, bench.release_ps)
        bench.figure("lock_time_s", bench.seconds_since_release(locked_ps))
        bench.figure("band", bench.samples[-1]["band_g"])
    bench.finish()
