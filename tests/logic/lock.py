"""Lock time of the RTL from reset against the loop model, for the model bench."""

import json
import os

import cocotb

from harness import T_REF, Bench
from model.events import LoopParams

# The run goes on this long after lock only to show the loop settling in the trace.
# The lock time is taken at the first rise of locked and does not depend on it.
TRACE_AFTER = 2e-6
TRACE_COLUMNS = ("time_us", "frequency_mhz", "band_g", "band_ds", "cal", "cp_en", "vctrl_v", "locked")


def trace_lines(bench, lock_time):
    """One line a reference cycle from reset release: the cycle's centre, the oscillator's mean
    frequency over the cycle, the controller's outputs at its start and vctrl at its end."""
    found = "none" if lock_time is None else f"{lock_time * 1e6:.4f}"
    lines = [f"# lock run of the controller RTL against the event-driven loop from reset release, "
             f"lock_time_us = {found}",
             "# " + " ".join(TRACE_COLUMNS)]
    for sample, record in zip(bench.samples, bench.records):
        if sample["ps"] < bench.release_ps:
            continue
        centre = (bench.model_ps(record.t_ref) - bench.release_ps) * 1e-6
        outputs = [sample[name] for name in ("band_g", "band_ds", "cal", "cp_en", "locked")]
        words = ["x" if value is None else str(value) for value in outputs]
        lines.append(f"{centre:.4f} {record.frequency / 1e6:.4f} {words[0]} {words[1]} {words[2]} {words[3]} "
                     f"{record.vctrl:.5f} {words[4]}")
    return lines


@cocotb.test()
async def lock_time(dut):
    with open(os.environ["LOGIC_REQUEST"]) as handle:
        request = json.load(handle)
    params = LoopParams(**request["params"])
    bench = Bench(dut, params, "lock_time")
    await bench.power_up(phase=request["phase"])
    waited = await bench.run_until(lambda s: s["locked"] == 1, round(request["limit"] / T_REF))
    lock_time = None
    if bench.check("locks", waited is not None, f"no lock within {request['limit'] * 1e6:.1f} us"):
        locked_ps = bench.first_change("locked", 1, bench.release_ps)
        lock_time = bench.seconds_since_release(locked_ps)
        bench.figure("lock_time_s", lock_time)
        bench.figure("band", bench.samples[-1]["band_g"])
        await bench.run(round(TRACE_AFTER / T_REF))

    with open(request["trace"], "w") as handle:
        handle.write("\n".join(trace_lines(bench, lock_time)) + "\n")
    bench.finish()
