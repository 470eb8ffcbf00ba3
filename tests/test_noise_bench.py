import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "benches", "noise.py")


def parameter_names(path):
    """Names that a deck's own .param lines define."""
    names = set()
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                names.update(re.findall(r"(\w+)\s*=", line))
    return names


class NoiseBench(unittest.TestCase):
    def test_without_signoff_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn(" = ", run.stdout)

    def test_decks_define_none_of_the_parameters_given_to_them(self):
        # A deck's own .param comes after the ones that benches/noise.py writes and overrides them:
        # the counted run would then run at code 0 with no noise.
        self.assertEqual(parameter_names("benches/noise.sp") & {"forced_code"}, set())
        given = {f"code{bit}" for bit in range(5)} | {"generator_gain"}
        self.assertEqual(parameter_names("benches/noise_count.sp") & given, set())


if __name__ == "__main__":
    unittest.main()
