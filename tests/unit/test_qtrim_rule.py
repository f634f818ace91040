# -----------------------------------------------------------------------------
# test_qtrim_rule.py  lq_qtrim against the quad bench's trim search
# -----------------------------------------------------------------------------
import itertools
import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE  = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.dirname(os.path.dirname(HERE))
DECK  = os.path.join(ROOT, "benches", "quad.sp")
RTL   = os.path.join(ROOT, "rtl", "lq_qtrim.sv")
BENCH = os.path.join(HERE, "tb_lq_qtrim.sv")

RATIOS = (12, 6)    # t6 low and high

START    = re.compile(r"^let code = (\d+)\s*\nlet bit = (\d+)\s*$", re.M)
DECISION = re.compile(r"^\s*if dv (>=|<=|>|<) th\s*\n\s*let code = code ([-+]) 2\^bit\s*\n\s*end\s*$",
                      re.M)
TRIAL    = re.compile(r"^\s*let bit = bit - 1\s*\n\s*if bit >= 0\s*\n\s*let code = code \+ 2\^bit\s*\n"
                      r"\s*end\s*$", re.M)
RESULT   = re.compile(r"qtrim ndiv (\d+) decisions ([01]{6}) clocks (\d+) trials ((?:\d+ ){6})"
                      r"trim (\d+) done ([01]) fail ([01])")
END      = re.compile(r"qtrim end (\d+)")


class RuleError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# The deck's search
# -----------------------------------------------------------------------------
def deck_rule(text):
    """(start code, first bit, sign, taken when dec is high) from the quad bench's .control block."""
    found = [START.findall(text), DECISION.findall(text), TRIAL.findall(text)]
    if any(len(matches) != 1 for matches in found):
        raise RuleError("the quad bench's trim search is not one start, one decision and one trial "
                        f"step ({', '.join(str(len(m)) for m in found)} found)")
    (code, bit), (operator, sign) = found[0][0], found[1][0]
    return int(code), int(bit), (1 if sign == "+" else -1), operator in (">", ">=")


def deck_search(rule, decisions):
    """Trial codes and final code that the deck's search gives for decisions, bit 5's first."""
    code, bit, sign, on_high = rule
    trials = []
    for dec in decisions:
        trials.append(code)
        if bool(dec) == on_high:
            code += sign * 2 ** bit
        bit -= 1
        if bit >= 0:
            code += 2 ** bit
    return trials, code


# -----------------------------------------------------------------------------
# lq_qtrim in Icarus
# -----------------------------------------------------------------------------
def run_qtrim(folder, sequences):
    """{(ndiv, decisions): (clocks, trials, trim, done, fail)} from lq_qtrim in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuleError(f"{tool} is not on PATH")
    script = os.path.join(folder, "decisions.txt")
    with open(script, "w") as handle:
        for ndiv, decisions in sequences:
            handle.write(f"{ndiv} {''.join(str(d) for d in decisions)}\n")
    image = os.path.join(folder, "tb_lq_qtrim.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "tb_lq_qtrim", BENCH, RTL],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuleError(f"iverilog exited with {build.returncode}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image, f"+decisions={script}"], capture_output=True,
                         text=True)
    if run.returncode != 0:
        raise RuleError(f"vvp exited with {run.returncode}: {run.stderr.strip()}")

    results, ended = {}, None
    for line in run.stdout.splitlines():
        found, end = RESULT.fullmatch(line.strip()), END.fullmatch(line.strip())
        if found:
            ndiv, decisions, clocks, trials, trim, done, fail = found.groups()
            key = (int(ndiv), tuple(int(d) for d in decisions))
            results[key] = (int(clocks), [int(t) for t in trials.split()], int(trim), int(done),
                            int(fail))
        elif end and ended is None:
            ended = int(end.group(1))
        else:
            raise RuleError(f"unread line from the testbench: {line!r}")
    if ended != len(sequences) or len(results) != len(sequences):
        raise RuleError(f"the testbench ran {ended} of {len(sequences)} sequences")
    return results


class QuadratureTrim(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with open(DECK) as handle:
            cls.rule = deck_rule(handle.read())
        cls.sequences = [(ndiv, decisions) for ndiv in RATIOS
                         for decisions in itertools.product((0, 1), repeat=6)]
        folder = tempfile.mkdtemp(prefix="lq_qtrim_")
        try:
            cls.results = run_qtrim(folder, cls.sequences)
        finally:
            shutil.rmtree(folder)

    def test_final_trim_equals_the_deck(self):
        for ndiv, decisions in self.sequences:
            _, code = deck_search(self.rule, decisions)
            clocks, _, trim, done, _ = self.results[(ndiv, decisions)]
            self.assertEqual((clocks, done), (6, 1), f"N = {ndiv}, decisions {decisions}")
            self.assertEqual(trim, (64 if ndiv < 9 else 0) + code,
                             f"N = {ndiv}, decisions {decisions}: lq_qtrim {trim & 63}, deck {code}")

    def test_trials_equal_the_deck(self):
        for ndiv, decisions in self.sequences:
            trials, _ = deck_search(self.rule, decisions)
            _, logic, _, _, _ = self.results[(ndiv, decisions)]
            self.assertEqual([t & 63 for t in logic], trials, f"N = {ndiv}, decisions {decisions}")

    def test_fail_only_on_equal_decisions(self):
        for ndiv, decisions in self.sequences:
            fail = self.results[(ndiv, decisions)][4]
            self.assertEqual(fail, int(len(set(decisions)) == 1), f"N = {ndiv}, decisions {decisions}")


class DeckRule(unittest.TestCase):
    def test_search_by_hand(self):
        # Drops the trial bit on a high dec: 32, 16, 24, 20, 22, 21 for 1, 0, 1, 0, 1, 1
        rule = (32, 5, -1, True)
        self.assertEqual(deck_search(rule, (1, 0, 1, 0, 1, 1)), ([32, 16, 24, 20, 22, 21], 20))
        self.assertEqual(deck_search(rule, (1,) * 6), ([32, 16, 8, 4, 2, 1], 0))
        self.assertEqual(deck_search(rule, (0,) * 6), ([32, 48, 56, 60, 62, 63], 63))

    def test_garbled_deck_fails(self):
        with open(DECK) as handle:
            text = handle.read()
        for garbled in (text.replace("if dv", "if dx"), text.replace("let bit = 5", "let bit = b"),
                        text + "\n  if dv > th\n    let code = code - 2^bit\n  end\n", ""):
            with self.assertRaises(RuleError):
                deck_rule(garbled)


if __name__ == "__main__":
    unittest.main()
