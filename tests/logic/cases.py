"""Cases of the logic bench, each a cocotb test around the loop model."""

import cocotb

from harness import (BAND, COUNT, CTRL, F_TARGET, STATUS, T_REF, TRIM, Bench, corner_params,
                     nearest_band)
from model.events import Oscillator

CASE_NAMES = []

CYCLES_PER_US = 125
LOCK_LIMIT = 60 * CYCLES_PER_US
WINDOW = 512
BAND_STEP = 55e6
COUNT_STEP = F_TARGET / 256
BOUNDARY_OFFSET = 0.5e6
FLAG_CYCLES = 8


def case(name):
    """Register a coroutine as a named cocotb test of this bench."""
    def register(function):
        CASE_NAMES.append(name)
        test = cocotb.test(name=name)(function)
        globals()[name] = test
        return test
    return register


def even_bands(band, frequency, step=BAND_STEP):
    """Band curve with `band` at `frequency` and a constant step, band 0 highest."""
    return [frequency - (b - band) * step for b in range(16)]


def changes_between(bench, name, start_ps, stop_ps=None):
    return [(ps, v) for ps, v in bench.changes[name] if ps >= start_ps and (stop_ps is None or ps <= stop_ps)]


async def wait_lock(bench, limit=LOCK_LIMIT):
    """Wait for locked; lock time (s) from reset release, or None."""
    waited = await bench.run_until(lambda s: s["locked"] == 1, limit)
    if waited is None:
        return None
    return bench.seconds_since_release(bench.first_change("locked", 1, bench.release_ps))


async def check_locked_on(bench, band, label=""):
    """After lock: the band, the closed loop, the open gate and quiet flags."""
    await bench.run(8)
    s = bench.now()
    bench.check(f"band {label}".strip(), s["band_g"] == band and s["band_ds"] == band,
                f"band_g {s['band_g']}, band_ds {s['band_ds']}, expected {band}")
    bench.check(f"loop closed {label}".strip(), s["cal"] == 0 and s["cp_en"] == 1,
                f"cal {s['cal']}, cp_en {s['cp_en']}")
    bench.check(f"output open {label}".strip(), s["out_en"] == 1, f"out_en {s['out_en']}")
    bench.check(f"flags quiet {label}".strip(),
                s["freq_err"] == 0 and s["cal_fail"] == 0 and s["ref_lost"] == 0,
                f"freq_err {s['freq_err']}, cal_fail {s['cal_fail']}, ref_lost {s['ref_lost']}")


# Start-up at each corner

async def startup(dut, corner):
    params = corner_params(corner)
    bench = Bench(dut, params, f"startup_{corner}")
    nearest = nearest_band(params)
    await bench.power_up()
    lock_time = await wait_lock(bench)
    if bench.check("locks", lock_time is not None, f"no lock within {LOCK_LIMIT} reference cycles"):
        bench.figure("lock_time_s", lock_time)
        bench.check("lock before the timeout", lock_time < 40e-6, f"{lock_time * 1e6:.2f} us")
        await check_locked_on(bench, nearest)
        s = bench.now()
        bench.check("trim nominal and hold armed", s["icp_trim"] == 1 and s["hold_arm"] == 1,
                    f"icp_trim {s['icp_trim']}, hold_arm {s['hold_arm']}")

        # two frequency windows in lock
        locked_ps = bench.now_ps()
        await bench.run(2 * WINDOW + 100)
        falls = changes_between(bench, "locked", locked_ps)
        bench.check("stays locked", not falls and bench.value("out_en") == 1, f"locked changes {falls}")
        tail = [abs(r.phase_error) for r in bench.records[-100:]]
        bench.check("phase settled", max(tail) < 50e-12, f"largest phase error {max(tail) * 1e12:.1f} ps")
        status = await bench.read(STATUS)
        bench.check("status register", status == (nearest << 4) | 0b0001, f"STATUS {status}")
        count = await bench.read(COUNT)
        bench.check("count register", count is not None and (count + 2) % 256 <= 4,
                    f"COUNT {count}, expected 512 +- 2 in the low byte")
    bench.finish()


@case("startup_tt")
async def startup_tt(dut):
    await startup(dut, "tt")


@case("startup_ss")
async def startup_ss(dut):
    await startup(dut, "ss")


@case("startup_ff")
async def startup_ff(dut):
    await startup(dut, "ff")


# Search with a band on a count boundary at each decision

# The band under test sits 0.5 MHz to either side of a boundary of the 256-cycle count
# (4.000 or 4.0156 GHz), so its decision can go either way. The bands of the earlier
# decisions are whole steps away, and the search must end on the band under test.
BOUNDARY_BANDS = {1: (8, 8), 2: (4, 12), 3: (6, 10), 4: (7, 9)}


def boundary_case(decision, counts, side):
    name = f"boundary_d{decision}_c{counts}_{side}"
    band = BOUNDARY_BANDS[decision][side == "above"]
    sign = 1 if side == "above" else -1
    frequency = F_TARGET + (counts - 256) * COUNT_STEP + sign * BOUNDARY_OFFSET

    async def run(dut):
        params = corner_params("tt", bands=even_bands(band, frequency))
        bench = Bench(dut, params, name)
        bench.figure("band_mhz", frequency / 1e6)
        await bench.power_up()
        lock_time = await wait_lock(bench)
        bench.figure("trials", [v for _, v in bench.changes["band_g"]])
        if bench.check("locks", lock_time is not None, f"no lock within {LOCK_LIMIT} reference cycles"):
            await check_locked_on(bench, band, "nearest")
        bench.finish()

    case(name)(run)


for _decision in BOUNDARY_BANDS:
    for _counts in (256, 257):
        for _side in ("below", "above"):
            boundary_case(_decision, _counts, _side)


# Tank out of reach: calibration failure

async def out_of_reach(dut, name, bands, end_band, check_cal):
    params = corner_params("tt", bands=bands)
    bench = Bench(dut, params, name)
    await bench.power_up()
    failed = await bench.run_until(lambda s: s["cal_fail"] == 1, LOCK_LIMIT)
    if bench.check("cal_fail", failed is not None, "cal_fail never rose"):
        s = bench.now()
        bench.check("stays at the end band", s["band_g"] == end_band and s["band_ds"] == end_band,
                    f"band_g {s['band_g']}, band_ds {s['band_ds']}")
        moves = [v for _, v in bench.changes["cal"]]
        bench.check("end band checked at the window edge", check_cal in moves, f"cal values {moves}")
        await bench.run(16)
        s = bench.now()
        bench.check("tries to lock", s["cal"] == 0 and s["cp_en"] == 1, f"cal {s['cal']}, cp_en {s['cp_en']}")
    await bench.run(10 * CYCLES_PER_US)
    bench.check("never locked", not bench.changes["locked"] and not bench.changes["out_en"],
                f"locked {bench.changes['locked']}, out_en {bench.changes['out_en']}")
    bench.finish()


@case("cal_fail_fast")
async def cal_fail_fast(dut):
    await out_of_reach(dut, "cal_fail_fast", [4.45e9 - b * 12e6 for b in range(16)], 15, 2)


@case("cal_fail_slow")
async def cal_fail_slow(dut):
    await out_of_reach(dut, "cal_fail_slow", [3.75e9 - b * 12e6 for b in range(16)], 0, 3)


# Loops that cannot reach 4 GHz from the nearest band

# Varactor reach of 40 MHz to either rail
NARROW_TUNING = [(-0.9, -40e6), (0.9, 40e6)]


def closed_loop_offsets(bench):
    """Bands and fractional frequency offsets of the cycles run with the loop closed."""
    closed = [(s["band_g"], abs(r.frequency / F_TARGET - 1)) for s, r in zip(bench.samples, bench.records)
              if s["cal"] == 0 and s["cp_en"] == 1]
    return [band for band, _ in closed], [offset for _, offset in closed]


@case("railed_1p5")
async def railed_1p5(dut):
    params = corner_params("tt", bands=even_bands(8, 3.90e9, 220e6), tuning=NARROW_TUNING)
    bench = Bench(dut, params, "railed_1p5")
    await bench.power_up()
    await bench.run(60 * CYCLES_PER_US)
    bands, offsets = closed_loop_offsets(bench)
    if bench.check("loop closed on the nearest band", bands and set(bands) == {8}, f"bands {set(bands)}"):
        bench.figure("closest_offset_pct", min(offsets) * 100)
        bench.check("tank railed 1.5 % off", min(offsets) > 0.014, f"{min(offsets) * 100:.2f} % at best")
    bench.check("never locked", not bench.changes["locked"] and not bench.changes["out_en"],
                f"locked {bench.changes['locked']}, out_en {bench.changes['out_en']}")
    bench.finish()


@case("lock_timeout")
async def lock_timeout(dut):
    params = corner_params("tt", bands=even_bands(7, 4.10e9, 220e6), tuning=NARROW_TUNING)
    bench = Bench(dut, params, "lock_timeout")
    await bench.power_up()
    closed = await bench.run_until(lambda s: s["cp_en"] == 1, LOCK_LIMIT)
    if bench.check("loop closed after the search", closed is not None, "cp_en never rose"):
        closed_ps = bench.first_change("cp_en", 1, bench.release_ps)
        flagged = await bench.run_until(lambda s: s["freq_err"] == 1, 45 * CYCLES_PER_US)
        if bench.check("freq_err", flagged is not None, "freq_err never rose"):
            flag_ps = bench.first_change("freq_err", 1, closed_ps)
            wait = (flag_ps - closed_ps) * 1e-12
            bench.figure("timeout_s", wait)
            bench.check("timeout near 40 us", 39e-6 <= wait <= 41e-6, f"{wait * 1e6:.2f} us")
            await bench.run(64)
            restarted = [v for _, v in changes_between(bench, "cal", flag_ps)]
            bench.check("search restarts", 1 in restarted and bench.value("cp_en") == 0,
                        f"cal after the flag {restarted}, cp_en {bench.value('cp_en')}")
            await bench.run(5 * CYCLES_PER_US)
            trials = [v for _, v in changes_between(bench, "band_g", flag_ps)]
            bench.check("search runs again", 8 in trials, f"bands after the flag {trials}")
    bands, offsets = closed_loop_offsets(bench)
    if bench.check("loop closed on the nearest band", bands and set(bands) == {7}, f"bands {set(bands)}"):
        bench.check("tank railed 1 % off", min(offsets) > 0.009, f"{min(offsets) * 100:.2f} % at best")
    bench.check("never locked", not bench.changes["locked"], f"locked {bench.changes['locked']}")
    bench.finish()


# Drift and slips in lock

def drift_to(params, band, offset):
    """Drift (Hz) that leaves `band` railed at vdd `offset` (fraction) below 4 GHz."""
    top = Oscillator(params).frequency(band, params.vdd)
    return F_TARGET * (1 - offset) - top


@case("drift_0p6_phase_watch")
async def drift_0p6_phase_watch(dut):
    params = corner_params("tt")
    band = nearest_band(params)
    bench = Bench(dut, params, "drift_0p6_phase_watch")
    await bench.start_in_lock(band)
    await bench.run(300)
    drift = drift_to(params, band, 0.006)
    start_ps = bench.now_ps()
    ramp = 10 * CYCLES_PER_US
    for k in range(ramp):
        bench.loop.drift = drift * (k + 1) / ramp
        await bench.run(1)
        if bench.state["out_en"] == 0:
            break
    parked = await bench.run_until(lambda s: s["out_en"] == 0, 3 * WINDOW)
    off = [s["ps"] for s, r in zip(bench.samples, bench.records)
           if s["ps"] >= start_ps and abs(r.frequency / F_TARGET - 1) > 0.005]
    if bench.check("output parked", parked is not None, "out_en stayed high"):
        park_ps = bench.first_change("out_en", 0, start_ps)
        bench.check("locked cleared", bench.first_change("locked", 0, start_ps) is not None, "")
        railed = [r.vctrl for s, r in zip(bench.samples, bench.records) if s["ps"] <= park_ps][-1]
        bench.figure("vctrl_at_park_v", railed)
        bench.check("lock held while the varactor could follow", railed > params.vdd - 0.1,
                    f"parked with vctrl at {railed:.3f} V")
        onset = off[0] if off else park_ps
        bench.check("parked within two windows of 0.5 % off", park_ps - onset <= 2 * WINDOW * 8000,
                    f"parked {(park_ps - onset) / 1e6:.2f} us after the tank passed 0.5 %")
        await bench.run(16)
        bench.check("sequencer restarts", 1 in [v for _, v in changes_between(bench, "cal", park_ps)],
                    f"cal after parking {changes_between(bench, 'cal', park_ps)}")
    bench.finish()


@case("drift_0p6_frequency_window")
async def drift_0p6_frequency_window(dut):
    params = corner_params("tt")
    band = nearest_band(params)
    bench = Bench(dut, params, "drift_0p6_frequency_window")
    await bench.start_in_lock(band)
    await bench.run(300)

    # wide_seen is held low here, so only the frequency windows can see the drift
    bench.wide_mask = True
    start_ps = bench.now_ps()
    bench.loop.drift = drift_to(params, band, 0.006)
    flagged = await bench.run_until(lambda s: s["freq_err"] == 1, 4 * WINDOW)
    off = [s["ps"] for s, r in zip(bench.samples, bench.records)
           if s["ps"] >= start_ps and abs(r.frequency / F_TARGET - 1) > 0.005]
    if bench.check("freq_err", flagged is not None, "freq_err never rose"):
        flag_ps = bench.first_change("freq_err", 1, start_ps)
        onset = off[0] if off else start_ps
        bench.figure("freq_err_after_s", (flag_ps - onset) * 1e-12)
        # the window in which the tank passes 0.5 % may read in range, so two full windows follow it
        bench.check("freq_err within two full windows", flag_ps - onset <= 3 * WINDOW * 8000 + 200 * 1000,
                    f"{(flag_ps - onset) / 1e6:.2f} us after the tank passed 0.5 %")
        bench.check("output parked", bench.value("out_en") == 0 and bench.value("locked") == 0,
                    f"out_en {bench.value('out_en')}, locked {bench.value('locked')}")
        await bench.run(16)
        bench.check("sequencer restarts", 1 in [v for _, v in changes_between(bench, "cal", flag_ps)],
                    f"cal after the flag {changes_between(bench, 'cal', flag_ps)}")
    bench.finish()


@case("slip_in_lock")
async def slip_in_lock(dut):
    params = corner_params("tt")
    bench = Bench(dut, params, "slip_in_lock")
    await bench.power_up()
    if not bench.check("locks first", await wait_lock(bench) is not None, "no lock"):
        bench.finish()
        return
    await bench.run(300)
    step_ps = bench.now_ps()
    bench.loop.drift = -150e6
    fell = await bench.run_until(lambda s: s["locked"] == 0, 200)
    if bench.check("locked falls", fell is not None, "locked stayed high"):
        fall_ps = bench.first_change("locked", 0, step_ps)
        bench.figure("slip_detect_s", (fall_ps - step_ps) * 1e-12)
        bench.check("output parked", bench.value("out_en") == 0, "")
        bench.check("not a reference loss", not changes_between(bench, "ref_lost", step_ps), "")
        await bench.run(16)
        bench.check("search restarts", 1 in [v for _, v in changes_between(bench, "cal", fall_ps)],
                    f"cal after the slip {changes_between(bench, 'cal', fall_ps)}")
        shifted = min(range(16), key=lambda b: abs(params.bands[b] - 150e6 - F_TARGET))
        relocked = await bench.run_until(lambda s: s["locked"] == 1, LOCK_LIMIT)
        if bench.check("relocks", relocked is not None, "no lock after the restart"):
            await check_locked_on(bench, shifted, "after the slip")
    bench.finish()


@case("wide_seen_read_and_cleared")
async def wide_seen_read_and_cleared(dut):
    params = corner_params("tt")
    band = nearest_band(params)
    bench = Bench(dut, params, "wide_seen_read_and_cleared")
    await bench.start_in_lock(band)
    await bench.run(300)

    # one wide_clr pulse every logic cycle
    start_ps = bench.now_ps()
    await bench.run(400)
    pulses = [ps for ps, v in changes_between(bench, "wide_clr", start_ps) if v == 1]
    bench.check("wide_clr every logic cycle", 199 <= len(pulses) <= 201,
                f"{len(pulses)} wide_clr pulses in 200 logic cycles")

    # a short phase kick sets wide_seen, which must be read and cleared without a slip
    kick_ps = bench.now_ps()
    bench.loop.kick(1.2e-9)
    await bench.run(300)
    sets = [ps for ps in bench.latch_sets if ps >= kick_ps]
    bench.check("wide_seen set by the kick", bool(sets), "the latch never set")
    late = []
    for set_ps in sets:
        clears = [ps for ps in bench.latch_clears if ps >= set_ps]
        if not clears or clears[0] - set_ps > 2 * 16000:
            late.append(set_ps)
    bench.check("wide_seen cleared within two logic cycles", not late, f"late clears after {late}")
    bench.check("a short kick keeps lock", not changes_between(bench, "locked", kick_ps),
                f"locked {changes_between(bench, 'locked', kick_ps)}")
    bench.finish()


# Reference loss

@case("ref_pause_search")
async def ref_pause_search(dut):
    params = corner_params("tt")
    nearest = nearest_band(params)
    bench = Bench(dut, params, "ref_pause_search")
    await bench.power_up()
    moved = await bench.run_until(lambda s: s["band_g"] != 8, LOCK_LIMIT)
    if not bench.check("search under way", moved is not None, "band_g never left 8"):
        bench.finish()
        return
    await bench.run(150)
    first = bench.loop.cycle + 2
    bench.ref_gaps.append((first, first + 40))
    pause_ps = bench.model_ps(first * T_REF)
    await bench.run(50)
    flag_ps = bench.first_change("ref_lost", 1, pause_ps)
    delay = None if flag_ps is None else (flag_ps - pause_ps) / 8000
    bench.check("ref_lost within 8 reference cycles", delay is not None and delay <= FLAG_CYCLES,
                f"{delay} cycles after the first missing edge")
    lock_time = await wait_lock(bench)
    trials = [v for _, v in changes_between(bench, "band_g", pause_ps)]
    bench.check("search restarts from band 8", 8 in trials, f"bands after the pause {trials}")
    if bench.check("locks after the pause", lock_time is not None, "no lock"):
        await check_locked_on(bench, nearest)
    bench.finish()


def ref_stop_case(phase, release_edge):
    name = f"ref_stop_lock_{release_edge}_phase{phase}"

    async def run(dut):
        params = corner_params("tt")
        band = nearest_band(params)
        bench = Bench(dut, params, name)
        await bench.start_in_lock(band, release_edge=release_edge)
        await bench.run(300)

        # last reference edge `phase` cycles after a cycle whose feedback edge raised clk_div
        latest = len(bench.clk_levels) - 1
        rising = latest + 10 + (bench.clk_levels[latest] == 0)
        gap = (rising + phase + 1, rising + phase + 1 + 64)
        bench.ref_gaps.append(gap)
        missing_ps = bench.model_ps(gap[0] * T_REF)
        await bench.run(gap[1] - bench.loop.cycle + 1)
        return_ps = bench.now_ps()
        bench.check("stop phase against clk_div", bench.clk_levels[rising] == 1,
                    f"clk_div level {bench.clk_levels[rising]} after cycle {rising}")
        before = bench.records[gap[0] - 1].vctrl
        held = bench.records[gap[1] - 1].vctrl

        flag_ps = bench.first_change("ref_lost", 1, missing_ps)
        delay = None if flag_ps is None else (flag_ps - missing_ps) / 8000
        bench.figure("flag_cycles", delay)
        bench.check("ref_lost within 8 reference cycles", delay is not None and delay <= FLAG_CYCLES,
                    f"{delay} cycles")
        park_ps = bench.first_change("out_en", 0, missing_ps)
        bench.check("output parked", park_ps is not None and park_ps < return_ps, "")
        # The hold stop costs the filter about 5 mV here, while a cal move to vmid shifts
        # vctrl by some 80 mV and a pump left running rails it. The droop limit itself is
        # held on transistors by the outgate bench.
        bench.figure("droop_mv", (before - held) * 1e3)
        bench.check("vctrl held", abs(held - before) < 0.03, f"{(held - before) * 1e3:.1f} mV")

        relocked = await bench.run_until(lambda s: s["out_en"] == 1, 30 * CYCLES_PER_US)
        bench.check("output opens again", relocked is not None, "out_en stayed low")
        cal_moves = changes_between(bench, "cal", missing_ps)
        bands = changes_between(bench, "band_g", missing_ps) + changes_between(bench, "band_ds", missing_ps)
        bench.check("no search restarted", not cal_moves and not bands and bench.value("cp_en") == 1,
                    f"cal {cal_moves}, bank {bands}")
        bench.check("no frequency error", not changes_between(bench, "freq_err", missing_ps), "")
        bench.finish()

    case(name)(run)


# The reference domain leaves reset two ref falls after rst_n, so a release after either
# clk_div edge pairs the ref/4 toggle with the other clk_div phase. Both releases with four
# stop cycles each give every phase of the monitor against clk_div.
for _release_edge in ("fall", "rise"):
    for _phase in range(4):
        ref_stop_case(_phase, _release_edge)


# Register port

@case("start_in_lock")
async def start_in_lock(dut):
    params = corner_params("tt")
    band = nearest_band(params)
    bench = Bench(dut, params, "start_in_lock")
    await bench.start_in_lock(band)
    write_ps = bench.now_ps()
    done = await bench.run_until(lambda s: s["locked"] == 1 and s["out_en"] == 1, 40)
    bench.check("locked and out_en at once", done is not None, "not within 20 logic cycles")
    s = bench.now()
    bench.check("manual band, loop closed, hold armed",
                s["band_g"] == band and s["cal"] == 0 and s["cp_en"] == 1 and s["hold_arm"] == 1,
                f"band_g {s['band_g']}, cal {s['cal']}, cp_en {s['cp_en']}, hold_arm {s['hold_arm']}")
    await bench.run(2 * WINDOW + 100)
    cal_values = [v for _, v in bench.changes["cal"]]
    bench.check("no search or cal move", not changes_between(bench, "band_g", write_ps) and
                all(v in (0, 1) for v in cal_values), f"cal values {cal_values}")
    bench.check("stays locked", not changes_between(bench, "locked", write_ps + 40 * 8000), "")
    ctrl = await bench.read(CTRL)
    bench.check("CTRL reads back", ctrl == 0b1111, f"CTRL {ctrl}")

    # hold_arm follows CTRL bit 3 in lock without a restart
    mark_ps = bench.now_ps()
    await bench.write(CTRL, 0b0111)
    await bench.run(6)
    bench.check("hold_arm off by CTRL", bench.value("hold_arm") == 0, f"hold_arm {bench.value('hold_arm')}")
    await bench.write(CTRL, 0b1111)
    await bench.run(6)
    bench.check("hold_arm on by CTRL", bench.value("hold_arm") == 1, f"hold_arm {bench.value('hold_arm')}")
    bench.check("no restart from bit 3", not changes_between(bench, "locked", mark_ps), "")
    bench.finish()


@case("trim_override")
async def trim_override(dut):
    params = corner_params("tt")
    band = nearest_band(params)
    bench = Bench(dut, params, "trim_override")
    await bench.start_in_lock(band)
    await bench.run(200)
    await bench.write(TRIM, 0b111)
    await bench.run(6)
    bench.check("override applied", bench.value("icp_trim") == 3, f"icp_trim {bench.value('icp_trim')}")
    trim = await bench.read(TRIM)
    bench.check("TRIM reads back", trim == 0b111, f"TRIM {trim}")
    await bench.run(300)
    bench.check("locked with the high trim", bench.value("locked") == 1, "")
    await bench.write(TRIM, 0b011)
    await bench.run(6)
    bench.check("override released", bench.value("icp_trim") == 1, f"icp_trim {bench.value('icp_trim')}")
    trim = await bench.read(TRIM)
    bench.check("TRIM reads back released", trim == 0b011, f"TRIM {trim}")
    bench.finish()


@case("writes_any_time")
async def writes_any_time(dut):
    params = corner_params("tt")
    nearest = nearest_band(params)
    bench = Bench(dut, params, "writes_any_time")
    await bench.power_up()

    # writes that must not disturb the search
    harmless = [(BAND, 3), (TRIM, 0b010), (STATUS, 0xFF), (COUNT, 0xFF), (CTRL, 0b1001), (7, 0xFF)]
    for k in range(12):
        await bench.run(150)
        addr, data = harmless[k % len(harmless)]
        await bench.write(addr, data)
        await bench.read(STATUS)
    lock_time = await wait_lock(bench)
    if bench.check("locks through the writes", lock_time is not None, "no lock"):
        await check_locked_on(bench, nearest, "searched")
    bench.check("trim untouched", not bench.changes["icp_trim"], f"{bench.changes['icp_trim']}")
    ctrl, manual = await bench.read(CTRL), await bench.read(BAND)
    bench.check("registers read back", ctrl == 0b1001 and manual == 3, f"CTRL {ctrl}, BAND {manual}")

    # manual band, without a search
    await bench.write(BAND, nearest)
    mark_ps = bench.now_ps()
    await bench.write(CTRL, 0b1011)
    relocked = await bench.run_until(lambda s: s["locked"] == 1, LOCK_LIMIT)
    if bench.check("locks on the manual band", relocked is not None, "no lock"):
        bench.check("manual band without a search", not changes_between(bench, "band_g", mark_ps),
                    f"{changes_between(bench, 'band_g', mark_ps)}")

    # back to the search, then disabled in the middle of a bank change
    await bench.write(CTRL, 0b1001)
    moving = await bench.run_until(lambda s: s["band_ds"] != s["band_g"], LOCK_LIMIT)
    if bench.check("search under way", moving is not None, "no bank change after the return to search"):
        await bench.write(CTRL, 0b1000)
        await bench.run(100)
        s = bench.now()
        bench.check("bank change finished before idling", s["band_g"] == s["band_ds"],
                    f"band_g {s['band_g']:04b}, band_ds {s['band_ds']:04b}")
        bench.check("disabled", s["out_en"] == 0 and s["locked"] == 0 and s["cp_en"] == 0,
                    f"out_en {s['out_en']}, locked {s['locked']}, cp_en {s['cp_en']}")

    # enabled again
    await bench.write(CTRL, 0b1001)
    relocked = await bench.run_until(lambda s: s["locked"] == 1, LOCK_LIMIT)
    if bench.check("locks when enabled again", relocked is not None, "no lock"):
        await check_locked_on(bench, nearest, "enabled again")
    bench.finish()
