# -----------------------------------------------------------------------------
# test_lq_ctrl.py  self-checking cases of the logic around the plant
# -----------------------------------------------------------------------------
import cocotb

from cosim import (APPLY, CONFIG, FAIL, LOCKED, LOCKWAIT, PARK, PS, RESULT, RUN, SEARCH, STATUS,
                   T_LOCK_CAP, T_REF_PS, T_RELEASE_PS, BenchError, Checks, Cosim, after_locked,
                   apb_reads, apb_writes, configure, microseconds, signed8, tables)
from model import plant as model_plant
from model import search

CORNERS     = ("tt", "ss", "ff")
LOCK_RATIOS = (6, 9, 12)
CASES       = []


def case(function):
    """A cocotb case that the logic bench counts."""
    CASES.append(function.__name__)
    return cocotb.test(function)


# -----------------------------------------------------------------------------
# What a good lock shows
# -----------------------------------------------------------------------------
def check_search(check, sim, ndiv):
    """The search's decisions by the model's rules on the logic's own counts, and its counts
    against the model's ring edges."""
    fit = sim.fit
    goal = search.target(2 * ndiv)
    code = sim.pins["code"]
    c = sim.internal("search.sar_code")
    count_c = sim.internal("search.count_c")
    count_c1 = sim.internal("search.count_c1")
    count_mid = sim.internal("search.count_mid")
    count_hi = sim.internal("search.count_hi")
    count_span = sim.internal("search.count_span")
    count_lo = count_hi - count_span

    def model_count(band, level):
        return search.count(float(fit.ring.f(band, level)))

    corner = fit.corner
    if c < 63:
        expected = search.nearest(c, count_c, count_c1, goal)
        check(code == expected, f"nearest code: logic {code}, rule on its counts {expected} "
                                f"(c {c}, counts {count_c}, {count_c1}, target {goal})")
    expected_trim = search.itrim_from_counts(goal, count_lo, count_hi)
    check(sim.pins["itrim"] == expected_trim,
          f"itrim: logic {sim.pins['itrim']}, rule on its counts {expected_trim} "
          f"(counts {count_mid}, {count_lo}, {count_hi})")
    for label, counted, band, level in (("c", count_c, c, corner.vpark),
                                        ("park", count_mid, code, corner.vpark),
                                        ("pk_hi", count_hi, code, corner.vpark_hi),
                                        ("pk_lo", count_lo, code, corner.vpark_lo)):
        expected = model_count(band, level)
        check(abs(counted - expected) <= 1,
              f"count at {label}: logic {counted}, model's ring edges {expected}")
    choice = search.choose(fit, 2 * ndiv)
    check(abs(code - choice.code) <= 1, f"band {code} against the model's search {choice.code}")
    sim.dut._log.info("search: code %d (model %d), itrim %d (model %d), counts c %d c+1 %d "
                      "park %d lo %d hi %d", code, choice.code, sim.pins["itrim"], choice.itrim,
                      count_c, count_c1, count_mid, count_lo, count_hi)


def check_trim(check, sim):
    trim = sim.pins["trim"]
    error = sim.plant.quad_error_deg
    noise = 3 * model_plant.CMP_NOISE_DEG
    check(sim.value("trim_fail") == 0, "trim_fail raised")
    check(error(trim) < noise, f"trim {trim & 63} leaves {error(trim):.2f} deg, above the crossing")
    if trim & 63 < 63:
        check(error(trim + 1) > -noise, f"trim {trim & 63} + 1 still leaves {error(trim + 1):.2f} deg")


def check_locked(check, sim, ndiv):
    lock_s = sim.lock_time()
    check(sim.value("cal_fail") == 0, "cal_fail raised")
    check(sim.value("lock") == 1, "lock flag low at the end")
    check(sim.value("state") == LOCKED, f"sequencer in state {sim.value('state')}, not LOCKED")
    check(lock_s is not None, "feedback edges never stay within 50 ps")
    check(sim.pins["ndiv"] == ndiv, f"n = {sim.pins['ndiv']}, not {ndiv}")
    check(not sim.violations, f"band or N moved outside park: {sim.violations[:3]}")
    return lock_s


async def lock_case(dut, corner, ndiv):
    check = Checks(dut)
    sim = Cosim(dut, tables(corner))
    await sim.start()
    if ndiv != 12:
        await configure(sim, ndiv)
    await sim.run(T_LOCK_CAP, until=after_locked)
    lock_s = check_locked(check, sim, ndiv)
    check(sim.value("tries") == 0, "a try failed")
    check(sim.visits(PARK) == 0, "parked again after the first search")
    check_search(check, sim, ndiv)
    check_trim(check, sim)
    dut._log.info("%s N = %d: lock %s us from reset release (edges), flag at %s us, vctl %.3f V",
                  corner, ndiv, microseconds(lock_s), microseconds(sim.first("lock", 1)),
                  sim.plant.vctl)
    check.close()


def lock_test(corner, ndiv):
    async def case_(dut):
        await lock_case(dut, corner, ndiv)
    case_.__name__ = case_.__qualname__ = f"lock_{corner}_n{ndiv}"
    return case(case_)


for _corner in CORNERS:
    for _ndiv in LOCK_RATIOS:
        globals()[f"lock_{_corner}_n{_ndiv}"] = lock_test(_corner, _ndiv)


# -----------------------------------------------------------------------------
# Calibrations that cannot succeed
# -----------------------------------------------------------------------------
async def beyond_bank(dut, scale, ndiv):
    check = Checks(dut)
    sim = Cosim(dut, tables("tt"), faults={"ring_scale": scale})
    await sim.start()
    if ndiv != 12:
        await configure(sim, ndiv)
    await sim.run(15e-6, until=lambda s: s.value("state") == FAIL)
    await sim.run(sim.now * PS + 1e-6)
    fit = sim.fit
    choice = search.choose(fit, 2 * ndiv, lambda band, level: scale * fit.ring.f(band, level))
    check(choice.cal_fail, "the model's search finds the target within the bank: no case")
    check(sim.value("cal_fail") == 1, "no cal_fail")
    check(sim.value("state") == FAIL, f"sequencer in state {sim.value('state')}, not FAIL")
    check(sim.value("no_edges") == 0 and sim.value("lock_fail") == 0, "failed for another cause")
    check(not sim.outputs["rstb"], "the loop was released")
    check(sim.pins["ring_en"] == 0 and sim.pins["park"] == 1, "ring left running or unparked")
    check(sim.first("lock", 1) is None, "lock flag raised")
    dut._log.info("ring x %.2f, N = %d: cal_fail at %s us, code %d", scale, ndiv,
                  microseconds(sim.first("cal_fail", 1)), sim.pins["code"])
    check.close()


@case
async def cal_fail_above_bank(dut):
    await beyond_bank(dut, 0.6, 12)


@case
async def cal_fail_below_bank(dut):
    await beyond_bank(dut, 1.6, 6)


# -----------------------------------------------------------------------------
# A target beyond an end band by more than half a step, at the reach rule's boundary
# -----------------------------------------------------------------------------
async def end_of_bank(dut, corner, scale, ndiv, end, kept):
    """Ring scaled so that the target lies beyond code 0 or 63 by more than half a step: the
    excess is the most that the reach rule keeps (kept), or one count more."""
    check = Checks(dut)
    sim = Cosim(dut, tables(corner), faults={"ring_scale": scale})
    await sim.start()
    if ndiv != 12:
        await configure(sim, ndiv)
    if kept:
        await sim.run(T_LOCK_CAP, until=after_locked)
    else:
        await sim.run(20e-6, until=lambda s: s.value("state") == FAIL)
        await sim.run(sim.now * PS + 1e-6)

    # The logic's counts against the rules
    goal = search.target(2 * ndiv)
    c = sim.internal("search.sar_code")
    count_c = sim.internal("search.count_c")
    count_nb = sim.internal("search.count_c1" if end == 0 else "search.count_nb")
    count_park = sim.internal("search.count_mid")
    count_hi = sim.internal("search.count_hi")
    count_lo = count_hi - sim.internal("search.count_span")
    further = -1 if end == 0 else 1         # the goal one count further beyond the end

    def reach(shift):
        return search.within_reach(end, count_park, count_lo, count_hi, goal + shift)

    check(c == end and sim.pins["code"] == end, f"search ended at code {c}, band {sim.pins['code']}, "
                                                f"not {end}")
    check(search.beyond_range(end, count_c, count_nb, goal),
          f"counts {count_c}, {count_nb} against {goal}: within half a step, no case")
    if kept:
        check(reach(0) and not reach(further), f"counts {count_park}, {count_lo}, {count_hi} against "
                                              f"{goal}: not the last count that the rule keeps")
    else:
        check(not reach(0) and reach(-further), f"counts {count_park}, {count_lo}, {count_hi} against "
                                               f"{goal}: not one count past the rule's keep")
    check(any(v for _, v in sim.outputs["pk_hi"]) and any(v for _, v in sim.outputs["pk_lo"]),
          "the band was not counted at pk_hi and pk_lo")
    fit = sim.fit
    choice = search.choose(fit, 2 * ndiv, lambda band, level: scale * fit.ring.f(band, level))
    check(choice.code == end and choice.cal_fail != kept,
          f"the model's search on the scaled ring: code {choice.code}, cal_fail {choice.cal_fail}")

    # Kept: lock as usual; one count more: cal_fail with the loop parked
    if kept:
        check_locked(check, sim, ndiv)
        check(sim.value("tries") == 0, "a try failed")
        expected_trim = search.itrim_from_counts(goal, count_lo, count_hi)
        check(sim.pins["itrim"] == expected_trim,
              f"itrim: logic {sim.pins['itrim']}, rule on its counts {expected_trim}")
        check_trim(check, sim)
    else:
        check(sim.value("cal_fail") == 1, "no cal_fail")
        check(sim.value("state") == FAIL, f"sequencer in state {sim.value('state')}, not FAIL")
        check(sim.value("no_edges") == 0 and sim.value("lock_fail") == 0 and sim.value("no_gain") == 0,
              "failed for another cause")
        check(not sim.outputs["rstb"], "the loop was released")
        check(sim.first("lock", 1) is None, "lock flag raised")
    dut._log.info("ring x %.5f, N = %d: code %d, counts park %d lo %d hi %d against %d, %s at %s us, "
                  "vctl %.3f V", scale, ndiv, sim.pins["code"], count_park, count_lo, count_hi, goal,
                  "lock" if kept else "cal_fail",
                  microseconds(sim.first("lock" if kept else "cal_fail", 1)), sim.plant.vctl)
    check.close()


@case
async def end_of_bank_kept_low(dut):
    await end_of_bank(dut, "tt", 1.51748, 6, 0, True)


@case
async def end_of_bank_cal_fail_low(dut):
    await end_of_bank(dut, "tt", 1.52133, 6, 0, False)


@case
async def end_of_bank_kept_high(dut):
    await end_of_bank(dut, "ss", 0.94740, 12, 63, True)


@case
async def end_of_bank_cal_fail_high(dut):
    await end_of_bank(dut, "ss", 0.94580, 12, 63, False)


@case
async def dead_ring(dut):
    check = Checks(dut)
    sim = Cosim(dut, tables("tt"), faults={"dead_ring": True})
    await sim.start()
    await sim.run(10e-6)
    t_fail = sim.first("cal_fail", 1)
    check(t_fail is not None and t_fail - T_RELEASE_PS * PS < 5e-6,
          f"no cal_fail within 5 us of reset release (at {microseconds(t_fail)} us)")
    check(sim.value("no_edges") == 1, "cause is not the missing prescaled edges")
    check(sim.value("state") == FAIL, f"sequencer in state {sim.value('state')}, not FAIL")
    check(not sim.outputs["rstb"], "the loop was released")
    dut._log.info("dead ring: cal_fail at %s us", microseconds(t_fail))
    check.close()


# -----------------------------------------------------------------------------
# Quadrature trim with a stuck comparator
# -----------------------------------------------------------------------------
async def stuck(dut, level):
    check = Checks(dut)
    sim = Cosim(dut, tables("tt"), faults={"stuck_dec": level})
    await sim.start()
    await sim.run(T_LOCK_CAP, until=after_locked)
    check(sim.value("trim_fail") == 1, "no trim_fail")
    check(sim.pins["trim"] & 63 == (0 if level else 63),
          f"trim {sim.pins['trim'] & 63} not saturated at {0 if level else 63}")
    check(sim.value("lock") == 1 and sim.value("state") == LOCKED, "lock lost over the trim")
    check(sim.value("cal_fail") == 0, "cal_fail raised")
    check.close()


@case
async def stuck_comparator_high(dut):
    await stuck(dut, 1)


@case
async def stuck_comparator_low(dut):
    await stuck(dut, 0)


# -----------------------------------------------------------------------------
# Loss of lock, re-search, retries
# -----------------------------------------------------------------------------
@case
async def cycle_slip_relock(dut):
    check = Checks(dut)
    t_slip = 18e-6
    sim = Cosim(dut, tables("tt"), faults={"slip_at_s": t_slip})
    await sim.start()
    await sim.run(45e-6)
    lock_drop = next((t for t, v in sim.trace["lock"] if v == 0 and t > t_slip), None)
    parked = next((t for t, v in sim.trace["state"] if v == PARK and t > t_slip), None)
    relocked = next((t for t, v in sim.trace["lock"] if v == 1 and t > t_slip), None)
    check(sim.first("state", LOCKED) is not None and sim.first("state", LOCKED) < t_slip,
          "not locked before the slip")
    check(lock_drop is not None and lock_drop - t_slip < 1e-6, "no loss of lock within 1 us")
    check(parked is not None, "no park after the loss of lock")
    check(sim.visits(SEARCH) == 2, f"{sim.visits(SEARCH)} searches, not 2")
    check(relocked is not None, "no lock flag after the re-search")
    lock_s = check_locked(check, sim, 12)
    check(lock_s is not None and lock_s + T_RELEASE_PS * PS > t_slip,
          "edges never settled after the slip")
    check(sim.value("tries") == 1, f"tries {sim.value('tries')} after one loss, not 1")
    dut._log.info("slip at %.1f us: lock lost at %s, parked at %s, relocked at %s us",
                  t_slip * 1e6, microseconds(lock_drop), microseconds(parked), microseconds(relocked))
    check.close()


@case
async def slipping_loop_no_lock(dut):
    check = Checks(dut)
    sim = Cosim(dut, tables("slip"))
    await sim.start()
    await sim.run(35e-6, until=lambda s: s.visits(PARK) > 0)
    released = sim.first("state", LOCKWAIT)
    check(released is not None, "never released")
    pairs = [(t, e) for t, e in sim.plant.edge_errors() if e == e]
    wraps = sum(1 for (_, a), (_, b) in zip(pairs, pairs[1:]) if abs(b - a) > 10e-9)
    check(wraps >= 2, f"{wraps} cycle slips: the case does not slip")
    check(sim.first("lock", 1) is None, "lock flag raised on a slipping loop")
    check(sim.value("tries") == 1 and sim.value("state") == PARK, "the try did not end by time-out")
    dut._log.info("slipping loop: %d slips, no lock flag, try ended at %s us", wraps,
                  microseconds(sim.first("state", PARK)))
    check.close()


@case
async def three_tries_cal_fail(dut):
    check = Checks(dut)
    sim = Cosim(dut, tables("slip"))
    await sim.start()
    await sim.run(110e-6, until=lambda s: s.value("state") == FAIL)
    check(sim.value("cal_fail") == 1, "no cal_fail")
    check(sim.value("lock_fail") == 1, "cal_fail not for three failed tries")
    check(sim.visits(SEARCH) == 3, f"{sim.visits(SEARCH)} searches, not 3")
    check(sim.first("lock", 1) is None, "lock flag raised")
    dut._log.info("three tries: cal_fail at %s us", microseconds(sim.first("cal_fail", 1)))
    check.close()


# -----------------------------------------------------------------------------
# N written while locked
# -----------------------------------------------------------------------------
@case
async def ndiv_write_while_locked(dut):
    check = Checks(dut)
    sim = Cosim(dut, tables("tt"))
    await sim.start()
    await sim.run(T_LOCK_CAP, until=after_locked)
    check(sim.value("state") == LOCKED and sim.pins["ndiv"] == 12, "not locked at N = 12 first")
    t_write = sim.now * PS
    task = cocotb.start_soon(apb_writes(sim, [(CONFIG, 9 | RUN), (APPLY, 1), (CONFIG, 7 | RUN)]))
    await sim.run(t_write + 1e-6)
    errors = task.result() if task.done() else None
    check(errors is not None and errors[:2] == [0, 0], f"APB writes answered {errors}")
    check(errors is not None and errors[2] == 1, "a write while the request is pending was taken")
    await sim.run(t_write + T_LOCK_CAP,
                  until=lambda s: after_locked(s) and s.trace["state"][-1][0] > t_write)
    parked = next((t for t, v in sim.trace["state"] if v == PARK and t > t_write), None)
    check(parked is not None, "no park after the write")
    n_moved = next((t for t, v in sim.outputs["ndiv"] if t > t_write), None)
    check(n_moved is not None and parked is not None and n_moved > parked, "N moved before park")
    lock_s = check_locked(check, sim, 9)
    check(lock_s is not None and lock_s + T_RELEASE_PS * PS > t_write, "edges never settled at N = 9")
    check_search(check, sim, 9)
    readout = cocotb.start_soon(apb_reads(sim, [STATUS, RESULT, CONFIG]))
    await sim.run(sim.now * PS + 1.5e-6)
    values = readout.result() if readout.done() else None
    check(values is not None, "APB reads did not finish")
    if values is not None:
        status, result, config = values
        check(status & 1 == 1 and (status >> 4) & 15 == LOCKED, f"STATUS {status:#010x}")
        check((status >> 16) & 63 == sim.pins["code"], f"STATUS band {(status >> 16) & 63}")
        check((result >> 24) & 127 == sim.pins["trim"], f"RESULT trim {(result >> 24) & 127}")
        check(config == 9 | RUN, f"CONFIG {config:#x}")
    dut._log.info("N write at %.2f us: parked at %s, N moved at %s, lock at N = 9 %s us",
                  t_write * 1e6, microseconds(parked), microseconds(n_moved), microseconds(lock_s))
    check.close()


# -----------------------------------------------------------------------------
# A prescaled edge on the sampling edge (S2)
# -----------------------------------------------------------------------------
@case
async def prescaled_edge_on_sampling_edge(dut):
    """Once locked, the prescaler's output delay moves slowly until a p3 edge falls on the
    reference edge that samples the count, then holds there with +-5 ps of dither."""
    check = Checks(dut)
    sim = Cosim(dut, tables("tt"), p_dither_s=5e-12)
    aim = []
    errors = []

    def hook(s):
        if s.value("state") != LOCKED:
            return
        if not aim:
            aim.append(on_sampling_edge(s.p3_rises[-30:]))
        if s.p_delay_ps < aim[0]:
            s.p_delay_ps = min(s.p_delay_ps + 40.0, aim[0])
        elif s.internal("lock_det.window_end"):
            errors.append(signed8(s.internal("lock_det.count_error")))

    sim.hooks.append(hook)
    await sim.start()
    await sim.run(T_LOCK_CAP + 30e-6, until=lambda s: len(errors) >= 40 or s.visits(PARK) > 0)
    ones = sum(1 for e in errors if abs(e) == 1)
    check(len(errors) >= 40, f"{len(errors)} windows held on the sampling edge, not 40")
    check(ones >= 5, f"{ones} windows off by one count: the edge is not on the sampling edge")
    check(all(abs(e) <= 1 for e in errors), f"a window off by two or more: {sorted(set(errors))}")
    check(sim.visits(PARK) == 0, "loss of lock with an edge on the sampling edge")
    check(sim.value("lock") == 1, "lock flag low at the end")
    dut._log.info("S2: delay %.0f ps, %d windows, %d off by one, lock held", sim.p_delay_ps,
                  len(errors), ones)
    check.close()


def on_sampling_edge(rises_ps):
    """Least delay that puts one of the recent p3 rises on a reference rising edge."""
    if len(rises_ps) < 10:
        raise BenchError("too few p3 edges to place one on the sampling edge")
    guard = 500
    delays = sorted((-t - guard) % T_REF_PS + guard for t in rises_ps)
    cluster = [d for d in delays if d - delays[0] < 200]
    return cluster[len(cluster) // 2]
