import math
import tempfile
import unittest
from pathlib import Path

from verify import model_table

ROOT = Path(__file__).resolve().parent.parent


def card():
    text = (ROOT / "models/coil_card.spice").read_text()
    return {name: float(value.rstrip("n")) for name, value in (word.split("=") for word in text.split() if "=" in word
                                                                and word.split("=")[0] in ("card_ls2",))}


class SelfResonance(unittest.TestCase):
    def test_shipped_coil_against_a_hand_calculation(self):
        # differential: each end's Cox in series with its C, its R far above that C's
        # reactance there, the two ends in series across the coil, with Cp beside
        # them; L is the card's at the model's default f0 of 3.6 GHz
        values = model_table.values("coil")
        self.assertGreater(values["end_r_ohm"], 10 / (2 * math.pi * 50e9 * values["end_c_ff"] * 1e-15))
        end = 1 / (1 / values["end_cox_ff"] + 1 / values["end_c_ff"])
        capacitance = (end / 2 + values["cp_ff"]) * 1e-15
        inductance = card()["card_ls2"] * 1e-9
        hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        with tempfile.TemporaryDirectory() as folder:
            simulated = model_table.srf("coil", ROOT, folder)
        self.assertLess(abs(simulated / hand - 1), 0.03, f"{simulated:.4e} against {hand:.4e} by hand")

    def test_unknown_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RuntimeError):
                model_table.srf("no_such_coil", ROOT, folder)


if __name__ == "__main__":
    unittest.main()
