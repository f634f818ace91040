# -----------------------------------------------------------------------------
# test_lock.py  lock at N = 6 to 12 on one folder of tables
# -----------------------------------------------------------------------------
import json
import os

import cocotb

from cosim import (LOCKED, T_LOCK_CAP, Checks, Cosim, after_locked, configure, microseconds)

NDIVS = range(6, 13)


async def lock_at(dut, ndiv):
    check = Checks(dut)
    sim = Cosim(dut, os.environ["LQ_TABLES"])
    await sim.start()
    if ndiv != 12:
        await configure(sim, ndiv)
    await sim.run(T_LOCK_CAP, until=after_locked)
    lock_s = sim.lock_time()
    flag = sim.first("lock", 1)
    check(sim.value("cal_fail") == 0, "cal_fail raised")
    check(flag is not None and sim.value("state") == LOCKED, "no lock flag")
    check(lock_s is not None, "feedback edges never stay within 50 ps")
    check(sim.pins["ndiv"] == ndiv, f"n = {sim.pins['ndiv']}, not {ndiv}")
    with open(os.path.join(os.environ["LQ_LOCK_OUT"], f"n{ndiv}.json"), "w") as handle:
        json.dump({"ndiv": ndiv, "lock_s": lock_s, "flag_s": flag, "code": sim.pins["code"],
                   "itrim": sim.pins["itrim"], "passed": not check.missed}, handle)
    dut._log.info("N = %d: lock %s us, flag %s us", ndiv, microseconds(lock_s), microseconds(flag))
    check.close()


def lock_test(ndiv):
    async def case_(dut):
        await lock_at(dut, ndiv)
    case_.__name__ = case_.__qualname__ = f"lock_n{ndiv}"
    return cocotb.test(case_)


for _ndiv in NDIVS:
    globals()[f"lock_n{_ndiv}"] = lock_test(_ndiv)
